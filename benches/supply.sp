cobble-bias supply sensitivity: trim, then 1.08 to 1.32 V at the run's temperature

.include ../spice/cobble_bias.spice
.include common/dut.inc
xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 pin0 pin1 pin2 pin3 cobble_bias
.include common/nodeset.inc

.param vdd=1.2
vsup vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
ven endrv 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

.control
set num_threads=1
option method=gear reltol=1e-4 chgtol=1e-16 trtol=1
.include common/trim.inc

* IP supply swept, loads stay at vdd
dc vsup 1.08 1.32 0.02
set wr_singlescale
set wr_vecnames
wrdata supply.txt i(vam0) i(vam1) i(vam2) i(vam3)
let spans = vector(4)
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
let spans[0] = 100*(vecmax(i0) - vecmin(i0))/i0[6]
let spans[1] = 100*(vecmax(i1) - vecmin(i1))/i1[6]
let spans[2] = 100*(vecmax(i2) - vecmin(i2))/i2[6]
let spans[3] = 100*(vecmax(i3) - vecmin(i3))/i3[6]
let worst = vecmax(spans)
echo "span_pct = $&worst"
let inom = i0[6]*1e6
echo "iout0_at_1v2_ua = $&inom"

.endc

.end
