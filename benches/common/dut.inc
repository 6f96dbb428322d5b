* trim code, set by the code search in trim.inc
vt0 tdrv0 0 dc 0 pwl(0 0 1 0)
vt1 tdrv1 0 dc 0 pwl(0 0 1 0)
vt2 tdrv2 0 dc 0 pwl(0 0 1 0)
vt3 tdrv3 0 dc 0 pwl(0 0 1 0)
vt4 tdrv4 0 dc 0 pwl(0 0 1 0)

* trim pins and enable through 1 kOhm, as from a logic driver
rt0 tdrv0 trim0 1k
rt1 tdrv1 trim1 1k
rt2 tdrv2 trim2 1k
rt3 tdrv3 trim3 1k
rt4 tdrv4 trim4 1k
ren endrv en 1k

* pin and wire load of each logic input
cpt0 trim0 0 50f
cpt1 trim1 0 50f
cpt2 trim2 0 50f
cpt3 trim3 0 50f
cpt4 trim4 0 50f
cpen en 0 50f

* output current meters, positive when the pin sinks
vam0 out0 pin0 0
vam1 out1 pin1 0
vam2 out2 pin2 0
vam3 out3 pin3 0

* next-stage mirrors on a supply of their own: V_SG at most 0.5 V at ss, 0 C, 20 uA
vld vddload 0 dc {vdd}
xld0 out0 out0 vddload vddload sg13_lv_pmos w=40u l=0.5u ng=4 m=1
xld1 out1 out1 vddload vddload sg13_lv_pmos w=40u l=0.5u ng=4 m=1
xld2 out2 out2 vddload vddload sg13_lv_pmos w=40u l=0.5u ng=4 m=1
xld3 out3 out3 vddload vddload sg13_lv_pmos w=40u l=0.5u ng=4 m=1
cld0 out0 0 1p
cld1 out1 0 1p
cld2 out2 0 1p
cld3 out3 0 1p

* trim fixture: holds every output at 0.675 V while the code is searched, opened afterwards
vfix fix 0 dc 0.675
rfx0 out0 fix 1
rfx1 out1 fix 1
rfx2 out2 fix 1
rfx3 out3 fix 1
