v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -100 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -80 0 0 {name=p3 lab=pg}
C {ipin.sym} -200 -60 0 0 {name=p4 lab=vr}
C {iopin.sym} -200 -20 0 0 {name=p6 lab=nbias}
C {ipin.sym} -200 0 0 0 {name=p7 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPU l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=su}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=enb}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {weak pull-up, 0.5 to 1.1 uA that MREL must beat} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MREL l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=su}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=vr}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
T {releases at vr = 0.14 to 0.33 V (DC sweep of the cell at the five MOS corners, 0 and 110 C, 1.08 and 1.32 V), against 0.41 to 0.50 V working; 2 um long so that the injector stays on through a 10 us supply ramp at 110 C; with MREL2 it puts 12 um2 of gate on the op-amp input vr} -60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 150 0 0 {name=MRS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 120 0 1 {name=l9 lab=su}
C {lab_pin.sym} 130 150 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 170 180 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 170 150 0 1 {name=l12 lab=vss}
T {holds su low in power-down} 190 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MINJ l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l13 lab=pg}
C {lab_pin.sym} 280 150 0 0 {name=l14 lab=su}
C {lab_pin.sym} 320 180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 150 0 1 {name=l16 lab=vss}
T {5 to 15 uA into pg at full gate drive, about the sources working current, so it lifts the loop out of its zero-current state in tens of ns} 240 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=MIEP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 30 0 1 {name=l17 lab=enb}
C {lab_pin.sym} 430 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 470 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 470 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 150 0 0 {name=MIEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 120 0 1 {name=l21 lab=enb}
C {lab_pin.sym} 430 150 0 0 {name=l22 lab=en}
C {lab_pin.sym} 470 180 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 470 150 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 150 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 120 0 1 {name=l25 lab=su}
C {lab_pin.sym} 600 180 0 1 {name=l26 lab=vss}
T {su wire load} 630 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 300 0 0 {name=MINB l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 330 0 1 {name=l31 lab=nbias}
C {lab_pin.sym} 130 300 0 0 {name=l32 lab=sub}
C {lab_pin.sym} 170 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 170 300 0 1 {name=l34 lab=vdd}
T {about 0.5 uA into the nbias diode, so the tail runs before pg falls} 90 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MISP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l35 lab=sub}
C {lab_pin.sym} 280 300 0 0 {name=l36 lab=su}
C {lab_pin.sym} 320 270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 320 300 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MISN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l39 lab=sub}
C {lab_pin.sym} 280 400 0 0 {name=l40 lab=su}
C {lab_pin.sym} 320 430 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l42 lab=vss}
T {MHYS latches the release: su comes back only once vr has fallen well below the release level, so the injector cannot chatter against the loop} 0 -225 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 150 0 0 {name=MHYS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 120 0 1 {name=l901 lab=su}
C {lab_pin.sym} 730 150 0 0 {name=l902 lab=sub}
C {lab_pin.sym} 770 180 0 1 {name=l903 lab=hys}
C {lab_pin.sym} 770 150 0 1 {name=l904 lab=vss}
T {on once released} 690 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 300 0 0 {name=MREL2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 270 0 1 {name=l905 lab=hys}
C {lab_pin.sym} 730 300 0 0 {name=l906 lab=vr}
C {lab_pin.sym} 770 330 0 1 {name=l907 lab=vss}
C {lab_pin.sym} 770 300 0 1 {name=l908 lab=vss}
T {twice MREL: su returns only 44 to 56 mV below the release level} 690 350 0 0 0.2 0.2 {}
T {the injector MINJ and the nbias feed MINB run while su is high, from the enable edge until vr reaches a third to two thirds of its working value} 0 -250 0 0 0.25 0.25 {}
