cobble-bias core loop gain: double injection at the op-amp output of the drawn core, tail at its normal current

* the core with the loop cut between the op-amp output (lo) and the source gates (li)
xcore vdd 0 vg vr vrb li lo vcas nbias o1 ena out0 out1 out2 out3 cobble_core
vinj lo li dc 0 ac 0
iinj 0 li dc 0 ac 0

* trim ladder at its mid code 15, sixteen 2.6 um strips in series, as one strip of their total length
xrtrim vrb 0 0 rppd w=1e-6 l=41.6e-6 m=1 b=0

* enable from a source through 1 kOhm, as from a logic driver
ven endrv 0 dc {vdd}
ren endrv ena 1k

* next-stage mirrors on a supply of their own
vld vddload 0 dc {vdd}
xld0 out0 out0 vddload vddload sg13_lv_pmos w=40u l=0.5u ng=4 m=1
xld1 out1 out1 vddload vddload sg13_lv_pmos w=40u l=0.5u ng=4 m=1
xld2 out2 out2 vddload vddload sg13_lv_pmos w=40u l=0.5u ng=4 m=1
xld3 out3 out3 vddload vddload sg13_lv_pmos w=40u l=0.5u ng=4 m=1
cld0 out0 0 1p
cld1 out1 0 1p
cld2 out2 0 1p
cld3 out3 0 1p

.param vdd=1.2
vsup vdd 0 dc {vdd}

* the core alone has no start-up circuit, so the working state is reached from a nodeset,
* and a 10 MOhm pull on the source gates makes a fallback to source stepping end there too
* nodesets at the slow_cold state, with d1, tail and vhead added: from the tt state the cold corners fell back to source stepping
.nodeset v(vg)=0.48 v(vr)=0.48 v(vrb)=0.11 v(li)=0.38 v(lo)=0.38 v(vcas)=0.75 v(nbias)=0.41
.nodeset v(o1)=0.6 v(xcore.xamp_nz)=0.6 v(xcore.xamp_d1)=0.6 v(xcore.xamp_nd)=0.44
.nodeset v(xcore.xamp_tail)=0.28
.nodeset v(xcore.vrep)=0.58 v(xcore.xloop_vhead)=0.6 v(xcore.xloop_vx)=0.41 v(xcore.xmirror_nr)=0.41
rkick li 0 10meg
.nodeset v(out0)=0.6 v(out1)=0.6 v(out2)=0.6 v(out3)=0.6

.control
set num_threads=1
option method=gear reltol=1e-4 chgtol=1e-16 trtol=1
set wr_singlescale
set wr_vecnames
let vnow = @vsup[dc]
set vcorner = "$&vnow"

alter vinj acmag=1
alter iinj acmag=0
ac dec 20 100 1g
wrdata normal_v.txt v(lo) v(li) i(vinj)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 100 1g
wrdata normal_i.txt v(lo) v(li) i(vinj)
.endc

.end
