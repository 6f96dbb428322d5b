cobble-bias saturation margins of the core on its schematic, outputs held at vout after the trim

* the core's three leaves wired as in cobble_core, so the devices keep their schematic names
.include ../spice/cobble_bias.spice
.include ../build/cells/cobble_core.spice
.include common/dut.inc
xloop vdd 0 pg vrep vr vrb vcas nbias ztc_loop
xamp vdd 0 vg vr pg nbias o1 ena vcas ztc_opamp
xmirror 0 vg vrep vcas ena pin0 pin1 pin2 pin3 ztc_mirror
xtrim vrb 0 trim0 trim1 trim2 trim3 trim4 vdd ena trim_ladder
xstart vdd 0 pg vr nbias ena startup
xpd vdd 0 en pg vg vcas nbias o1 ena powerdown
* nodesets as in common/nodeset.inc: logic at the run's vdd, the enable buffer enabled, none on o1
.nodeset v(vg)=0.45 v(vr)=0.45 v(pg)=0.55 v(vcas)=0.6 v(nbias)=0.38 v(xstart.su)=0 v(xstart.sub)={vdd}
.nodeset v(xpd.en_n)=0 v(ena)={vdd} v(xpd.ena_n)=0
.nodeset v(xpd.ramp_pulse)={vdd} v(xpd.pulse_armed)=0 v(xpd.pulse_n)={vdd} v(xpd.pulse)=0
.nodeset v(xpd.headroom)={vdd} v(xpd.brownout)=0 v(xpd.hold_n)={vdd}
.nodeset v(vrb)=0.1 v(xtrim.q4)=0.07 v(xtrim.q3)=0.05 v(xtrim.q2)=0.03 v(xtrim.q1)=0.01

.param vdd=1.2 vout=0.8
vsup vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
ven endrv 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vvout voutref 0 dc {vout}
rvout voutref 0 1meg

.control
set num_threads=1
option method=gear reltol=1e-4 chgtol=1e-16 trtol=1
.include common/trim.inc

* outputs held at vout through 10 Ohm once the code is frozen
let voutnow = @vvout[dc]
alter vfix dc=$&voutnow
alter rfx0=10
alter rfx1=10
alter rfx2=10
alter rfx3=10
.include common/margin_names.inc
save all

* worst margins at the chosen code, code 0 and code 31, each at 0 and 110 C, and the largest loop error of each
setplot const
let worst = 1e6 + vector(39)*0
let loop_error = vector(3)*0
let margin_row = 0
.include common/margins_case.inc
let vout0 = v(out0)
let vout1 = v(out1)
let vout2 = v(out2)
let vout3 = v(out3)
echo "vout0 = $&vout0"
echo "vout1 = $&vout1"
echo "vout2 = $&vout2"
echo "vout3 = $&vout3"
let replica_shift_mv = 1000*(v(vrep) - v(vg))
echo "replica_shift_mv = $&replica_shift_mv"
let switch_vds_mv = 0
foreach leg 0a 1a 2a 3a r 3b 2b 1b 0b
  let switch_vds_mv = max(switch_vds_mv, 1000*@n.xmirror.xms{$leg}.nsg13_hv_nmos[vds])
end
echo "switch_vds_mv = $&switch_vds_mv"
foreach code_row 1 2
  setplot const
  let margin_row = $code_row
  let code = 31*(margin_row - 1)
  .include common/code_levels.inc
  .include common/margins_case.inc
end

* chosen code: every device of the replica, output and op-amp output stacks
let slot = 0
foreach name $margin_names
  let value = worst[slot]
  echo "margin_$name = $&value"
  let value = worst[13 + slot]
  echo "code0_margin_$name = $&value"
  let value = worst[26 + slot]
  echo "code31_margin_$name = $&value"
  let slot = slot + 1
end
let stackmin = vecmin(worst[0,12])
echo "stack_min_mv = $&stackmin"
let stackmin = vecmin(worst[13,25])
echo "code0_stack_min_mv = $&stackmin"
let stackmin = vecmin(worst[26,38])
echo "code31_stack_min_mv = $&stackmin"
let value = loop_error[0]
echo "chosen_loop_error_mv = $&value"
let value = max(loop_error[1], loop_error[2])
echo "loop_error_mv = $&value"
.endc

.end
