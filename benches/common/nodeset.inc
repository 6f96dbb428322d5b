* starting point near the working state, so the operating points converge by Newton
* the logic nodes follow the run's supply parameter vdd, which signoff sets last in the deck
* o1 has none: held there during the first iterations it sets the loop's current, and from a wrong value Newton fails
.nodeset v(xdut.vg)=0.45 v(xdut.vr)=0.45 v(xdut.pg)=0.55 v(xdut.vcas)=0.6 v(xdut.nbias)=0.38
.nodeset v(xdut.xstart.su)=0 v(xdut.xstart.sub)={vdd}
* the enable buffer at its enabled state: with ena left at 0 Newton fails from here, and so does source stepping
.nodeset v(xdut.xpd.en_n)=0 v(xdut.ena)={vdd} v(xdut.xpd.ena_n)=0
* timer latches and the headroom detector at their enabled state, since a ramp with a keeper defeats gmin and source stepping
.nodeset v(xdut.xpd.ramp_pulse)={vdd} v(xdut.xpd.pulse_armed)=0 v(xdut.xpd.pulse_n)={vdd} v(xdut.xpd.pulse)=0
.nodeset v(xdut.xpd.headroom)={vdd} v(xdut.xpd.brownout)=0 v(xdut.xpd.hold_n)={vdd}
* the ladder's group nodes between vss and vrb: from 0 V Newton drove its strips past the rppd model's range
* after a code change, and most runs fell back to a transient operating point
.nodeset v(xdut.vrb)=0.1 v(xdut.xtrim.q4)=0.07 v(xdut.xtrim.q3)=0.05 v(xdut.xtrim.q2)=0.03 v(xdut.xtrim.q1)=0.01
* outputs on the next-stage mirrors
.nodeset v(out0)=0.78 v(out1)=0.78 v(out2)=0.78 v(out3)=0.78
