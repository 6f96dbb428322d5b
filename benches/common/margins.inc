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
let mirror_mv = 1000*(@n.xmirror.xm0a.nsg13_lv_nmos[vds] - @n.xmirror.xm0a.nsg13_lv_nmos[vdss])
let replica_mv = 1000*(@n.xmirror.xmr.nsg13_lv_nmos[vds] - @n.xmirror.xmr.nsg13_lv_nmos[vdss])
let cascode_mv = 1000*(@n.xmirror.xmc0a.nsg13_lv_nmos[vds] - @n.xmirror.xmc0a.nsg13_lv_nmos[vdss])
let replica_cascode_mv = 1000*(@n.xmirror.xmcr.nsg13_lv_nmos[vds] - @n.xmirror.xmcr.nsg13_lv_nmos[vdss])
let source_mv = 1000*(@n.xloop.xmps.nsg13_lv_pmos[vds] - @n.xloop.xmps.nsg13_lv_pmos[vdss])
let bias_source_mv = 1000*(@n.xloop.xmpc.nsg13_lv_pmos[vds] - @n.xloop.xmpc.nsg13_lv_pmos[vdss])
echo "margin_mirror_mv = $&mirror_mv"
echo "margin_replica_mv = $&replica_mv"
echo "margin_cascode_mv = $&cascode_mv"
echo "margin_replica_cascode_mv = $&replica_cascode_mv"
echo "margin_source_mv = $&source_mv"
echo "margin_bias_source_mv = $&bias_source_mv"
let cascode_worst = min(cascode_mv, 1000*(@n.xmirror.xmc3b.nsg13_lv_nmos[vds] - @n.xmirror.xmc3b.nsg13_lv_nmos[vdss]))
let stack = vector(3)
let stack[0] = mirror_mv
let stack[1] = replica_mv
let stack[2] = cascode_worst
let stackmin = vecmin(stack)
echo "stack_min_mv = $&stackmin"
