v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {units A B C D R D C B A: A = iout0, B = iout1, C = iout2, D = iout3, R = replica} 0 -260 0 0 0.3 0.3 {}
T {unit W = 4.7u L = 5u: 10 uA at the flat-current point, 23.5 um2 for matching} 0 -230 0 0 0.25 0.25 {}
T {cascode W = 36u L = 0.5u, 4 fingers: weak inversion, V_DSsat 0.10 to 0.14 V} 0 -205 0 0 0.25 0.25 {}
T {thick-oxide switch W = 40u L = 0.45u at every unit's source, gate on en at full supply: closed it drops under 2 mV at 10 uA; open it keeps the leg under 2 nA at ff, 110 C} 0 -180 0 0 0.25 0.25 {}
T {RUPPER over RLOWER from vrep to nr: vg sits 0.4 of the way up, so the replica cascode sees 2.5 times vg - nr and stays saturated where vg is low (ff, 110 C); the divider current returns into MR, so MR still carries the whole source current} 0 -155 0 0 0.25 0.25 {}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=vss}
C {iopin.sym} -200 -100 0 0 {name=p2 lab=vg}
C {iopin.sym} -200 -80 0 0 {name=p3 lab=vrep}
C {iopin.sym} -200 -60 0 0 {name=p4 lab=vcas}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=en}
C {iopin.sym} -200 -20 0 0 {name=p6 lab=iout0}
C {iopin.sym} -200 0 0 0 {name=p7 lab=iout1}
C {iopin.sym} -200 20 0 0 {name=p8 lab=iout2}
C {iopin.sym} -200 40 0 0 {name=p9 lab=iout3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MC0A l=0.5u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iout0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vcas}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=n0a}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M0A l=5u w=4.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=n0a}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=vg}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=s0a}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MS0A l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=s0a}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=en}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 0 0 0 {name=MC1A l=0.5u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -30 0 1 {name=l13 lab=iout1}
C {lab_pin.sym} 130 0 0 0 {name=l14 lab=vcas}
C {lab_pin.sym} 170 30 0 1 {name=l15 lab=n1a}
C {lab_pin.sym} 170 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 100 0 0 {name=M1A l=5u w=4.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 70 0 1 {name=l17 lab=n1a}
C {lab_pin.sym} 130 100 0 0 {name=l18 lab=vg}
C {lab_pin.sym} 170 130 0 1 {name=l19 lab=s1a}
C {lab_pin.sym} 170 100 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 200 0 0 {name=MS1A l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 170 0 1 {name=l21 lab=s1a}
C {lab_pin.sym} 130 200 0 0 {name=l22 lab=en}
C {lab_pin.sym} 170 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 170 200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MC2A l=0.5u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l25 lab=iout2}
C {lab_pin.sym} 280 0 0 0 {name=l26 lab=vcas}
C {lab_pin.sym} 320 30 0 1 {name=l27 lab=n2a}
C {lab_pin.sym} 320 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M2A l=5u w=4.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l29 lab=n2a}
C {lab_pin.sym} 280 100 0 0 {name=l30 lab=vg}
C {lab_pin.sym} 320 130 0 1 {name=l31 lab=s2a}
C {lab_pin.sym} 320 100 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MS2A l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l33 lab=s2a}
C {lab_pin.sym} 280 200 0 0 {name=l34 lab=en}
C {lab_pin.sym} 320 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 0 0 0 {name=MC3A l=0.5u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 1 {name=l37 lab=iout3}
C {lab_pin.sym} 430 0 0 0 {name=l38 lab=vcas}
C {lab_pin.sym} 470 30 0 1 {name=l39 lab=n3a}
C {lab_pin.sym} 470 0 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 100 0 0 {name=M3A l=5u w=4.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 70 0 1 {name=l41 lab=n3a}
C {lab_pin.sym} 430 100 0 0 {name=l42 lab=vg}
C {lab_pin.sym} 470 130 0 1 {name=l43 lab=s3a}
C {lab_pin.sym} 470 100 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 200 0 0 {name=MS3A l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 170 0 1 {name=l45 lab=s3a}
C {lab_pin.sym} 430 200 0 0 {name=l46 lab=en}
C {lab_pin.sym} 470 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 470 200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MCR l=0.5u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l49 lab=vrep}
C {lab_pin.sym} 580 0 0 0 {name=l50 lab=vcas}
C {lab_pin.sym} 620 30 0 1 {name=l51 lab=nr}
C {lab_pin.sym} 620 0 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MR l=5u w=4.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l53 lab=nr}
C {lab_pin.sym} 580 100 0 0 {name=l54 lab=vg}
C {lab_pin.sym} 620 130 0 1 {name=l55 lab=sr}
C {lab_pin.sym} 620 100 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MSR l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l57 lab=sr}
C {lab_pin.sym} 580 200 0 0 {name=l58 lab=en}
C {lab_pin.sym} 620 230 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=MC3B l=0.5u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l61 lab=iout3}
C {lab_pin.sym} 730 0 0 0 {name=l62 lab=vcas}
C {lab_pin.sym} 770 30 0 1 {name=l63 lab=n3b}
C {lab_pin.sym} 770 0 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 100 0 0 {name=M3B l=5u w=4.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 70 0 1 {name=l65 lab=n3b}
C {lab_pin.sym} 730 100 0 0 {name=l66 lab=vg}
C {lab_pin.sym} 770 130 0 1 {name=l67 lab=s3b}
C {lab_pin.sym} 770 100 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 200 0 0 {name=MS3B l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 1 {name=l69 lab=s3b}
C {lab_pin.sym} 730 200 0 0 {name=l70 lab=en}
C {lab_pin.sym} 770 230 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 770 200 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MC2B l=0.5u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l73 lab=iout2}
C {lab_pin.sym} 880 0 0 0 {name=l74 lab=vcas}
C {lab_pin.sym} 920 30 0 1 {name=l75 lab=n2b}
C {lab_pin.sym} 920 0 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M2B l=5u w=4.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l77 lab=n2b}
C {lab_pin.sym} 880 100 0 0 {name=l78 lab=vg}
C {lab_pin.sym} 920 130 0 1 {name=l79 lab=s2b}
C {lab_pin.sym} 920 100 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MS2B l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l81 lab=s2b}
C {lab_pin.sym} 880 200 0 0 {name=l82 lab=en}
C {lab_pin.sym} 920 230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 0 0 0 {name=MC1B l=0.5u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -30 0 1 {name=l85 lab=iout1}
C {lab_pin.sym} 1030 0 0 0 {name=l86 lab=vcas}
C {lab_pin.sym} 1070 30 0 1 {name=l87 lab=n1b}
C {lab_pin.sym} 1070 0 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 100 0 0 {name=M1B l=5u w=4.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 70 0 1 {name=l89 lab=n1b}
C {lab_pin.sym} 1030 100 0 0 {name=l90 lab=vg}
C {lab_pin.sym} 1070 130 0 1 {name=l91 lab=s1b}
C {lab_pin.sym} 1070 100 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 200 0 0 {name=MS1B l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 170 0 1 {name=l93 lab=s1b}
C {lab_pin.sym} 1030 200 0 0 {name=l94 lab=en}
C {lab_pin.sym} 1070 230 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1070 200 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MC0B l=0.5u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l97 lab=iout0}
C {lab_pin.sym} 1180 0 0 0 {name=l98 lab=vcas}
C {lab_pin.sym} 1220 30 0 1 {name=l99 lab=n0b}
C {lab_pin.sym} 1220 0 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M0B l=5u w=4.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l101 lab=n0b}
C {lab_pin.sym} 1180 100 0 0 {name=l102 lab=vg}
C {lab_pin.sym} 1220 130 0 1 {name=l103 lab=s0b}
C {lab_pin.sym} 1220 100 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MS0B l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l105 lab=s0b}
C {lab_pin.sym} 1180 200 0 0 {name=l106 lab=en}
C {lab_pin.sym} 1220 230 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l108 lab=vss}
C {sg13g2_pr/rppd.sym} 1450 0 0 0 {name=RUPPER w=0.5e-6 l=128e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 -30 0 1 {name=l109 lab=vrep}
C {lab_pin.sym} 1450 30 0 1 {name=l110 lab=vg}
C {sg13g2_pr/rppd.sym} 1450 150 0 0 {name=RLOWER w=0.5e-6 l=86e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 120 0 1 {name=l111 lab=vg}
C {lab_pin.sym} 1450 180 0 1 {name=l112 lab=nr}
