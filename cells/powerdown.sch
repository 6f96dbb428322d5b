v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the switches are thick-oxide devices because thin-oxide ones leak 1 to 10 nA per um at ff, 110 C} -400 -380 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=pg}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vg}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vcas}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=nbias}
C {iopin.sym} -380 -90 0 0 {name=p8 lab=o1}
C {opin.sym} -380 -60 0 0 {name=p9 lab=ena}

T {enable buffer} -60 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=en_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {0.2u leaks least of the short
widths, off in power-down} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=en_n}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {drives en_n, which carries the
switch and reset gates} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=ena}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=en_n}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {turns the pg switch on
within a few ns} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=ena}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=en_n}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {l 0.3u: a tenth of the short
pmos leakage in power-down} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l17 lab=en_n}
C {lab_pin.sym} 1600 30 0 1 {name=l18 lab=vss}
T {wire load} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MRP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l1001 lab=ena_n}
C {lab_pin.sym} 2380 0 0 0 {name=l1002 lab=ena}
C {lab_pin.sym} 2420 -30 0 1 {name=l1003 lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=l1004 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MRN l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l1005 lab=ena_n}
C {lab_pin.sym} 2780 0 0 0 {name=l1006 lab=ena}
C {lab_pin.sym} 2820 30 0 1 {name=l1007 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l1008 lab=vss}
T {ena turned back for the ramp reset M10: with en_n there, the ramp emptied while ena was still high, and the pulse gate fired for 7 ns on a falling edge, drawing up to 160 uA and lifting the outputs to 29 uA} 2340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C2 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l19 lab=ena}
C {lab_pin.sym} 2000 30 0 1 {name=l20 lab=vss}
T {wire load} 1960 50 0 0 0.2 0.2 {}

T {power-down switches} -60 180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M5 l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l21 lab=pg}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=ena}
C {lab_pin.sym} 20 270 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=vdd}
T {10u: pg to 10 mV of vdd in 35 ns at ss,
leaks under 0.5 nA at ff 110 C} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=M6 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l25 lab=vg}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=en_n}
C {lab_pin.sym} 420 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l28 lab=vss}
T {4u: 2 pF of vg to 10 mV
in under 30 ns at ss} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l29 lab=vcas}
C {lab_pin.sym} 780 300 0 0 {name=l30 lab=en_n}
C {lab_pin.sym} 820 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l32 lab=vss}
T {1u: 0.5 pF to 10 mV
in under 35 ns at ss} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l33 lab=nbias}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=en_n}
C {lab_pin.sym} 1220 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l36 lab=vss}
T {as M7} 1140 350 0 0 0.2 0.2 {}

T {pre-charge pulse timer} -60 480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M9 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l37 lab=ramp_pulse}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=en_n}
C {lab_pin.sym} 20 570 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=vdd}
T {charger, about 0.5 uA at tt;
its l sets the pulse with C3} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l41 lab=ramp_pulse}
C {lab_pin.sym} 380 600 0 0 {name=l42 lab=ena_n}
C {lab_pin.sym} 420 630 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l44 lab=vss}
T {reset, empties the ramp in a few ns
so a 20 ns power-down rearms the pulse;
on ena_n, so the ramp empties only once ena is low
and the pulse gate cannot fire on a falling edge} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M11 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l45 lab=ramp_pulse}
C {lab_pin.sym} 780 600 0 0 {name=l46 lab=pulse_armed}
C {lab_pin.sym} 820 570 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l48 lab=vdd}
T {keeper, snaps the ramp to vdd once
tripped, far weaker than M10} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C3 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l49 lab=ramp_pulse}
C {lab_pin.sym} 1200 630 0 1 {name=l50 lab=vss}
T {170 fF: pulse 270 ns at tt,
scale the area to retime} 1140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=l51 lab=ramp_pulse}
C {lab_pin.sym} 1600 630 0 1 {name=l52 lab=vss}
T {wire load} 1560 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l53 lab=pulse_armed}
C {lab_pin.sym} 1980 600 0 0 {name=l54 lab=ramp_pulse}
C {lab_pin.sym} 2020 570 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2020 600 0 1 {name=l56 lab=vdd}
T {strong against M13-M14, so the trip
sits near vdd - |vtp| and tracks M9} 1940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l57 lab=pulse_armed}
C {lab_pin.sym} 2380 600 0 0 {name=l58 lab=ramp_pulse}
C {lab_pin.sym} 2420 630 0 1 {name=l59 lab=pulse_tail}
C {lab_pin.sym} 2420 600 0 1 {name=l60 lab=vss}
T {short device blocks the
leakage of M14} 2340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=M14 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l61 lab=pulse_tail}
C {lab_pin.sym} 2780 600 0 0 {name=l62 lab=ramp_pulse}
C {lab_pin.sym} 2820 630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2820 600 0 1 {name=l64 lab=vss}
T {l 4u keeps the
pull-down weak} 2740 650 0 0 0.2 0.2 {}

T {pulse gate} -60 780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l65 lab=pulse_n}
C {lab_pin.sym} -20 900 0 0 {name=l66 lab=ena}
C {lab_pin.sym} 20 930 0 1 {name=l67 lab=pulse_stack}
C {lab_pin.sym} 20 900 0 1 {name=l68 lab=vss}
T {pulls pulse_n and the
injector gates down in 2 ns at ss} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l69 lab=pulse_stack}
C {lab_pin.sym} 380 900 0 0 {name=l70 lab=pulse_armed}
C {lab_pin.sym} 420 930 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l72 lab=vss}
T {as M15} 340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M17 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l73 lab=pulse_n}
C {lab_pin.sym} 780 900 0 0 {name=l74 lab=ena}
C {lab_pin.sym} 820 870 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 820 900 0 1 {name=l76 lab=vdd}
T {l 0.3u for leakage, still
ends the pulse within 10 ns} 740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M18 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l77 lab=pulse_n}
C {lab_pin.sym} 1180 900 0 0 {name=l78 lab=pulse_armed}
C {lab_pin.sym} 1220 870 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1220 900 0 1 {name=l80 lab=vdd}
T {as M17} 1140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 900 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 870 0 1 {name=l81 lab=pulse_n}
C {lab_pin.sym} 1600 930 0 1 {name=l82 lab=vss}
T {wire load} 1560 950 0 0 0.2 0.2 {}

T {pre-charge of vcas} -60 1080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M20 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l87 lab=vcas}
C {lab_pin.sym} 380 1200 0 0 {name=l88 lab=pulse_n}
C {lab_pin.sym} 420 1170 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 420 1200 0 1 {name=l90 lab=vdd}
T {about 1 uA into the vcas diode: enough to open MNTC, while a stronger one held vcas 0.3 V high and lifted the outputs by a fifth} 340 1250 0 0 0.2 0.2 {}


C {sg13g2_pr/cap_cpara.sym} 2600 1800 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2600 1770 0 1 {name=l201 lab=pulse_armed}
C {lab_pin.sym} 2600 1830 0 1 {name=l202 lab=vss}
T {trip detector, short local wire} 2540 1850 0 0 0.2 0.2 {}
T {o1 hold and pre-charge} -60 1380 0 0 0.4 0.4 {}
T {the replica MOR is M6 eight times over at its finger width, fed from RPRE during the pulse: o1 starts 10 to 30 mV from its working value and the loop takes it from there} -60 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1550 0 0 {name=MOPU l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1580 0 1 {name=l901 lab=o1}
C {lab_pin.sym} -20 1550 0 0 {name=l902 lab=ena}
C {lab_pin.sym} 20 1520 0 1 {name=l903 lab=vdd}
C {lab_pin.sym} 20 1550 0 1 {name=l904 lab=vdd}
T {holds o1 at vdd in power-down, weak so that a 20 ns power-down leaves o1 where it was} -60 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1550 0 0 {name=MPIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1580 0 1 {name=l905 lab=pulse}
C {lab_pin.sym} 380 1550 0 0 {name=l906 lab=pulse_n}
C {lab_pin.sym} 420 1520 0 1 {name=l907 lab=vdd}
C {lab_pin.sym} 420 1550 0 1 {name=l908 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1700 0 0 {name=MPIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1670 0 1 {name=l909 lab=pulse}
C {lab_pin.sym} 380 1700 0 0 {name=l910 lab=pulse_n}
C {lab_pin.sym} 420 1730 0 1 {name=l911 lab=vss}
C {lab_pin.sym} 420 1700 0 1 {name=l912 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1550 0 0 {name=MSS l=0.4u w=24u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1580 0 1 {name=l913 lab=sr}
C {lab_pin.sym} 780 1550 0 0 {name=l914 lab=pulse_n}
C {lab_pin.sym} 820 1520 0 1 {name=l915 lab=vdd}
C {lab_pin.sym} 820 1550 0 1 {name=l916 lab=vdd}
T {thick oxide: a thin-oxide switch leaked 19 nA into the idle replica at ff and 110 C, which reached o1 through MSO and moved the loop by 1.3 mV} 740 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1550 0 0 {name=MOR l=1u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1580 0 1 {name=l917 lab=xr}
C {lab_pin.sym} 1180 1550 0 0 {name=l918 lab=xr}
C {lab_pin.sym} 1220 1520 0 1 {name=l919 lab=sr}
C {lab_pin.sym} 1220 1550 0 1 {name=l920 lab=vdd}
T {16 fingers of 10 um: 8 uA at tt, a 0.2 us pre-charge of the 4.5 pF on o1} 1140 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1550 0 0 {name=MSO l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1580 0 1 {name=l921 lab=o1}
C {lab_pin.sym} 1580 1550 0 0 {name=l922 lab=pulse_n}
C {lab_pin.sym} 1620 1520 0 1 {name=l923 lab=xr}
C {lab_pin.sym} 1620 1550 0 1 {name=l924 lab=vdd}
T {joins o1 to the replica during the pulse} 1540 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1550 0 0 {name=RPRE w=0.5e-6 l=180e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1520 0 1 {name=l925 lab=xr}
C {lab_pin.sym} 2000 1580 0 1 {name=l926 lab=yr}
T {94 kOhm: the replica current is about 0.7 times M6 times eight at tt, 0.6 to 1.1 over the corners} 1940 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1550 0 0 {name=MSR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1520 0 1 {name=l927 lab=yr}
C {lab_pin.sym} 2380 1550 0 0 {name=l928 lab=pulse}
C {lab_pin.sym} 2420 1580 0 1 {name=l929 lab=vss}
C {lab_pin.sym} 2420 1550 0 1 {name=l930 lab=vss}
T {thick oxide as well, so that the idle replica floats at o1 and MSO sees no V_DS} 2340 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 1550 0 0 {name=C12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2800 1520 0 1 {name=l931 lab=o1}
C {lab_pin.sym} 2800 1580 0 1 {name=l932 lab=vss}
T {wire load of o1 from the core} 2760 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1550 0 0 {name=C13 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3000 1520 0 1 {name=l933 lab=xr}
C {lab_pin.sym} 3000 1580 0 1 {name=l934 lab=vss}
T {wire load} 2960 1600 0 0 0.2 0.2 {}

T {headroom detector} -60 1980 0 0 0.4 0.4 {}
T {holds the pre-charge pulse while the output stage MNTC-MNT lacks headroom, which is when the op-amp winds o1 down; the pulse then runs once more after the supply returns} -60 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2150 0 0 {name=MHD l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2120 0 1 {name=l941 lab=headroom}
C {lab_pin.sym} -20 2150 0 0 {name=l942 lab=vcas}
C {lab_pin.sym} 20 2180 0 1 {name=l943 lab=pg}
C {lab_pin.sym} 20 2150 0 1 {name=l944 lab=vss}
T {conducts once vcas - pg passes 0.45 V at ss, 0 C and 0.25 V at ff, 110 C at 1.08 V, and about 0.1 V less at 0.7 V; working values are -0.14 to 0.28 V, dips 0.26 to 0.58 V} -60 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2150 0 0 {name=MHU l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2180 0 1 {name=l945 lab=headroom}
C {lab_pin.sym} 380 2150 0 0 {name=l946 lab=vss}
C {lab_pin.sym} 420 2120 0 1 {name=l947 lab=vdd}
C {lab_pin.sym} 420 2150 0 1 {name=l948 lab=vdd}
T {weak pull-up; it rises with the supply, so the trip falls in a dip} 340 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2150 0 0 {name=MBP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2180 0 1 {name=l949 lab=brownout}
C {lab_pin.sym} 780 2150 0 0 {name=l950 lab=headroom}
C {lab_pin.sym} 820 2120 0 1 {name=l951 lab=vdd}
C {lab_pin.sym} 820 2150 0 1 {name=l952 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2150 0 0 {name=MBN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2120 0 1 {name=l953 lab=brownout}
C {lab_pin.sym} 1180 2150 0 0 {name=l954 lab=headroom}
C {lab_pin.sym} 1220 2180 0 1 {name=l955 lab=vss}
C {lab_pin.sym} 1220 2150 0 1 {name=l956 lab=vss}
T {inverter of the detector, small since it only drives MBR and MHP-MHN} 740 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2150 0 0 {name=MBR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2120 0 1 {name=l957 lab=ramp_pulse}
C {lab_pin.sym} 1580 2150 0 0 {name=l958 lab=brownout}
C {lab_pin.sym} 1620 2180 0 1 {name=l959 lab=vss}
C {lab_pin.sym} 1620 2150 0 1 {name=l960 lab=vss}
T {empties the ramp like M10, so the pulse stays on} 1540 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2150 0 0 {name=MHP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2180 0 1 {name=l961 lab=hold_n}
C {lab_pin.sym} 1980 2150 0 0 {name=l962 lab=brownout}
C {lab_pin.sym} 2020 2120 0 1 {name=l963 lab=vdd}
C {lab_pin.sym} 2020 2150 0 1 {name=l964 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2150 0 0 {name=MHN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2120 0 1 {name=l965 lab=hold_n}
C {lab_pin.sym} 2380 2150 0 0 {name=l966 lab=brownout}
C {lab_pin.sym} 2420 2180 0 1 {name=l967 lab=vss}
C {lab_pin.sym} 2420 2150 0 1 {name=l968 lab=vss}
T {second inverter, drives MHO} 1940 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2150 0 0 {name=MHO l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2180 0 1 {name=l969 lab=o1}
C {lab_pin.sym} 2780 2150 0 0 {name=l970 lab=hold_n}
C {lab_pin.sym} 2820 2120 0 1 {name=l971 lab=vdd}
C {lab_pin.sym} 2820 2150 0 1 {name=l972 lab=vdd}
T {turns M6 off while tripped; thin oxide, since a thick-oxide pull-up does not conduct at 0.5 V, and 0.5 um long so it leaks under 1 nA into o1 at ff, 110 C} 2740 2200 0 0 0.2 0.2 {}

T {pre-charge of vg} -60 2480 0 0 0.4 0.4 {}
T {during the pulse a diode at the unit's density, two units wide, sits beside the replica on vg and draws its current from RVP, so vg starts from the replica's own V_GS at about the working density instead of from vss; an injector of a fixed current held the replica at 40 to 76 uA and the outputs peaked 1.6 to 2.8 times above final} -60 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2650 0 0 {name=MSP l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2680 0 1 {name=l980 lab=sp}
C {lab_pin.sym} -20 2650 0 0 {name=l981 lab=pulse_n}
C {lab_pin.sym} 20 2620 0 1 {name=l982 lab=vdd}
C {lab_pin.sym} 20 2650 0 1 {name=l983 lab=vdd}
T {thick oxide, idle from vdd into vg} -60 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 2650 0 0 {name=RVP w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2620 0 1 {name=l984 lab=sp}
C {lab_pin.sym} 400 2680 0 1 {name=l985 lab=vg}
T {52 kOhm: about 6 to 9.6 uA a unit during the pulse, 0.6 to 0.96 of the working density from slow_cold to fast_hot; a shorter one lifted vg 30 mV at fast_hot and the outputs overshot by a third} 340 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2650 0 0 {name=MVR l=5u w=9.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2620 0 1 {name=l986 lab=vg}
C {lab_pin.sym} 780 2650 0 0 {name=l987 lab=vg}
C {lab_pin.sym} 820 2680 0 1 {name=l988 lab=sv}
C {lab_pin.sym} 820 2650 0 1 {name=l989 lab=vss}
T {two fingers of the unit, 4.7 by 5 um, so its V_GS follows the replica over process and temperature} 740 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2650 0 0 {name=MSV l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2620 0 1 {name=l990 lab=sv}
C {lab_pin.sym} 1180 2650 0 0 {name=l991 lab=pulse}
C {lab_pin.sym} 1220 2680 0 1 {name=l992 lab=vss}
C {lab_pin.sym} 1220 2650 0 1 {name=l993 lab=vss}
T {in the source, so vg sees only a drain; thick oxide, since a thin one would draw nA from vg at ff, 110 C; at 20 um it drops 3 to 4 mV, and the enable overshoot at ff_bcs_cold_high was 17.5% against 19.3% at 10 um} 1140 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2650 0 0 {name=C14 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 2620 0 1 {name=l994 lab=sp}
C {lab_pin.sym} 1600 2680 0 1 {name=l995 lab=vss}
T {wire load} 1560 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 2650 0 0 {name=C15 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 2620 0 1 {name=l996 lab=sv}
C {lab_pin.sym} 2000 2680 0 1 {name=l997 lab=vss}
T {wire load} 1960 2700 0 0 0.2 0.2 {}
