cobble-bias wake-up: 10 ns enable edges after 1 us, 20 ns, 50 ns, 100 ns, 300 ns and 1 ms of power-down, after a 150 ns enable pulse, after a settled power-down and first after power-on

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

* final values from the operating point with enable high
op
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
echo "i(vam0) i(vam1) i(vam2) i(vam3)" > final.txt
echo "$&i0 $&i1 $&i2 $&i3" >> final.txt

* enable low for 1 us, 20 ns, 100 ns, 300 ns, 1 ms and 50 ns, with 10 ns edges
* then 1 us low, a 150 ns enable pulse, 200 ns low and the enable edge that is measured
alter @ven[pwl] = [ 0 $vcorner 5u $vcorner 5.01u 0 6.01u 0 6.02u $vcorner 11u $vcorner 11.01u 0 11.03u 0 11.04u $vcorner 16u $vcorner 16.01u 0 16.11u 0 16.12u $vcorner 21u $vcorner 21.01u 0 21.31u 0 21.32u $vcorner 26u $vcorner 26.01u 0 1026.01u 0 1026.02u $vcorner 1031u $vcorner 1031.01u 0 1031.06u 0 1031.07u $vcorner 1036u $vcorner 1036.01u 0 1037.01u 0 1037.02u $vcorner 1037.16u $vcorner 1037.17u 0 1037.36u 0 1037.37u $vcorner ]
save v(en) i(vam0) i(vam1) i(vam2) i(vam3) i(vsup) v(xdut.o1) v(xdut.pg) v(xdut.vg) v(xdut.vr) v(xdut.nbias) v(xdut.xpd.pulse_n) @n.xdut.xstart.xminj.nsg13_lv_nmos[ids]
tran 5n 1042u 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) i(vam0) i(vam1) i(vam2) i(vam3) v(xdut.vg) v(xdut.o1)

* supply current drawn at the power-down edge from the operating state, peak and charge in the next 100 ns
let supply_in = -i(vsup)
meas tran pd_edge_peak max supply_in from=5.005u to=5.105u
meas tran pd_edge_charge integ supply_in from=5.005u to=5.105u
let pd_edge_peak_ua = pd_edge_peak*1e6
let pd_edge_charge_pc = pd_edge_charge*1e12
echo "pd_edge_peak_ua = $&pd_edge_peak_ua"
echo "pd_edge_charge_pc = $&pd_edge_charge_pc"

* loop nodes and injector current where the pre-charge pulse ends, after 1 us and 1 ms of power-down
let half = $vcorner/2
meas tran pre_end_1u when v(xdut.xpd.pulse_n)=$&half rise=1 from=6u
meas tran pre_end_1m when v(xdut.xpd.pulse_n)=$&half rise=1 from=1026u
meas tran pre_pg_1u find v(xdut.pg) at=pre_end_1u
meas tran pre_vg_1u find v(xdut.vg) at=pre_end_1u
meas tran pre_vr_1u find v(xdut.vr) at=pre_end_1u
meas tran pre_nbias_1u find v(xdut.nbias) at=pre_end_1u
meas tran pre_o1_1u find v(xdut.o1) at=pre_end_1u
meas tran pre_injector_1u find @n.xdut.xstart.xminj.nsg13_lv_nmos[ids] at=pre_end_1u
meas tran pre_pg_1m find v(xdut.pg) at=pre_end_1m
meas tran pre_vg_1m find v(xdut.vg) at=pre_end_1m
meas tran pre_vr_1m find v(xdut.vr) at=pre_end_1m
meas tran pre_nbias_1m find v(xdut.nbias) at=pre_end_1m
meas tran pre_o1_1m find v(xdut.o1) at=pre_end_1m
meas tran pre_injector_1m find @n.xdut.xstart.xminj.nsg13_lv_nmos[ids] at=pre_end_1m

* from the operating point with enable low, where every node has settled: enable at 1 us
alter @ven[pwl] = [ 0 0 1u 0 1.01u $vcorner ]
tran 5n 6u 0 0.5u
wrdata wake_settled.txt v(en) i(vam0) i(vam1) i(vam2) i(vam3)

* first enable after power-on: supply ramp over 10 us with enable low, enable at 12 us
alter @vsup[pwl] = [ 0 0 10u $vcorner ]
alter @ven[pwl] = [ 0 0 12u 0 12.01u $vcorner ]
tran 5n 17u 0 0.5u
wrdata wake_first.txt v(en) i(vam0) i(vam1) i(vam2) i(vam3)

* enable while the supply still ramps: 2 us ramp, enable edge halfway up
let half_supply = $vcorner/2
alter @vsup[pwl] = [ 0 0 2u $vcorner ]
alter @ven[pwl] = [ 0 0 1u 0 1.01u $&half_supply 2u $vcorner ]
save v(vdd) i(vam0) i(vam1) i(vam2) i(vam3)
tran 5n 7u 0 0.5u
wrdata wake_midramp.txt v(vdd) i(vam0) i(vam1) i(vam2) i(vam3)

.endc

.end
