cobble-bias output matching: operating point after trim, outputs iout0 and iout1 compared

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

* spread before trim, code 16 at 27 C and 1.2 V
let before = 100*(sweep_mean[16] - 20u)/20u
echo "untrimmed_code16_err_pct = $&before"

* units A and B lie next to each other, A at the ends of the row
op
let imean = (i(vam0) + i(vam1) + i(vam2) + i(vam3))/4
let pair = 100*(i(vam0) - i(vam1))/imean
let pairfar = 100*(i(vam0) - i(vam3))/imean
echo "pair_pct = $&pair"
echo "pair_03_pct = $&pairfar"
.endc

.end
