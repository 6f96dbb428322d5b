cobble-bias trimmed current: trim at 27 C and 1.2 V, then 0 to 110 C with the outputs held at vout

.include ../spice/cobble_bias.spice
.include common/dut.inc
xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 pin0 pin1 pin2 pin3 cobble_bias
.include common/nodeset.inc

.param vdd=1.2 vout=0.8
vsup vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
ven endrv 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vvout voutref 0 dc {vout}
rvout voutref 0 1meg

.control
set num_threads=1
option method=gear reltol=1e-4 chgtol=1e-16 trtol=1
.include common/trim.inc

* outputs held at vout through 10 Ohm once the code is frozen, against the load mirrors' current
let voutnow = @vvout[dc]
alter vfix dc=$&voutnow
alter rfx0=10
alter rfx1=10
alter rfx2=10
alter rfx3=10

* 110 C down to 0 C in 10 C steps, since the hot end converges best
dc temp 110 0 -10
set wr_singlescale
set wr_vecnames
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata trimmed.txt i0 i1 i2 i3
option temp=$tcorner

.endc

.end
