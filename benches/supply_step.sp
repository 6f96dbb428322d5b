cobble-bias supply steps and brown-outs: trimmed, enable and trim pins on the stepped supply, outputs into next-stage mirrors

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

* supply profile, the edge times are repeated in the post line of the sign-off configuration
* 100 mV steps with 10 ns edges at 10, 15, 28 and 33 us
* full-range steps with 100 ns edges at 46 and 52 us
* dips to 0.7 V at 66 us and to 0.5 V at 96.2 us, 10 us each with 100 ns edges
compose supply_pwl values 0 $vcorner 1e-6 $vcorner 3e-6 1.32
+ 10e-6 1.32 10.01e-6 1.22 15e-6 1.22 15.01e-6 1.32
+ 20e-6 1.32 22e-6 1.18
+ 28e-6 1.18 28.01e-6 1.08 33e-6 1.08 33.01e-6 1.18
+ 38e-6 1.18 40e-6 1.32
+ 46e-6 1.32 46.1e-6 1.08 52e-6 1.08 52.1e-6 1.32
+ 58e-6 1.32 60e-6 $vcorner
+ 66e-6 $vcorner 66.1e-6 0.7 76.1e-6 0.7 76.2e-6 $vcorner
+ 96.2e-6 $vcorner 96.3e-6 0.5 106.3e-6 0.5 106.4e-6 $vcorner
+ 1 $vcorner

* enable and every trim bit at 1 follow the supply
alter @vsup[pwl] = supply_pwl
alter @ven[pwl] = supply_pwl
if level0 > 0
  alter @vt0[pwl] = supply_pwl
end
if level1 > 0
  alter @vt1[pwl] = supply_pwl
end
if level2 > 0
  alter @vt2[pwl] = supply_pwl
end
if level3 > 0
  alter @vt3[pwl] = supply_pwl
end
if level4 > 0
  alter @vt4[pwl] = supply_pwl
end

save v(vdd) i(vam0) i(vam1) i(vam2) i(vam3)
tran 2n 126.4u 0 5n
set wr_singlescale
set wr_vecnames
wrdata supply_step.txt v(vdd) i(vam0) i(vam1) i(vam2) i(vam3)

.endc

.end
