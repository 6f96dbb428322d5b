* operating point with enable high: output voltages and saturation margins
save all
op
let vout0 = v(out0)
let vout1 = v(out1)
let vout2 = v(out2)
let vout3 = v(out3)
echo "vout0 = $&vout0"
echo "vout1 = $&vout1"
echo "vout2 = $&vout2"
echo "vout3 = $&vout3"

* mirror units and output cascodes, worst of the eight each
let mirror_mv = 1e6
let cascode_mv = 1e6
foreach leg 0a 1a 2a 3a 3b 2b 1b 0b
  let unit = 1000*(@n.xmirror.xm{$leg}.nsg13_lv_nmos[vds] - @n.xmirror.xm{$leg}.nsg13_lv_nmos[vdss])
  let mirror_mv = min(mirror_mv, unit)
  let cascode = 1000*(@n.xmirror.xmc{$leg}.nsg13_lv_nmos[vds] - @n.xmirror.xmc{$leg}.nsg13_lv_nmos[vdss])
  let cascode_mv = min(cascode_mv, cascode)
end

* replica unit and its cascode
let replica_mv = 1000*(@n.xmirror.xmr.nsg13_lv_nmos[vds] - @n.xmirror.xmr.nsg13_lv_nmos[vdss])
let replica_cascode_mv = 1000*(@n.xmirror.xmcr.nsg13_lv_nmos[vds] - @n.xmirror.xmcr.nsg13_lv_nmos[vdss])

* leg switches: how far V_DS stays below V_GS - V_th, and the largest drop
let switch_mv = 1e6
let switch_vds_mv = 0
foreach leg 0a 1a 2a 3a r 3b 2b 1b 0b
  let vds = @n.xmirror.xms{$leg}.nsg13_hv_nmos[vds]
  let on = 1000*(@n.xmirror.xms{$leg}.nsg13_hv_nmos[vgs] - @n.xmirror.xms{$leg}.nsg13_hv_nmos[vth] - vds)
  let switch_mv = min(switch_mv, on)
  let switch_vds_mv = max(switch_vds_mv, 1000*vds)
end

* PMOS sources, as magnitudes since the sign of [vds] depends on the model
let replica_source_mv = 1000*(abs(@n.xloop.xmpr.nsg13_lv_pmos[vds]) - abs(@n.xloop.xmpr.nsg13_lv_pmos[vdss]))
let source_mv = 1000*(abs(@n.xloop.xmps.nsg13_lv_pmos[vds]) - abs(@n.xloop.xmps.nsg13_lv_pmos[vdss]))
let bias_source_mv = 1000*(abs(@n.xloop.xmpc.nsg13_lv_pmos[vds]) - abs(@n.xloop.xmpc.nsg13_lv_pmos[vdss]))

let replica_shift_mv = 1000*(v(vrep) - v(vg))
echo "replica_shift_mv = $&replica_shift_mv"
echo "margin_mirror_mv = $&mirror_mv"
echo "margin_replica_mv = $&replica_mv"
echo "margin_cascode_mv = $&cascode_mv"
echo "margin_replica_cascode_mv = $&replica_cascode_mv"
echo "margin_switch_mv = $&switch_mv"
echo "switch_vds_mv = $&switch_vds_mv"
echo "margin_replica_source_mv = $&replica_source_mv"
echo "margin_source_mv = $&source_mv"
echo "margin_bias_source_mv = $&bias_source_mv"

* every device of the replica and output stacks
let stack = vector(6)
let stack[0] = mirror_mv
let stack[1] = replica_mv
let stack[2] = cascode_mv
let stack[3] = replica_cascode_mv
let stack[4] = switch_mv
let stack[5] = replica_source_mv
let stackmin = vecmin(stack)
echo "stack_min_mv = $&stackmin"
