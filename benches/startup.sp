cobble-bias start-up: supply ramp with enable tied high

.include ../spice/cobble_bias.spice
.include common/dut.inc
xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 pin0 pin1 pin2 pin3 cobble_bias
.include common/nodeset.inc

.param vdd=1.2 tramp=1u
vsup vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
ven endrv 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vtramp trampref 0 dc {tramp}
rtramp trampref 0 1k

.control
set num_threads=1
option method=gear reltol=1e-4 chgtol=1e-16 trtol=1
.include common/trim.inc

* final values from the operating point with enable high
op
let tstop = @vtramp[dc] + 20u
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
echo "i(vam0) i(vam1) i(vam2) i(vam3)" > final.txt
echo "$&i0 $&i1 $&i2 $&i3" >> final.txt

* supply and enable ramp together
let tramp = @vtramp[dc]
alter @vsup[pwl] = [ 0 0 $&tramp $vcorner ]
alter @ven[pwl] = [ 0 0 $&tramp $vcorner ]
tran 10n $&tstop
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(vdd) i(vam0) i(vam1) i(vam2) i(vam3)

.endc

.end
