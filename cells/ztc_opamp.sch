v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {out rises with inp: inp is on the o1 side of the pair} 0 -300 0 0 0.25 0.25 {}
T {the second-stage sink M7 is biased from en, not from the loop, so its current does not rise as out falls} 0 -275 0 0 0.25 0.25 {}
T {boost high adds M5B to the tail (0.5 uA to 1.5 uA)} 0 -250 0 0 0.25 0.25 {}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -100 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -60 0 0 {name=p4 lab=inn}
C {opin.sym} -200 -40 0 0 {name=p5 lab=out}
C {ipin.sym} -200 -20 0 0 {name=p6 lab=nbias}
C {ipin.sym} -200 0 0 0 {name=p7 lab=boost}
C {ipin.sym} -200 20 0 0 {name=p8 lab=en}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=d1}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vdd}
T {strong inversion, low gm keeps the load's offset small} -60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=M4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 250 300 0 0 {name=M5B l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 270 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 230 300 0 0 {name=l22 lab=nbb}
C {lab_pin.sym} 270 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 270 300 0 1 {name=l24 lab=vss}
T {1 uA added while boost is high, three times the tail keeps 12 dB of gain margin boosted} 190 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MSB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l25 lab=nbias}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=boost}
C {lab_pin.sym} 420 330 0 1 {name=l27 lab=nbb}
C {lab_pin.sym} 420 300 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 300 0 0 {name=MSB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 270 0 1 {name=l29 lab=nbb}
C {lab_pin.sym} 530 300 0 0 {name=l30 lab=boostb}
C {lab_pin.sym} 570 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 570 300 0 1 {name=l32 lab=vss}
T {minimum switches, they carry no dc current} 400 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MIBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 230 0 1 {name=l33 lab=boostb}
C {lab_pin.sym} 680 200 0 0 {name=l34 lab=boost}
C {lab_pin.sym} 720 170 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 720 200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MIBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l37 lab=boostb}
C {lab_pin.sym} 680 300 0 0 {name=l38 lab=boost}
C {lab_pin.sym} 720 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 720 300 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M6 l=2u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l41 lab=out}
C {lab_pin.sym} 380 0 0 0 {name=l42 lab=o1}
C {lab_pin.sym} 420 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l44 lab=vdd}
T {24 times M4: about 6 uA at the balanced o1} 360 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=M7 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l45 lab=out}
C {lab_pin.sym} 380 150 0 0 {name=l46 lab=nload}
C {lab_pin.sym} 420 180 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 420 150 0 1 {name=l48 lab=vss}
T {4 times MNL} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPL l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l49 lab=nload}
C {lab_pin.sym} 580 0 0 0 {name=l50 lab=enb}
C {lab_pin.sym} 620 -30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l52 lab=vdd}
T {long L sets about 1.5 uA from the supply, off in power-down} 560 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MNL l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l53 lab=nload}
C {lab_pin.sym} 580 150 0 0 {name=l54 lab=nload}
C {lab_pin.sym} 620 180 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 620 150 0 1 {name=l56 lab=vss}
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
C {sg13g2_pr/rppd.sym} 300 -150 0 0 {name=RZ w=1e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -180 0 1 {name=l65 lab=o1}
C {lab_pin.sym} 300 -120 0 1 {name=l66 lab=nz}
T {above 1/gm of M6, puts the zero in the left half-plane near the pg pole} 330 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 -150 0 0 {name=CC model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 -180 0 1 {name=l67 lab=nz}
C {lab_pin.sym} 450 -120 0 1 {name=l68 lab=out}
T {3 pF for a loop near 1 MHz with a plant gain near 3} 480 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MOPU l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=l90 lab=o1}
C {lab_pin.sym} 1080 0 0 0 {name=l91 lab=en}
C {lab_pin.sym} 1120 -30 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=l93 lab=vdd}
T {holds o1 and so M6 off in power-down: a floating o1 leaked down over 1 ms and
slowed the next wake-up to 3 us; long L, weak, leaks little while on} 1000 -60 0 0 0.2 0.2 {}
