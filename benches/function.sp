cobble-bias function: supply ramp, enable, trimmed code, outputs into next-stage mirrors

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

* supply ramp over 10 us, enable 2 us later
alter @vsup[pwl] = [ 0 0 10u $vcorner ]
alter @ven[pwl] = [ 0 0 12u 0 12.01u $vcorner ]
tran 10n 30u
meas tran i0 avg i(vam0) from=29u to=30u
meas tran i1 avg i(vam1) from=29u to=30u
meas tran i2 avg i(vam2) from=29u to=30u
meas tran i3 avg i(vam3) from=29u to=30u
let errs = vector(4)
let errs[0] = 100*abs(i0 - 20u)/20u
let errs[1] = 100*abs(i1 - 20u)/20u
let errs[2] = 100*abs(i2 - 20u)/20u
let errs[3] = 100*abs(i3 - 20u)/20u
let worst = vecmax(errs)
echo "iout_err_pct = $&worst"

alter @vsup[pwl] = [ 0 $vcorner 1 $vcorner ]
alter @ven[pwl] = [ 0 $vcorner 1 $vcorner ]

.endc

.end
