# device sizes in um, w over all fingers
set unit_w 4.7;     set unit_l 5        ;# mirror units XM0A..XM0B, XMR and the end dummies
set casc_w 36;      set casc_l 0.5;     set casc_nf 4
set switch_w 40;    set switch_l 0.45;  set switch_nf 4
set pair_w 20;      set pair_l 2        ;# XM1, XM2, two halves each
set source_w 20;    set source_l 4      ;# XMPR, XMPS and their diode XMPD, two halves each
set mpc_w 4;        set mpc_l 4
set mpb_w 4;        set mpb_l 4
set load_w 2;       set load_l 1        ;# XM3, XM4
set m6_w 20;        set m6_l 1;         set m6_nf 2
set ms6_w 4;        set ms6_l 0.13
set inv_p_w 0.6;    set inv_n_w 0.3;    set inv_l 0.13   ;# XMIEP/XMIEN
set m5_w 0.5;       set m5_l 4
set mnd_w 3;        set mnd_l 2
set mnt_w 12;       set mnt_l 2
set feed_w 5;       set feed_l 4        ;# XMFEED, gate on nt, channel on vdd
set mntc_w 4;       set mntc_l 0.5
set mnc1_w 9;       set mnc1_l 0.5
set mnc2_w 2.2;     set mnc2_l 5
set mnb_w 2;        set mnb_l 4
set rf_w 1;         set rf_l 16.65      ;# XRF1..XRF8
set rhead_w 1;      set rhead_l 41.6    ;# XRHEAD, two strips in series
set rz_w 1;         set rz_l 30         ;# XRZ, two strips in series
set rupper_w 0.5;   set rupper_l 128    ;# XRUPPER, four strips in series
set rlower_w 0.5;   set rlower_l 86     ;# XRLOWER, two strips in series
set cc_w 55;        set cc_l 55

# relative to the project root, where make runs this script
set out_gds build/gds/cobble_core.gds

crashbackups stop
drc off
units microns
cellname create cobble_core
load cobble_core

# drawing primitives

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um \
        [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
    paint $layer
}

proc vwire {layer x y0 y1 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc hwire {layer y x0 x1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal2 over a contacted strip, via1 along it
proc strip_m2 {x y0 y1 strip0 strip1} {
    vwire m2 $x $y0 $y1
    rect via1 [expr {$x - 0.1}] [expr {$strip0 + 0.05}] [expr {$x + 0.1}] [expr {$strip1 - 0.05}]
}

# substrate or well tie
proc tie {kind x0 y0 x1 y1} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x0 $y0 $x1 $y1
    if {$x1 - $x0 >= $y1 - $y0} {
        set mid [expr {($y0 + $y1) / 2.0}]
        rect $cont [expr {$x0 + 0.2}] [expr {$mid - 0.08}] [expr {$x1 - 0.2}] [expr {$mid + 0.08}]
        rect m1 [expr {$x0 + 0.15}] [expr {$mid - 0.2}] [expr {$x1 - 0.15}] [expr {$mid + 0.2}]
    } else {
        set mid [expr {($x0 + $x1) / 2.0}]
        rect $cont [expr {$mid - 0.08}] [expr {$y0 + 0.2}] [expr {$mid + 0.08}] [expr {$y1 - 0.2}]
        rect m1 [expr {$mid - 0.2}] [expr {$y0 + 0.15}] [expr {$mid + 0.2}] [expr {$y1 - 0.15}]
    }
}

# generated devices
# Pin places are read from the port labels that the generator puts in each cell.
# gencell_makecell skips the generator's parameter check, whose 30 um limit on a
# cap_cmim side is the generator's own and not a rule of the deck.

set made [dict create]

proc generated {type params} {
    global made
    set key "$type $params"
    if {![dict exists $made $key]} {
        set cell [magic::gencell_makecell sg13g2::$type {*}$params]
        load $cell
        select top cell
        set bounds [box values]
        select clear
        box values -500um -500um 500um 500um
        select area label
        set labels [dict create]
        foreach text [lsort -unique [setlabel text]] {
            findlabel $text
            dict set labels $text [lrange [box values] 0 1]
        }
        select clear
        load cobble_core
        dict set made $key [list $cell $bounds $labels]
    }
    return [dict get $made $key]
}

proc extent {type params} {
    lassign [lindex [generated $type $params] 1] x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# box centred on xc, bottom at y
proc place {name type xc y params} {
    global bbox origin labels
    lassign [generated $type $params] cell bounds labels($name)
    lassign $bounds bx0 by0 bx1 by1
    set dx [snap [expr {$xc - ($bx0 + $bx1) / 2.0}]]
    set dy [snap [expr {$y - $by0}]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${dx}um ${dy}um
    set origin($name) [list $dx $dy]
    set bbox($name) [list [expr {$bx0 + $dx}] [expr {$by0 + $dy}] [expr {$bx1 + $dx}] [expr {$by1 + $dy}]]
}

proc pin {name label} {
    global origin labels
    lassign [dict get $labels($name) $label] px py
    lassign $origin($name) dx dy
    return [list [expr {$px + $dx}] [expr {$py + $dy}]]
}

proc edge {name side} {
    global bbox
    return [lindex $bbox($name) [lsearch {left bottom right top} $side]]
}

proc mos_params {w l nf} {
    return [list w [expr {double($w) / $nf}] l $l nf $nf guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 conn_gates [expr {$nf > 1}]]
}

# gate contact on top only, drain and source strips recorded
proc mos {name type w l nf xc y} {
    global columns half mid
    place $name $type $xc $y [mos_params $w $l $nf]
    set half($name) [expr {(double($w) / $nf - 0.14) / 2.0}]
    if {$nf == 1} {
        lassign [pin $name D] xd mid($name)
        set columns($name) [list D $xd S [lindex [pin $name S] 0]]
    } else {
        lassign [pin $name D0] xd mid($name)
        set step [expr {[lindex [pin $name S1] 0] - $xd}]
        set columns($name) {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend columns($name) [expr {$k % 2 ? "S" : "D"}] [expr {$xd + $k * $step}]
        }
    }
}

proc terminal {name kind} {
    global columns
    set found {}
    foreach {which x} $columns($name) {
        if {$which eq $kind} {lappend found $x}
    }
    return $found
}

proc strip_low {name} {
    global half mid
    return [expr {$mid($name) - $half($name)}]
}

proc strip_high {name} {
    global half mid
    return [expr {$mid($name) + $half($name)}]
}

# routing channels
# A channel holds one Metal3 track per net. Pins reach their track on Metal2 risers, and a
# net that uses several channels joins them on a Metal2 spine left of the core.

proc channel {name y0 nets} {
    global track
    set y [expr {$y0 + 0.45}]
    foreach net $nets {
        set track($name,$net) $y
        set y [expr {$y + 0.55}]
    }
    return [expr {$y - 0.1}]
}

proc riser {x y channel net} {
    global track span
    set ty $track($channel,$net)
    if {$y > $ty} {set end [expr {$ty - 0.15}]} else {set end [expr {$ty + 0.15}]}
    vwire m2 $x $y $end
    via2 $x $ty
    lappend span($channel,$net) $x
}

# gate up from a stub above its contact
proc gate_up {name channel net {label G}} {
    lassign [pin $name $label] x y
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.55}]
    via1 $x [expr {$y + 0.4}]
    riser $x [expr {$y + 0.4}] $channel $net
}

# drain or source strips down
proc pins_down {name kind channel net} {
    set low [strip_low $name]
    set high [strip_high $name]
    foreach x [terminal $name $kind] {
        if {$high - $low >= 0.3} {
            set top [expr {min($high, $low + 1.2)}]
            strip_m2 $x $low $top $low $top
            riser $x [expr {$low + 0.15}] $channel $net
        } else {
            set stub [expr {$low - 0.45}]
            rect m1 [expr {$x - 0.13}] $stub [expr {$x + 0.13}] $high
            via1 $x [expr {$stub + 0.15}]
            riser $x [expr {$stub + 0.15}] $channel $net
        }
    }
}

# drain or source strips up, for strips of 1 um and more
proc pins_up {name kind channel net} {
    set low [strip_low $name]
    set high [strip_high $name]
    set bottom [expr {max($low, $high - 1.2)}]
    foreach x [terminal $name $kind] {
        strip_m2 $x $bottom $high $bottom $high
        riser $x [expr {$high - 0.15}] $channel $net
    }
}

# bottom-aligned row, returns its right edge
proc row {x y gap devices} {
    foreach device $devices {
        lassign $device name type w l nf
        lassign [extent $type [mos_params $w $l $nf]] width
        mos $name $type $w $l $nf [expr {$x + $width / 2.0}] $y
        set x [expr {$x + $width + $gap}]
    }
    return [expr {$x - $gap}]
}

proc row_width {gap devices} {
    set width [expr {-$gap}]
    foreach device $devices {
        lassign $device name type w l nf
        set width [expr {$width + [lindex [extent $type [mos_params $w $l $nf]] 0] + $gap}]
    }
    return $width
}

proc row_top {names} {
    set top -1e9
    foreach name $names {set top [expr {max($top, [edge $name top])}]}
    return $top
}

# floorplan
# Spines take the left margin. Right of them, bottom to top, are the mirror in its guard
# ring, channel c0, the capacitor and resistors, c1, the PMOS row, c2, the NMOS row and c3.

set spine_nets {vss vdd vg vr vrep vcas ena enb nbias}
set spine_pitch 0.5
set core_x0 [expr {[llength $spine_nets] * $spine_pitch + 1.5}]

# mirror
# Units A B C D R D C B A between two dummies, each leg's switch below its unit and its
# cascode above, in the same column. Metal2 straps in the gaps between the rows join each column.

set order {dummy 0a 1a 2a 3a r 3b 2b 1b 0b dummy}
set outputs {0a iout0 1a iout1 2a iout2 3a iout3 r vrep 3b iout3 2b iout2 1b iout1 0b iout0}

set switch_width [lindex [extent sg13_hv_nmos [mos_params $switch_w $switch_l $switch_nf]] 0]
set casc_width [lindex [extent sg13_lv_nmos [mos_params $casc_w $casc_l $casc_nf]] 0]
set pitch [expr {max($unit_l + 1.4, $switch_width + 0.7, $casc_width + 0.7)}]

set ring_x0 [expr {$core_x0 + 0.5}]
set ring_width 0.8
set mirror_x0 [expr {$ring_x0 + $ring_width + 0.8}]
set ring_y0 0.0
set rail_y 1.7
set switch_y 2.6

set ncolumns [llength $order]
for {set column 0} {$column < $ncolumns} {incr column} {
    set center($column) [expr {$mirror_x0 + $pitch * ($column + 0.5)}]
}
set legs [lrange [lsort -integer [array names center]] 1 end-1]
set dummies [list 0 [expr {$ncolumns - 1}]]
set first [lindex $legs 0]
set last [lindex $legs end]

foreach column $legs {
    mos switch$column sg13_hv_nmos $switch_w $switch_l $switch_nf $center($column) $switch_y
}
set strap1 [expr {[edge switch$first top] + 0.6}]
for {set column 0} {$column < $ncolumns} {incr column} {
    mos unit$column sg13_lv_nmos $unit_w $unit_l 1 $center($column) [expr {$strap1 + 0.6}]
}
set strap2 [expr {[edge unit0 top] + 0.6}]
foreach column $legs {
    mos casc$column sg13_lv_nmos $casc_w $casc_l $casc_nf $center($column) [expr {$strap2 + 0.6}]
}
set strap3 [expr {[edge casc$first top] + 0.6}]
set ring_x1 [expr {$mirror_x0 + $pitch * $ncolumns + 0.8 + $ring_width}]
set ring_y1 [expr {$strap3 + 0.6 + $ring_width}]

# gate lines
proc gate_line {first last y} {
    hwire m1 [expr {$y + 0.07}] $first $last
}
set switch_gate_y [lindex [pin switch$first G] 1]
gate_line [lindex [terminal switch$first D] 0] [lindex [terminal switch$last D] end] $switch_gate_y
set unit_gate_y [lindex [pin unit$first G] 1]
set half_gate [expr {$unit_l / 2.0 - 0.02}]
gate_line [expr {$center($first) - $half_gate}] [expr {$center($last) + $half_gate}] $unit_gate_y
set casc_gate_y [lindex [pin casc$first G] 1]
gate_line [lindex [terminal casc$first D] 0] [lindex [terminal casc$last D] end] $casc_gate_y

# source rail under the switches, dummies tied to it
hwire m1 $rail_y [expr {$ring_x0 + $ring_width + 0.3}] [expr {$ring_x1 - $ring_width - 0.3}] 0.4
foreach column $legs {
    set name switch$column
    foreach x [terminal $name S] {
        rect m1 [expr {$x - 0.13}] [expr {$rail_y - 0.2}] [expr {$x + 0.13}] [expr {[strip_low $name] + 0.2}]
    }
}
foreach column $dummies {
    set name unit$column
    foreach kind {D S} {
        set x [terminal $name $kind]
        rect m1 [expr {$x - 0.13}] [expr {$rail_y - 0.2}] [expr {$x + 0.13}] [expr {[strip_low $name] + 0.2}]
    }
    set gate_y [lindex [pin $name G] 1]
    rect m1 [expr {[terminal $name D] - 0.13}] [expr {[strip_high $name] - 0.3}] \
        [expr {[terminal $name S] + 0.13}] [expr {$gate_y + 0.08}]
}

# column straps
foreach column $legs {
    set switch switch$column
    set unit unit$column
    set casc casc$column
    foreach x [terminal $switch D] {
        strip_m2 $x [strip_low $switch] [expr {$strap1 + 0.15}] [strip_low $switch] [strip_high $switch]
    }
    set xs [terminal $unit S]
    strip_m2 $xs [expr {$strap1 - 0.15}] [strip_high $unit] [strip_low $unit] [strip_high $unit]
    hwire m2 $strap1 [expr {[lindex [terminal $switch D] 0] - 0.13}] [expr {$xs + 0.13}]
    set xd [terminal $unit D]
    strip_m2 $xd [strip_low $unit] [expr {$strap2 + 0.15}] [strip_low $unit] [strip_high $unit]
    foreach x [terminal $casc S] {
        strip_m2 $x [expr {$strap2 - 0.15}] [strip_high $casc] [strip_low $casc] [strip_high $casc]
    }
    set strap2_x0($column) [expr {$xd - 0.13}]
    set strap2_x1($column) [expr {[lindex [terminal $casc S] end] + 0.13}]
    foreach x [terminal $casc D] {
        strip_m2 $x [strip_low $casc] [expr {$strap3 + 0.15}] [strip_low $casc] [strip_high $casc]
    }
    hwire m2 $strap3 [expr {[lindex [terminal $casc D] 0] - 0.13}] [expr {[lindex [terminal $casc D] end] + 0.13}]
}

# guard ring and substrate ties of the mirror
proc mirror_ring {x0 y0 x1 y1 width rail_y} {
    tie p $x0 $y0 $x1 [expr {$y0 + $width}]
    tie p $x0 [expr {$y1 - $width}] $x1 $y1
    tie p $x0 $y0 [expr {$x0 + $width}] $y1
    tie p [expr {$x1 - $width}] $y0 $x1 $y1
    via1 [expr {$x0 + $width / 2.0}] $rail_y
}
mirror_ring $ring_x0 $ring_y0 $ring_x1 $ring_y1 $ring_width $rail_y

# channel c0
# The replica's unit drain nr leaves on the strap between unit and cascode, through the
# gap left of its column. The gate lines rise through the gaps beside it.
set c0_y [expr {$ring_y1 + 0.3}]
set c0_top [channel c0 $c0_y {iout0 iout1 iout2 iout3 vcas ena vrep vg nr}]
foreach column $legs {
    set xc [lindex [terminal casc$column D] 1]
    riser $xc $strap3 c0 [dict get $outputs [lindex $order $column]]
}
proc gap {column} {
    global center
    return [expr {($center($column) + $center([expr {$column + 1}])) / 2.0}]
}
proc line_riser {x y channel net} {
    via1 $x [expr {$y + 0.07}]
    riser $x [expr {$y + 0.07}] $channel $net
}
set r_column [lsearch $order r]
set nr_x [gap [expr {$r_column - 1}]]
set strap2_x0($r_column) [expr {$nr_x - 0.13}]
riser $nr_x $strap2 c0 nr
line_riser [gap $r_column] $unit_gate_y c0 vg
line_riser [gap [expr {$r_column + 1}]] $casc_gate_y c0 vcas
line_riser [gap [expr {$r_column - 2}]] $switch_gate_y c0 ena
foreach column $legs {
    hwire m2 $strap2 $strap2_x0($column) $strap2_x1($column)
}

# capacitor and resistors
set band_y [expr {$c0_top + 1.0}]
lassign [extent cap_cmim [list w $cc_w l $cc_l]] cap_size
set cap_x [expr {$core_x0 + 1.0 + $cap_size / 2.0}]
place cc cap_cmim $cap_x $band_y [list w $cc_w l $cc_l]
set plate_top [expr {$band_y + $cap_size}]
set island_y0 [expr {$plate_top + 0.8}]
set island_y1 [expr {$island_y0 + 2.2}]
set island_mid [expr {($island_y0 + $island_y1) / 2.0}]
set band_top [expr {$island_y1 + 0.5}]

# Metal5 down to Metal2
proc stack {x y} {
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    via2 $x $y
}

# top plate over a Metal5 island
set top_x [expr {$cap_x + $cap_size / 2.0 - 10.0}]
rect m6 [expr {$top_x - 1.0}] [expr {$plate_top - 3.0}] [expr {$top_x + 1.0}] $island_y1
rect m5 [expr {$top_x - 1.0}] $island_y0 [expr {$top_x + 1.0}] $island_y1
rect via5 [expr {$top_x - 0.66}] [expr {$island_mid - 0.31}] [expr {$top_x - 0.04}] [expr {$island_mid + 0.31}]
stack [expr {$top_x + 0.55}] $island_mid

# resistor strips
# Long resistors are drawn as equal strips in series. RZ, RHEAD and the RF strips hang from
# the top of the band, the level shift stands on its bottom. The pitch keeps the EXTBlock
# added after Magic 0.31 um apart (EXTB.b).
set strip_pitch 1.7
set strip_x [expr {$cap_x + $cap_size / 2.0 + 2.5}]

proc strips {names w l side} {
    global strip_x strip_pitch plate_top band_y
    set params [list w $w l [snap [expr {double($l) / [llength $names]}]] guard 0 bar 0 vias 0]
    lassign [extent rppd $params] width height
    set y [expr {$side eq "top" ? $plate_top - $height : $band_y}]
    foreach name $names {
        place $name rppd $strip_x $y $params
        set strip_x [expr {$strip_x + $strip_pitch}]
    }
}
set group_gap 2.0
strips {rz_a rz_b} $rz_w $rz_l top
set strip_x [expr {$strip_x + $group_gap}]
strips {ru1 ru2 ru3 ru4} $rupper_w $rupper_l bottom
strips {rl1 rl2} $rlower_w $rlower_l bottom
set strip_x [expr {$strip_x + $group_gap}]
strips {rh_a rh_b} $rhead_w $rhead_l top
strips {rfd0 rf1 rf2 rf3 rf4 rf5 rf6 rf7 rf8 rfd9} $rf_w [expr {$rf_l * 10}] top

# head joins, R1 on top and R2 below
proc head_join {a b label} {
    lassign [pin $a $label] xa y
    lassign [pin $b $label] xb
    hwire m1 $y [expr {min($xa, $xb) - 0.45}] [expr {max($xa, $xb) + 0.45}] 0.3
}
proc head_pad {name label} {
    lassign [pin $name $label] x y
    hwire m1 $y [expr {$x - 0.45}] [expr {$x + 0.45}] 0.3
    return [list $x $y]
}
foreach {a b label} {
    rz_a rz_b R2   rh_a rh_b R2
    ru1 ru2 R1   ru2 ru3 R2   ru3 ru4 R1   ru4 rl1 R2   rl1 rl2 R1
    rf1 rf2 R2   rf2 rf3 R1   rf3 rf4 R2   rf4 rf5 R1   rf5 rf6 R2   rf6 rf7 R1   rf7 rf8 R2
} {
    head_join $a $b $label
}
foreach name {rfd0 rfd9} {
    lassign [head_pad $name R1] x y1
    lassign [head_pad $name R2] x y2
    vwire m1 $x $y2 $y1 0.5
}

proc head_riser {name label channel net} {
    lassign [head_pad $name $label] x y
    via1 $x $y
    riser $x $y $channel $net
}
head_riser ru1 R2 c0 vrep
head_riser rl1 R2 c0 vg
head_riser rl2 R2 c0 nr

# channel c1
# Nets reached only from below take the lowest tracks, nets reached only from above the
# highest, and shared nets lie between, so risers from the two sides overlap only there.
set c1_y [expr {$band_top + 0.5}]
set c1_top [channel c1 $c1_y {vrb vr vss nz o1 vdd vhead vrep s6 vcas nbias enb}]
foreach {name net} {rf1 vr rf8 vrb rfd0 vss rfd9 vss rz_a o1 rz_b nz rh_a vhead rh_b vr} {
    head_riser $name R1 c1 $net
}
riser [expr {$top_x + 0.55}] $island_mid c1 nz

# NMOS row devices
set gap_n 0.45
set bias_devices [list \
    [list mnb sg13_lv_nmos $mnb_w $mnb_l 1] \
    [list mnc2 sg13_lv_nmos $mnc2_w $mnc2_l 1] \
    [list mnc1 sg13_lv_nmos $mnc1_w $mnc1_l 1] \
    [list mien sg13_lv_nmos $inv_n_w $inv_l 1]]
set stage_devices [list \
    [list mnd sg13_lv_nmos $mnd_w $mnd_l 1] \
    [list mnt sg13_lv_nmos $mnt_w $mnt_l 1] \
    [list mntc sg13_lv_nmos $mntc_w $mntc_l 1]]
set pair_half [expr {$pair_w / 2.0}]
set pair_devices [list \
    [list m5 sg13_lv_nmos $m5_w $m5_l 1] \
    [list m1_a sg13_lv_nmos $pair_half $pair_l 1] \
    [list m2_a sg13_lv_nmos $pair_half $pair_l 1] \
    [list m2_b sg13_lv_nmos $pair_half $pair_l 1] \
    [list m1_b sg13_lv_nmos $pair_half $pair_l 1]]

# PMOS row
# The generated boxes include the NWell surround, so the devices need almost no gap.
set p_y [expr {$c1_top + 0.8}]
set source_half [expr {$source_w / 2.0}]
set p_devices [list \
    [list mpc sg13_lv_pmos $mpc_w $mpc_l 1] \
    [list mpb sg13_lv_pmos $mpb_w $mpb_l 1]]
foreach name {pdummy1 mpd_a mpr_a mps_a mps_b mpr_b mpd_b pdummy2} {
    lappend p_devices [list $name sg13_lv_pmos $source_half $source_l 1]
}
lappend p_devices \
    [list ms6 sg13_lv_pmos $ms6_w $ms6_l 1] \
    [list m6 sg13_lv_pmos $m6_w $m6_l $m6_nf] \
    [list m4 sg13_lv_pmos $load_w $load_l 1] \
    [list m3 sg13_lv_pmos $load_w $load_l 1] \
    [list miep sg13_lv_pmos $inv_p_w $inv_l 1]
set p_right [row [expr {$core_x0 + 1.0}] $p_y 0.2 $p_devices]
set p_names [lmap device $p_devices {lindex $device 0}]

set pair_x [edge pdummy2 right]
# The pair keeps the place it had beside a second tail device, so that its drain risers
# stay clear of the risers of MS6, M6, M4 and M3 above it in c2.
set pair_start [expr {$pair_x + [lindex [extent sg13_lv_nmos [mos_params 0.5 4 1]] 0] + $gap_n}]

# MFEED stands right of the input pair, where its gate riser to nt in c2 meets no NMOS riser.
set pair_end [expr {$pair_start + [row_width $gap_n $pair_devices]}]
lassign [extent sg13_lv_pmos [mos_params $feed_w $feed_l 1]] feed_width
mos mfeed sg13_lv_pmos $feed_w $feed_l 1 [expr {max($p_right, $pair_end) + 1.0 + $feed_width / 2.0}] $p_y
set p_right [edge mfeed right]
lappend p_names mfeed
set p_top [row_top $p_names]

# Drains marked up reach c2 above the row; m4 reaches both channels and so carries o1 across.
set p_up {}
foreach {name source drain drain_way gate} {
    mpc vdd vcas down pg   mpb vdd nbias down pg   pdummy1 vdd vdd down vdd
    mpd_a vdd out up out   mpr_a vdd vrep down pg   mps_a vdd vhead down pg
    mps_b vdd vhead down pg   mpr_b vdd vrep down pg   mpd_b vdd out up out
    pdummy2 vdd vdd down vdd   ms6 vdd s6 down enb
    m6 s6 nd up o1   m4 vdd o1 both d1   m3 vdd d1 up d1
    miep vdd enb down ena   mfeed vdd vdd down nt
} {
    pins_down $name S c1 $source
    if {$drain_way ne "up"} {pins_down $name D c1 $drain}
    if {$drain_way ne "down"} {lappend p_up $name $drain}
    lappend p_gates $name $gate
}

# bottom plate
# It rises under MPC's source, which comes down to the same vdd track, so that the two
# risers meet instead of crowding each other.
set bottom_x [lindex [terminal mpc S] 0]
rect m5 [expr {$bottom_x - 1.0}] [expr {$plate_top - 1.0}] [expr {$bottom_x + 1.0}] $island_y1
stack $bottom_x $island_mid
riser $bottom_x $island_mid c1 vdd

# n-tap and shared NWell
set ntap_y [expr {$p_top + 0.9}]
tie n [expr {$core_x0 - 0.6}] $ntap_y $p_right [expr {$ntap_y + 1.0}]
rect nwell [expr {$core_x0 - 1.0}] [expr {$p_y - 0.4}] [expr {$p_right + 0.6}] [expr {$ntap_y + 1.4}]

# channel c2
set c2_y [expr {$ntap_y + 1.6}]
set c2_top [channel c2 $c2_y {vdd pg ena out enb o1 d1 nd tail vss nbias nt vcas vx}]
foreach {name gate} $p_gates {
    gate_up $name c2 $gate
}
foreach {name drain} $p_up {
    pins_up $name D c2 $drain
}
set x [expr {$core_x0 - 0.1}]
via1 $x [expr {$ntap_y + 0.5}]
riser $x [expr {$ntap_y + 0.5}] c2 vdd

# substrate tie strip under the NMOS row
set ptap_y [expr {$c2_top + 0.5}]
set n_y [expr {$ptap_y + 1.9}]

# NMOS row
# Bias and logic devices sit at the left. The input pair A B B A with its tail starts at the
# PMOS dummy's right edge, under MS6, M6, M4 and M3, and the output stage ends just left of it.
# Keep MNTC's drain riser (out) away from MS6's gate riser (enb): they would overlap in c2.
row [expr {$core_x0 + 1.0}] $n_y $gap_n $bias_devices
row [expr {$pair_x - $gap_n - [row_width $gap_n $stage_devices]}] $n_y $gap_n $stage_devices
set n_right [row $pair_start $n_y $gap_n $pair_devices]
set n_names {}
foreach device [concat $bias_devices $stage_devices $pair_devices] {
    lappend n_names [lindex $device 0]
}
tie p [expr {$core_x0 - 0.6}] $ptap_y [expr {$n_right + 0.3}] [expr {$ptap_y + 1.0}]
set n_top [row_top $n_names]
set x [expr {$core_x0 - 0.1}]
via1 $x [expr {$ptap_y + 0.5}]
riser $x [expr {$ptap_y + 0.5}] c2 vss

# channel c3
set c3_y [expr {$n_top + 0.7}]
set c3_top [channel c3 $c3_y {vg vr nbias nd ena vcas vx}]
foreach {name drain source gate} {
    m1_a d1 tail vr   m2_a o1 tail vg   m2_b o1 tail vg   m1_b d1 tail vr
    m5 tail vss nbias   mnd nd vss nd   mnt nt vss nd   mntc out nt vcas   mien enb vss ena
    mnc1 vcas vx vcas   mnc2 vx vss vx   mnb nbias vss nbias
} {
    pins_down $name D c2 $drain
    pins_down $name S c2 $source
    gate_up $name c3 $gate
}
pins_up mnd D c3 nd
pins_up mnc2 D c3 vx

# spines and tracks
set spine_x 0.5
foreach net $spine_nets {
    set spine($net) $spine_x
    set spine_x [expr {$spine_x + $spine_pitch}]
}
foreach key [lsort [array names span]] {
    lassign [split $key ,] channel net
    set xs [lsort -real $span($key)]
    set x0 [expr {[lindex $xs 0] - 0.15}]
    set x1 [expr {[lindex $xs end] + 0.15}]
    if {[info exists spine($net)]} {
        set x0 [expr {$spine($net) - 0.15}]
        via2 $spine($net) $track($key)
        lappend spine_ys($net) $track($key)
    }
    if {$x1 - $x0 < 1.0} {set x1 [expr {$x0 + 1.0}]}
    hwire m3 $track($key) $x0 $x1
}
lappend spine_ys(vss) $rail_y
foreach net $spine_nets {
    set ys [lsort -real $spine_ys($net)]
    vwire m2 $spine($net) [expr {[lindex $ys 0] - 0.15}] [expr {[lindex $ys end] + 0.15}]
}

# mirror source rail to the vss spine, over the ring
hwire m2 $rail_y [expr {$spine(vss) - 0.13}] [expr {$ring_x0 + $ring_width + 0.6}] 0.3
via1 [expr {$ring_x0 + $ring_width + 0.6}] $rail_y

# port labels on metal
proc port_label {name layer x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
}
foreach {port net} {vdd vdd vss vss vg vg vr vr vcas vcas nbias nbias ena ena} {
    set ys [lsort -real $spine_ys($net)]
    port_label $port m2 $spine($net) [expr {[lindex $ys 0] + 0.3}]
}
foreach {port channel net} {amp_out c2 out pg c2 pg o1 c2 o1 vrb c1 vrb iout0 c0 iout0 iout1 c0 iout1 iout2 c0 iout2 iout3 c0 iout3} {
    set xs [lsort -real $span($channel,$net)]
    port_label $port m3 [expr {[lindex $xs 0] + 0.3}] $track($channel,$net)
}

select top cell
puts "cobble_core: [box width] x [box height] um"
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
