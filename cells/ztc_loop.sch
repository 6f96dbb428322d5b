v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PMOS sources W = 10u L = 4u: 10 uA each, 40 um2 keeps their mismatch term near 0.3%} 0 -300 0 0 0.25 0.25 {}
T {fixed part of R: eight equal rppd strips, vr to vrb, the trim ladder follows below vrb} 0 -275 0 0 0.25 0.25 {}
T {vcas: diode MNC1 at cascode density over MNC2, a unit-type diode run below the unit density, so the mirror V_DS sits a fixed fraction of the overdrive below vg and tracks it over process and temperature} 0 -250 0 0 0.25 0.25 {}
T {nbias: 2 uA diode, the op-amp tail mirrors it} 0 -225 0 0 0.25 0.25 {}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -100 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -80 0 0 {name=p3 lab=pg}
C {iopin.sym} -200 -60 0 0 {name=p4 lab=vrep}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=vr}
C {iopin.sym} -200 -20 0 0 {name=p6 lab=vrb}
C {iopin.sym} -200 0 0 0 {name=p7 lab=vcas}
C {iopin.sym} -200 20 0 0 {name=p8 lab=nbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPR l=4u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=vrep}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {replica source, 20 um: the lower V_SG leaves the op-amp's output stack its headroom at code 31, 1.08 V, 110 C} -40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=MPS l=4u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 30 0 1 {name=l5 lab=vhead}
C {lab_pin.sym} 130 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 170 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 170 0 0 1 {name=l8 lab=vdd}
T {resistor source, matched to MPR} 110 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 150 0 0 {name=RF1 w=1e-6 l=16.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 120 0 1 {name=l9 lab=vr}
C {lab_pin.sym} 150 180 0 1 {name=l10 lab=r1}
C {sg13g2_pr/rppd.sym} 150 250 0 0 {name=RF2 w=1e-6 l=16.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 220 0 1 {name=l11 lab=r1}
C {lab_pin.sym} 150 280 0 1 {name=l12 lab=r2}
C {sg13g2_pr/rppd.sym} 150 350 0 0 {name=RF3 w=1e-6 l=16.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 320 0 1 {name=l13 lab=r2}
C {lab_pin.sym} 150 380 0 1 {name=l14 lab=r3}
C {sg13g2_pr/rppd.sym} 150 450 0 0 {name=RF4 w=1e-6 l=16.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 420 0 1 {name=l15 lab=r3}
C {lab_pin.sym} 150 480 0 1 {name=l16 lab=r4}
C {sg13g2_pr/rppd.sym} 250 150 0 0 {name=RF5 w=1e-6 l=16.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 120 0 1 {name=l17 lab=r4}
C {lab_pin.sym} 250 180 0 1 {name=l18 lab=r5}
C {sg13g2_pr/rppd.sym} 250 250 0 0 {name=RF6 w=1e-6 l=16.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 220 0 1 {name=l19 lab=r5}
C {lab_pin.sym} 250 280 0 1 {name=l20 lab=r6}
C {sg13g2_pr/rppd.sym} 250 350 0 0 {name=RF7 w=1e-6 l=16.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 320 0 1 {name=l21 lab=r6}
C {lab_pin.sym} 250 380 0 1 {name=l22 lab=r7}
C {sg13g2_pr/rppd.sym} 250 450 0 0 {name=RF8 w=1e-6 l=16.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 420 0 1 {name=l23 lab=r7}
C {lab_pin.sym} 250 480 0 1 {name=l24 lab=vrb}
T {w = 1u strips of 16.65u, 4.4 kOhm each at tt, set with the ladder for codes 4 to 26 over the corners} 290 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPC l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l25 lab=vcas}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 420 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l28 lab=vdd}
T {2 uA, a fifth of MPR} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MNC1 l=0.5u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l29 lab=vcas}
C {lab_pin.sym} 380 150 0 0 {name=l30 lab=vcas}
C {lab_pin.sym} 420 180 0 1 {name=l31 lab=vx}
C {lab_pin.sym} 420 150 0 1 {name=l32 lab=vss}
T {a little below cascode density at 2 uA: splits the margin between the units at ff and 110 C and the output cascodes at ss and 110 C} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MNC2 l=5u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l33 lab=vx}
C {lab_pin.sym} 380 250 0 0 {name=l34 lab=vx}
C {lab_pin.sym} 420 280 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 420 250 0 1 {name=l36 lab=vss}
T {unit-type diode at 0.4 of the unit density} 440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPB l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l37 lab=nbias}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=pg}
C {lab_pin.sym} 620 -30 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l40 lab=vdd}
T {2 uA, a fifth of MPR} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MNB l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l41 lab=nbias}
C {lab_pin.sym} 580 150 0 0 {name=l42 lab=nbias}
C {lab_pin.sym} 620 180 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 620 150 0 1 {name=l44 lab=vss}
T {same L as the tail it feeds} 640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 150 0 0 {name=RHEAD w=1e-6 l=41.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 120 0 1 {name=l45 lab=vhead}
C {lab_pin.sym} 60 180 0 1 {name=l46 lab=vr}
T {10.8 kOhm at tt: the resistor source's drain sits about as far above vr as the replica's drain sits above vg} 90 150 0 0 0.2 0.2 {}
