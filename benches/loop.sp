cobble-bias loop gain: double injection at the op-amp output

* the core with the loop cut between the op-amp output (lo) and the source gates (li)
.include ../spice/cobble_bias.spice
.include common/dut.inc
xcore vdd 0 vg vr vrb li lo vcas nbias o1 ena pin0 pin1 pin2 pin3 cobble_core
xtrim vrb 0 trim0 trim1 trim2 trim3 trim4 vdd ena trim_ladder
xstart vdd 0 li vr nbias ena startup
xpd vdd 0 en li vg vcas nbias o1 ena powerdown
vinj lo li dc 0 ac 0
* nodesets as in common/nodeset.inc: logic at the run's vdd, the enable buffer enabled, none on o1
.nodeset v(xpd.en_n)=0 v(ena)={vdd} v(xpd.ena_n)=0
.nodeset v(xpd.ramp_pulse)={vdd} v(xpd.pulse_armed)=0 v(xpd.pulse_n)={vdd} v(xpd.pulse)=0
.nodeset v(xpd.headroom)={vdd} v(xpd.brownout)=0 v(xpd.hold_n)={vdd}
.nodeset v(vrb)=0.1 v(xtrim.q4)=0.07 v(xtrim.q3)=0.05 v(xtrim.q2)=0.03 v(xtrim.q1)=0.01
.nodeset v(vg)=0.45 v(vr)=0.45 v(li)=0.55 v(vcas)=0.65 v(nbias)=0.38 v(xstart.su)=0 v(xstart.sub)={vdd}
iinj 0 li dc 0 ac 0

.param vdd=1.2
vsup vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
ven endrv 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

.control
set num_threads=1
option method=gear reltol=1e-4 chgtol=1e-16 trtol=1
.include common/trim.inc
set wr_singlescale
set wr_vecnames

* at the chosen code and at both ends of the trim range
set loop_run = chosen
.include common/loop_states.inc
foreach end_code 0 31
  let code = $end_code
  .include common/code_levels.inc
  set loop_run = code$end_code
  .include common/loop_states.inc
end
.endc

.end
