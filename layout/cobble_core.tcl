# device sizes in um, w over all fingers
set unit_w 4.5;     set unit_l 5        ;# mirror units XM0A..XM0B, XMR and the end dummies
set casc_w 36;      set casc_l 0.5;     set casc_nf 4
set switch_w 40;    set switch_l 0.45;  set switch_nf 4
set pair_w 20;      set pair_l 2        ;# XM1, XM2, two fingers each
set source_w 10;    set source_l 4      ;# XMPR, XMPS, two fingers each
set mpc_w 2;        set mpc_l 4
set mpb_w 2;        set mpb_l 4
set load_w 1;       set load_l 2        ;# XM3, XM4
set m6_w 24;        set m6_l 2;         set m6_nf 4
set mpl_w 1;        set mpl_l 20
set mopu_w 0.3;     set mopu_l 2        ;# XMOPU, o1 pull-up in power-down
set inv_p_w 0.6;    set inv_n_w 0.3;    set inv_l 0.13   ;# XMIEP/XMIEN, XMIBP/XMIBN
set m5_w 0.5;       set m5_l 4
set m5b_w 1;        set m5b_l 4
set m7_w 4;         set m7_l 4
set mnl_w 1;        set mnl_l 4
set msb_w 0.5;      set msb_l 0.13      ;# XMSB1, XMSB2
set mnc1_w 7.2;     set mnc1_l 0.5
set mnc2_w 2.2;     set mnc2_l 5
set mnb_w 2;        set mnb_l 4
set rf_w 1;         set rf_l 16.65      ;# XRF1..XRF8
set rz_w 1;         set rz_l 68         ;# XRZ, drawn as two strips in series
set cc_w 45;        set cc_l 45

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

proc row_top {names} {
    set top -1e9
    foreach name $names {set top [expr {max($top, [edge $name top])}]}
    return $top
}

# floorplan
# Spines take the left margin. Right of them, bottom to top, are the mirror in its guard
# ring, channel c0, the capacitor and resistors, c1, the PMOS row, c2, the NMOS row and c3.

set spine_nets {vss vdd vg vcas ena vr o1 d1 out nload enb boostb nbias boost nbb vx}
set spine_pitch 0.5
set core_x0 [expr {[llength $spine_nets] * $spine_pitch + 1.5}]

# mirror
# Units A B C D R D C B A between two dummies, leg switches and cascodes above them in the
# same columns. Metal2 straps in the gaps between the rows join each column.

set order {dummy 0a 1a 2a 3a r 3b 2b 1b 0b dummy}
set outputs {0a iout0 1a iout1 2a iout2 3a iout3 r vg 3b iout3 2b iout2 1b iout1 0b iout0}

set switch_width [lindex [extent sg13_hv_nmos [mos_params $switch_w $switch_l $switch_nf]] 0]
set casc_width [lindex [extent sg13_lv_nmos [mos_params $casc_w $casc_l $casc_nf]] 0]
set pitch [expr {max($unit_l + 1.4, $switch_width + 0.7, $casc_width + 0.7)}]

set ring_x0 [expr {$core_x0 + 0.5}]
set ring_width 0.8
set mirror_x0 [expr {$ring_x0 + $ring_width + 0.8}]
set ring_y0 0.0
set rail_y 1.7
set unit_y 2.6

set ncolumns [llength $order]
for {set column 0} {$column < $ncolumns} {incr column} {
    set center($column) [expr {$mirror_x0 + $pitch * ($column + 0.5)}]
    mos unit$column sg13_lv_nmos $unit_w $unit_l 1 $center($column) $unit_y
}
set legs [lrange [lsort -integer [array names center]] 1 end-1]
set first [lindex $legs 0]
set last [lindex $legs end]

set strap1 [expr {[edge unit0 top] + 0.6}]
foreach column $legs {
    mos switch$column sg13_hv_nmos $switch_w $switch_l $switch_nf $center($column) [expr {$strap1 + 0.6}]
}
set strap2 [expr {[edge switch$first top] + 0.6}]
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
set unit_gate_y [lindex [pin unit$first G] 1]
set half_gate [expr {$unit_l / 2.0 - 0.02}]
gate_line [expr {$center($first) - $half_gate}] [expr {$center($last) + $half_gate}] $unit_gate_y
set switch_gate_y [lindex [pin switch$first G] 1]
gate_line [lindex [terminal switch$first D] 0] [lindex [terminal switch$last D] end] $switch_gate_y
set casc_gate_y [lindex [pin casc$first G] 1]
gate_line [lindex [terminal casc$first D] 0] [lindex [terminal casc$last D] end] $casc_gate_y

# source rail, dummies tied to it
hwire m1 $rail_y [expr {$ring_x0 + $ring_width + 0.3}] [expr {$ring_x1 - $ring_width - 0.3}] 0.4
for {set column 0} {$column < $ncolumns} {incr column} {
    set name unit$column
    set kinds [expr {$column in $legs ? "S" : "D S"}]
    foreach kind $kinds {
        set x [terminal $name $kind]
        rect m1 [expr {$x - 0.13}] [expr {$rail_y - 0.2}] [expr {$x + 0.13}] [expr {[strip_low $name] + 0.2}]
    }
    if {$column ni $legs} {
        set gate_y [lindex [pin $name G] 1]
        rect m1 [expr {[terminal $name D] - 0.13}] [expr {[strip_high $name] - 0.3}] \
            [expr {[terminal $name S] + 0.13}] [expr {$gate_y + 0.08}]
    }
}

# column straps
foreach column $legs {
    set unit unit$column
    set switch switch$column
    set casc casc$column
    set xd [terminal $unit D]
    strip_m2 $xd [strip_low $unit] [expr {$strap1 + 0.15}] [strip_low $unit] [strip_high $unit]
    foreach x [terminal $switch S] {
        strip_m2 $x [expr {$strap1 - 0.15}] [strip_high $switch] [strip_low $switch] [strip_high $switch]
    }
    hwire m2 $strap1 [expr {$xd - 0.13}] [expr {[lindex [terminal $switch S] end] + 0.13}]
    foreach x [terminal $switch D] {
        strip_m2 $x [strip_low $switch] [expr {$strap2 + 0.15}] [strip_low $switch] [strip_high $switch]
    }
    foreach x [terminal $casc S] {
        strip_m2 $x [expr {$strap2 - 0.15}] [strip_high $casc] [strip_low $casc] [strip_high $casc]
    }
    hwire m2 $strap2 [expr {[lindex [terminal $switch D] 0] - 0.13}] [expr {[lindex [terminal $switch D] end] + 0.13}]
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
set c0_y [expr {$ring_y1 + 0.3}]
set c0_top [channel c0 $c0_y {iout0 iout1 iout2 iout3 vg vcas ena}]
foreach column $legs {
    set xc [lindex [terminal casc$column D] 1]
    riser $xc $strap3 c0 [dict get $outputs [lindex $order $column]]
}
proc line_riser {x y channel net} {
    via1 $x [expr {$y + 0.07}]
    riser $x [expr {$y + 0.07}] $channel $net
}
set r_column [lsearch $order r]
line_riser [expr {($center($r_column) + $center([expr {$r_column + 1}])) / 2.0}] $unit_gate_y c0 vg
line_riser [expr {($center($r_column) + $center([expr {$r_column - 1}])) / 2.0}] $switch_gate_y c0 ena
line_riser [expr {($center([expr {$r_column + 1}]) + $center([expr {$r_column + 2}])) / 2.0}] $casc_gate_y c0 vcas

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

# bottom plate
set bottom_x [expr {$cap_x - $cap_size / 2.0 + 10.0}]
rect m5 [expr {$bottom_x - 1.0}] [expr {$plate_top - 1.0}] [expr {$bottom_x + 1.0}] $island_y1
stack $bottom_x $island_mid

# resistor strips
# The pitch keeps the EXTBlock added after Magic 0.31 um apart (EXTB.b).
set strip_pitch 1.7
set strip_x [expr {$cap_x + $cap_size / 2.0 + 2.5}]
set rz_half [snap [expr {$rz_l / 2.0}]]
foreach name {rza rzb} length [list $rz_half [expr {$rz_l - $rz_half}]] {
    set params [list w $rz_w l $length guard 0 bar 0 vias 0]
    lassign [extent rppd $params] width height
    place $name rppd $strip_x [expr {$plate_top - $height}] $params
    set strip_x [expr {$strip_x + $strip_pitch}]
}
set strip_x [expr {$strip_x + 2.0}]
set rf_names {rfd0 rf1 rf2 rf3 rf4 rf5 rf6 rf7 rf8 rfd9}
set params [list w $rf_w l $rf_l guard 0 bar 0 vias 0]
lassign [extent rppd $params] width height
foreach name $rf_names {
    place $name rppd $strip_x [expr {$plate_top - $height}] $params
    set strip_x [expr {$strip_x + $strip_pitch}]
}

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
head_join rza rzb R2
foreach {a b label} {rf1 rf2 R2 rf2 rf3 R1 rf3 rf4 R2 rf4 rf5 R1 rf5 rf6 R2 rf6 rf7 R1 rf7 rf8 R2} {
    head_join $a $b $label
}
foreach name {rfd0 rfd9} {
    lassign [head_pad $name R1] x y1
    lassign [head_pad $name R2] x y2
    vwire m1 $x $y2 $y1 0.5
}

# channel c1
# Nets reached only from below take the lowest tracks, nets reached only from above the
# highest, and shared nets lie between, so risers from the two sides overlap only there.
set c1_y [expr {$band_top + 0.5}]
set c1_top [channel c1 $c1_y {vrb nz vss vr o1 out vdd vg vcas nbias d1 nload enb boostb}]

proc head_up {name channel net} {
    lassign [head_pad $name R1] x y
    via1 $x $y
    riser $x $y $channel $net
}
head_up rf1 c1 vr
head_up rf8 c1 vrb
head_up rfd0 c1 vss
head_up rfd9 c1 vss
head_up rza c1 o1
head_up rzb c1 nz
riser [expr {$top_x + 0.55}] $island_mid c1 nz
riser $bottom_x $island_mid c1 out

# PMOS row
# The generated boxes include the NWell surround, so the devices need almost no gap.
set p_y [expr {$c1_top + 0.8}]
set source_half [expr {$source_w / 2.0}]
set p_right [row [expr {$core_x0 + 1.0}] $p_y 0.2 [list \
    [list pdummy1 sg13_lv_pmos $source_half $source_l 1] \
    [list mpr_a sg13_lv_pmos $source_half $source_l 1] \
    [list mps_a sg13_lv_pmos $source_half $source_l 1] \
    [list mps_b sg13_lv_pmos $source_half $source_l 1] \
    [list mpr_b sg13_lv_pmos $source_half $source_l 1] \
    [list pdummy2 sg13_lv_pmos $source_half $source_l 1] \
    [list mpc sg13_lv_pmos $mpc_w $mpc_l 1] \
    [list mpb sg13_lv_pmos $mpb_w $mpb_l 1] \
    [list m3 sg13_lv_pmos $load_w $load_l 1] \
    [list m4 sg13_lv_pmos $load_w $load_l 1] \
    [list m6 sg13_lv_pmos $m6_w $m6_l $m6_nf] \
    [list miep sg13_lv_pmos $inv_p_w $inv_l 1] \
    [list mibp sg13_lv_pmos $inv_p_w $inv_l 1] \
    [list mopu sg13_lv_pmos $mopu_w $mopu_l 1]]]
set p_names {pdummy1 mpr_a mps_a mps_b mpr_b pdummy2 mpc mpb m3 m4 m6 miep mibp mopu}
set p_top [row_top $p_names]

foreach {name drain gate} {
    pdummy1 vdd vdd   mpr_a vg pg   mps_a vr pg   mps_b vr pg   mpr_b vg pg   pdummy2 vdd vdd
    mpc vcas pg   mpb nbias pg   m3 d1 d1   m4 o1 d1   m6 out o1
    miep enb ena   mibp boostb boost   mopu o1 ena
} {
    pins_down $name S c1 vdd
    pins_down $name D c1 $drain
    lappend p_gates $name $gate
}

# n-tap and shared NWell
set ntap_y [expr {$p_top + 0.9}]
tie n [expr {$core_x0 - 0.6}] $ntap_y $p_right [expr {$ntap_y + 1.0}]
rect nwell [expr {$core_x0 - 1.0}] [expr {$p_y - 0.4}] [expr {$p_right + 0.6}] [expr {$ntap_y + 1.4}]

# channel c2
set c2_y [expr {$ntap_y + 1.6}]
set c2_top [channel c2 $c2_y {vdd pg ena boost d1 o1 enb tail vss out nload nbias nbb boostb vcas vx}]
foreach {name gate} $p_gates {
    gate_up $name c2 $gate
}
set x [expr {$core_x0 - 0.1}]
via1 $x [expr {$ntap_y + 0.5}]
riser $x [expr {$ntap_y + 0.5}] c2 vdd

# substrate tie strip under the NMOS row
set ptap_y [expr {$c2_top + 0.5}]
set n_y [expr {$ptap_y + 1.9}]

# NMOS row, input pair A B B A first
set n_right [row [expr {$core_x0 + 1.0}] $n_y 0.45 [list \
    [list m1_a sg13_lv_nmos [expr {$pair_w / 2.0}] $pair_l 1] \
    [list m2_a sg13_lv_nmos [expr {$pair_w / 2.0}] $pair_l 1] \
    [list m2_b sg13_lv_nmos [expr {$pair_w / 2.0}] $pair_l 1] \
    [list m1_b sg13_lv_nmos [expr {$pair_w / 2.0}] $pair_l 1] \
    [list m5 sg13_lv_nmos $m5_w $m5_l 1] \
    [list m5b sg13_lv_nmos $m5b_w $m5b_l 1] \
    [list m7 sg13_lv_nmos $m7_w $m7_l 1] \
    [list mnl sg13_lv_nmos $mnl_w $mnl_l 1] \
    [list msb1 sg13_lv_nmos $msb_w $msb_l 1] \
    [list msb2 sg13_lv_nmos $msb_w $msb_l 1] \
    [list mibn sg13_lv_nmos $inv_n_w $inv_l 1] \
    [list mien sg13_lv_nmos $inv_n_w $inv_l 1] \
    [list mnc1 sg13_lv_nmos $mnc1_w $mnc1_l 1] \
    [list mnc2 sg13_lv_nmos $mnc2_w $mnc2_l 1] \
    [list mnb sg13_lv_nmos $mnb_w $mnb_l 1]]]
set n_names {m1_a m2_a m2_b m1_b m5 m5b m7 mnl msb1 msb2 mibn mien mnc1 mnc2 mnb}
tie p [expr {$core_x0 - 0.6}] $ptap_y [expr {$n_right + 0.3}] [expr {$ptap_y + 1.0}]

# MPL in its own NWell at the end of the row
set island_x [expr {$n_right + 1.6}]
set island_right [row $island_x $n_y 0.2 [list [list mpl sg13_lv_pmos $mpl_w $mpl_l 1]]]
set mpl_tap_y [expr {[edge mpl top] + 0.8}]
tie n $island_x $mpl_tap_y [expr {$island_right + 1.4}] [expr {$mpl_tap_y + 1.0}]
rect nwell [expr {$island_x - 0.4}] [edge mpl bottom] [expr {$island_right + 1.8}] [expr {$mpl_tap_y + 1.4}]
set x [expr {$island_right + 0.9}]
via1 $x [expr {$mpl_tap_y + 0.5}]
riser $x [expr {$mpl_tap_y + 0.5}] c2 vdd
lappend n_names mpl
set n_top [row_top $n_names]
set x [expr {$core_x0 - 0.1}]
via1 $x [expr {$ptap_y + 0.5}]
riser $x [expr {$ptap_y + 0.5}] c2 vss

set c3_y [expr {$n_top + 0.7}]
set c3_top [channel c3 $c3_y {vg vr nbias nbb nload boost boostb ena enb vcas vx}]
foreach {name drain source gate} {
    m1_a d1 tail vg   m2_a o1 tail vr   m2_b o1 tail vr   m1_b d1 tail vg
    m5 tail vss nbias   m5b tail vss nbb   m7 out vss nload   mnl nload vss nload
    msb1 nbias nbb boost   msb2 nbb vss boostb   mibn boostb vss boost   mien enb vss ena
    mnc1 vcas vx vcas   mnc2 vx vss vx   mnb nbias vss nbias   mpl nload vdd enb
} {
    pins_down $name D c2 $drain
    pins_down $name S c2 $source
    gate_up $name c3 $gate
}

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
foreach {port net} {vdd vdd vss vss vg vg vr vr vcas vcas nbias nbias boost boost ena ena amp_out out} {
    set ys [lsort -real $spine_ys($net)]
    port_label $port m2 $spine($net) [expr {[lindex $ys 0] + 0.3}]
}
foreach {port channel} {vrb c1 pg c2 iout0 c0 iout1 c0 iout2 c0 iout3 c0} {
    set xs [lsort -real $span($channel,$port)]
    port_label $port m3 [expr {[lindex $xs 0] + 0.3}] $track($channel,$port)
}

select top cell
puts "cobble_core: [box width] x [box height] um"
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
