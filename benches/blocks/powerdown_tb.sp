powerdown block testbench

* corner lines, swapped for ss (wcs, 0 C, 1.08 V, vg 0.49 V) and ff (bcs, 110 C, 1.32 V, vg 0.41 V)
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 vg_work=0.45 vcas_work=0.7 nbias_work=0.45

* netlist of cells/powerdown.sch, written by xschem into the run folder with top_is_subckt set
.include powerdown.spice

xdut vdd 0 en pg vg vcas nbias o1 ena powerdown
vsupply vdd 0 {vdd}

* enable through the driver impedance: first wake-up at 1 us, then power-downs
* of 1000, 20, 100 and 300 ns between the 50% points
ven en_source 0 pwl(0 0 1u 0 1.01u {vdd} 4.6u {vdd} 4.61u 0 5.6u 0 5.61u {vdd}
+ 9.6u {vdd} 9.61u 0 9.62u 0 9.63u {vdd} 13.6u {vdd} 13.61u 0 13.7u 0 13.71u {vdd}
+ 17.6u {vdd} 17.61u 0 17.9u 0 17.91u {vdd})
ren en_source en 1k

* core loads: node capacitance and the diode of each node, and the compensation capacitor on o1
vmeter_pg pg pg_load 0
vmeter_vg vg vg_load 0
vmeter_vcas vcas vcas_load 0
vmeter_nbias nbias nbias_load 0
cpg pg_load 0 2p
cvg vg_load 0 2p
cvcas vcas_load 0 0.5p
cnbias nbias_load 0 0.5p
co1 o1 vdd 4.5p
cena ena 0 1p
xload_vg vg_load vg_load 0 0 sg13_lv_nmos w=4.5u l=5u ng=1 m=1
xload_vcas vcas_load vcas_load 0 0 sg13_lv_nmos w=0.4u l=8u ng=1 m=1
xload_nbias nbias_load nbias_load 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 m=1

* the running loop stands in as sources that hold the working points from 1 us
* to 4.6 us, so injection and leakage are read there
vhold hold 0 pwl(0 0 1u 0 1.001u 1 4.6u 1 4.601u 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=10 roff=1e13
spg pg_load pg_hold hold 0 holdswitch
svg vg_load vg_hold hold 0 holdswitch
svcas vcas_load vcas_hold hold 0 holdswitch
snbias nbias_load nbias_hold hold 0 holdswitch
vpg_hold pg_hold 0 {vdd-0.6}
vvg_hold vg_hold 0 {vg_work}
vvcas_hold vcas_hold 0 {vcas_work}
vnbias_hold nbias_hold 0 {nbias_work}
vhalf half 0 {vdd/2}
vnear near 0 {vdd-0.01}

.control
set num_threads=1
option method=gear reltol=1e-4
tran 1n 22u 0 2n
let level = v(half)[0]
let top_level = v(near)[0]

* power-down supply
meas tran supply_off avg i(vsupply) from=0.6u to=0.95u
let supply_off_na = -supply_off * 1e9
echo "supply_off_na = $&supply_off_na"

* first wake-up into the held working points
meas tran en_rise when v(en)=$&level rise=1 td=0.9u
meas tran pulse_start when v(xdut.pulse_n)=$&level fall=1 td=0.9u
meas tran pulse_stop when v(xdut.pulse_n)=$&level rise=1 td=0.9u
meas tran o1_end find v(o1) at=pulse_stop
let middle = (pulse_start + pulse_stop) / 2
meas tran inject_vg find i(vmeter_vg) at=$&middle
meas tran inject_vcas find i(vmeter_vcas) at=$&middle
meas tran inject_nbias find i(vmeter_nbias) at=$&middle
let pulse_ns = (pulse_stop - pulse_start) * 1e9
let o1_vsg_mv = (v(vdd)[0] - o1_end) * 1e3
let pulse_delay_ns = (pulse_start - en_rise) * 1e9
let inject_vg_ua = inject_vg * 1e6
let inject_vcas_ua = inject_vcas * 1e6
let inject_nbias_ua = inject_nbias * 1e6
echo "pulse_ns = $&pulse_ns"
echo "o1_vsg_mv = $&o1_vsg_mv"
echo "pulse_delay_ns = $&pulse_delay_ns"
echo "inject_vg_ua = $&inject_vg_ua"
echo "inject_vcas_ua = $&inject_vcas_ua"
echo "inject_nbias_ua = $&inject_nbias_ua"

* static state with en high, the pins read the leakage into the working points
meas tran supply_on avg i(vsupply) from=4.0u to=4.5u
meas tran leak_pg avg i(vmeter_pg) from=4.0u to=4.5u
meas tran leak_vg avg i(vmeter_vg) from=4.0u to=4.5u
meas tran leak_vcas avg i(vmeter_vcas) from=4.0u to=4.5u
meas tran leak_nbias avg i(vmeter_nbias) from=4.0u to=4.5u
let supply_on_na = -supply_on * 1e9
let leak_pg_na = abs(leak_pg) * 1e9
let leak_vg_na = abs(leak_vg) * 1e9
let leak_vcas_na = abs(leak_vcas) * 1e9
let leak_nbias_na = abs(leak_nbias) * 1e9
echo "supply_on_na = $&supply_on_na"
echo "leak_pg_na = $&leak_pg_na"
echo "leak_vg_na = $&leak_vg_na"
echo "leak_vcas_na = $&leak_vcas_na"
echo "leak_nbias_na = $&leak_nbias_na"

* power-down from the working points, each node to within 10 mV of its rail
meas tran en_fall when v(en)=$&level fall=1 td=4.5u
meas tran pg_near when v(pg)=$&top_level rise=1 td=4.5u
meas tran vg_near when v(vg)=0.01 fall=1 td=4.5u
meas tran vcas_near when v(vcas)=0.01 fall=1 td=4.5u
meas tran nbias_near when v(nbias)=0.01 fall=1 td=4.5u
meas tran ramp_pulse_reset when v(xdut.ramp_pulse)=0.01 fall=1 td=4.5u
let pg_settle_ns = (pg_near - en_fall) * 1e9
let vg_settle_ns = (vg_near - en_fall) * 1e9
let vcas_settle_ns = (vcas_near - en_fall) * 1e9
let nbias_settle_ns = (nbias_near - en_fall) * 1e9
let ramp_pulse_reset_ns = (ramp_pulse_reset - en_fall) * 1e9
echo "pg_settle_ns = $&pg_settle_ns"
echo "vg_settle_ns = $&vg_settle_ns"
echo "vcas_settle_ns = $&vcas_settle_ns"
echo "nbias_settle_ns = $&nbias_settle_ns"
echo "ramp_pulse_reset_ns = $&ramp_pulse_reset_ns"

* wake-ups after short power-downs, onto the diode loads alone
meas tran ramp_residue max v(xdut.ramp_pulse) from=9.62u to=9.625u
let ramp_residue_mv = ramp_residue * 1e3
echo "ramp_residue_pd20_mv = $&ramp_residue_mv"
let index = 0
foreach length 1000 20 100 300
  let from = 5.5e-6 + 4e-6 * index
  let until = from + 3e-6
  meas tran start when v(xdut.pulse_n)=$&level fall=1 td=$&from
  meas tran stop when v(xdut.pulse_n)=$&level rise=1 td=$&from
  meas tran peak max v(vg) from=$&from to=$&until
  meas tran o1_pre find v(o1) at=stop
  let o1_vsg = (v(vdd)[0] - o1_pre) * 1e3
  let width = (stop - start) * 1e9
  echo "pulse_ns_pd$length = $&width"
  echo "vg_peak_v_pd$length = $&peak"
  echo "o1_vsg_mv_pd$length = $&o1_vsg"
  let index = index + 1
end
.endc
.end
