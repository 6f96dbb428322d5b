* saturation margins of one operating point, into the vector margin in the order of margin_names.inc
* the PMOS devices are read as magnitudes since the sign of [vds] depends on the model
let margin = vector(14)

* mirror units and output cascodes, worst of the eight each
let margin[0] = 1e6
let margin[2] = 1e6
foreach leg 0a 1a 2a 3a 3b 2b 1b 0b
  let margin[0] = min(margin[0], 1000*(@n.xmirror.xm{$leg}.nsg13_lv_nmos[vds] - @n.xmirror.xm{$leg}.nsg13_lv_nmos[vdss]))
  let margin[2] = min(margin[2], 1000*(@n.xmirror.xmc{$leg}.nsg13_lv_nmos[vds] - @n.xmirror.xmc{$leg}.nsg13_lv_nmos[vdss]))
end

* replica unit and its cascode
let margin[1] = 1000*(@n.xmirror.xmr.nsg13_lv_nmos[vds] - @n.xmirror.xmr.nsg13_lv_nmos[vdss])
let margin[3] = 1000*(@n.xmirror.xmcr.nsg13_lv_nmos[vds] - @n.xmirror.xmcr.nsg13_lv_nmos[vdss])

* leg switches: how far V_DS stays below V_GS - V_th
let margin[4] = 1e6
foreach leg 0a 1a 2a 3a r 3b 2b 1b 0b
  let margin[4] = min(margin[4], 1000*(@n.xmirror.xms{$leg}.nsg13_hv_nmos[vgs] - @n.xmirror.xms{$leg}.nsg13_hv_nmos[vth] - @n.xmirror.xms{$leg}.nsg13_hv_nmos[vds]))
end

* PMOS sources and the cascode bias source
let margin[5] = 1000*(abs(@n.xloop.xmpr.nsg13_lv_pmos[vds]) - abs(@n.xloop.xmpr.nsg13_lv_pmos[vdss]))
let margin[6] = 1000*(abs(@n.xloop.xmps.nsg13_lv_pmos[vds]) - abs(@n.xloop.xmps.nsg13_lv_pmos[vdss]))
let margin[7] = 1000*(abs(@n.xloop.xmpc.nsg13_lv_pmos[vds]) - abs(@n.xloop.xmpc.nsg13_lv_pmos[vdss]))

* op-amp output stack: second stage, NMOS mirror and its cascode, diode on pg
let margin[8] = 1000*(abs(@n.xamp.xm6.nsg13_lv_pmos[vds]) - abs(@n.xamp.xm6.nsg13_lv_pmos[vdss]))
let margin[9] = 1000*(@n.xamp.xmnd.nsg13_lv_nmos[vds] - @n.xamp.xmnd.nsg13_lv_nmos[vdss])
let margin[10] = 1000*(@n.xamp.xmnt.nsg13_lv_nmos[vds] - @n.xamp.xmnt.nsg13_lv_nmos[vdss])
let margin[11] = 1000*(@n.xamp.xmntc.nsg13_lv_nmos[vds] - @n.xamp.xmntc.nsg13_lv_nmos[vdss])
let margin[12] = 1000*(abs(@n.xamp.xmpd.nsg13_lv_pmos[vds]) - abs(@n.xamp.xmpd.nsg13_lv_pmos[vdss]))

* loop error, the op-amp's input difference
let margin[13] = 1000*(v(vr) - v(vg))
