v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {out rises with inp: o1 rises with inp, so M6 and the NMOS mirror carry less and the diode MPD lets out rise} 0 -300 0 0 0.25 0.25 {}
T {out is the gate of the diode MPD, so the sources' V_SG is set by a current and out follows vdd by itself} 0 -275 0 0 0.25 0.25 {}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -100 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -60 0 0 {name=p4 lab=inn}
C {opin.sym} -200 -40 0 0 {name=p5 lab=out}
C {ipin.sym} -200 -20 0 0 {name=p6 lab=nbias}
C {iopin.sym} -200 0 0 0 {name=p7 lab=o1}
C {ipin.sym} -200 20 0 0 {name=p8 lab=en}
C {ipin.sym} -200 40 0 0 {name=p9 lab=vcas}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M1 l=2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l1 lab=d1}
C {lab_pin.sym} -20 150 0 0 {name=l2 lab=inn}
C {lab_pin.sym} 20 180 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 150 0 1 {name=l4 lab=vss}
T {weak inversion at 0.25 uA, 40 um2 for offset} -60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 150 0 0 {name=M2 l=2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 120 0 1 {name=l5 lab=o1}
C {lab_pin.sym} 130 150 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 170 180 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 170 150 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=d1}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vdd}
T {W/L 2, so that a tail several times its normal current still leaves the pair saturated (at W/L 0.5 or 1 the loop latched at 60 to 100 uA); 1 um long to keep the mirror pole above the loop} -60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 30 0 1 {name=l13 lab=o1}
C {lab_pin.sym} 130 0 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 170 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 170 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 300 0 0 {name=M5 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 270 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 60 300 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 100 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 100 300 0 1 {name=l20 lab=vss}
T {0.5 uA, a quarter of the 2 uA nbias diode} 20 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 200 0 0 {name=MIEP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 230 0 1 {name=l57 lab=enb}
C {lab_pin.sym} 830 200 0 0 {name=l58 lab=en}
C {lab_pin.sym} 870 170 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 870 200 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 300 0 0 {name=MIEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 270 0 1 {name=l61 lab=enb}
C {lab_pin.sym} 830 300 0 0 {name=l62 lab=en}
C {lab_pin.sym} 870 330 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 870 300 0 1 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 300 -150 0 0 {name=RZ w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -180 0 1 {name=l65 lab=o1}
C {lab_pin.sym} 300 -120 0 1 {name=l66 lab=nz}
T {30 um: with the 4.5 pF capacitor, the zero keeps the margin near 60 deg on the schematic} 240 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 -150 0 0 {name=CC model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 -180 0 1 {name=l67 lab=nz}
C {lab_pin.sym} 450 -120 0 1 {name=l68 lab=vdd}
T {4.5 pF to vdd: the dominant pole, and o1 keeps the V_SG of M6 through a supply step; the power-down cell pre-charges o1 on the enable edge} 390 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MS6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l200 lab=s6}
C {lab_pin.sym} 380 -100 0 0 {name=l201 lab=enb}
C {lab_pin.sym} 420 -130 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 420 -100 0 1 {name=l203 lab=vdd}
T {switch, opens the second stage in power-down} 360 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M6 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l204 lab=nd}
C {lab_pin.sym} 380 0 0 0 {name=l205 lab=o1}
C {lab_pin.sym} 420 -30 0 1 {name=l206 lab=s6}
C {lab_pin.sym} 420 0 0 1 {name=l207 lab=vdd}
T {two 10 um fingers, as drawn: the pre-charge replica in the power-down cell copies the finger width} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MND l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l208 lab=nd}
C {lab_pin.sym} 380 150 0 0 {name=l209 lab=nd}
C {lab_pin.sym} 420 180 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 420 150 0 1 {name=l211 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MNT l=2u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l212 lab=nt}
C {lab_pin.sym} 580 150 0 0 {name=l213 lab=nd}
C {lab_pin.sym} 620 180 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 620 150 0 1 {name=l215 lab=vss}
T {four times MND: 10 uA into MPD, 12 um wide to keep its V_DSsat below nt at ff and 110 C} 560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPD l=4u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l220 lab=out}
C {lab_pin.sym} 580 -100 0 0 {name=l221 lab=out}
C {lab_pin.sym} 620 -130 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 620 -100 0 1 {name=l223 lab=vdd}
T {diode matched to the sources MPR and MPS} 640 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 50 0 0 {name=MNTC l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 20 0 1 {name=l216 lab=out}
C {lab_pin.sym} 580 50 0 0 {name=l217 lab=vcas}
C {lab_pin.sym} 620 80 0 1 {name=l218 lab=nt}
C {lab_pin.sym} 620 50 0 1 {name=l219 lab=vss}
T {cascode on vcas: MNT no longer sees out move with vdd, which holds the sources through a supply step; 4 um leaves it about 27 mV at ss and 0 C} 640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MFEED l=4u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=l224 lab=vdd}
C {lab_pin.sym} 880 -100 0 0 {name=l225 lab=nt}
C {lab_pin.sym} 920 -130 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 920 -100 0 1 {name=l227 lab=vdd}
T {gate capacitor from vdd to nt, about 0.3 pF: on a supply edge it lifts nt, so MNTC takes less from out while the lag of o1 behind vdd drives M6 and the NMOS mirror harder} 860 -60 0 0 0.2 0.2 {}
