cobble-bias active supply current: enable high, outputs into next-stage mirrors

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

* the loads draw from vld, so vsup reads the IP alone
tran 10n 5u
meas tran idd avg i(vsup) from=4u to=5u
meas tran iload avg i(vld) from=4u to=5u
let iddua = -idd*1e6
let iloadua = -iload*1e6
echo "idd_ua = $&iddua"
echo "load_ua = $&iloadua"

.endc

.end
