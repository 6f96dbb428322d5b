cobble-bias trim range: every code at 27 C and 1.2 V with the outputs held at 0.675 V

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
set trim_sweep
.include common/trim.inc
let untrimmed = 100*(sweep_mean[16] - 20u)/20u
echo "untrimmed_code16_err_pct = $&untrimmed"
.endc

.end
