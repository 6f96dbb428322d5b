* cobble_core: ZTC loop, op-amp and output mirror, drawn as one layout cell

* amp_out and pg are joined by the level above, so a bench can cut the loop between them
.subckt cobble_core vdd vss vg vr vrb pg amp_out vcas nbias o1 ena iout0 iout1 iout2 iout3

* sources, fixed resistor, cascode and op-amp bias
xloop vdd vss pg vrep vr vrb vcas nbias ztc_loop

* error amplifier: amp_out rises when vr > vg, so the sources carry less
xamp vdd vss vg vr amp_out nbias o1 ena vcas ztc_opamp

* replica and four cascoded outputs in one common-centroid row, legs cut by the buffered enable
xmirror vss vg vrep vcas ena iout0 iout1 iout2 iout3 ztc_mirror

.ends
