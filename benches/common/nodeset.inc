* starting point near the working state, so the operating points converge by Newton
.nodeset v(xdut.vg)=0.45 v(xdut.vr)=0.45 v(xdut.pg)=0.55 v(xdut.vcas)=0.6 v(xdut.nbias)=0.38
.nodeset v(xdut.o1)=0.77 v(xdut.xstart.su)=0 v(xdut.xstart.sub)=1.2
* timer latches and the headroom detector at their enabled state, since a ramp with a keeper defeats gmin and source stepping
.nodeset v(xdut.xpd.ramp_pulse)=1.2 v(xdut.xpd.pulse_armed)=0 v(xdut.xpd.pulse_n)=1.2 v(xdut.xpd.pulse)=0
.nodeset v(xdut.xpd.headroom)=1.2 v(xdut.xpd.brownout)=0 v(xdut.xpd.hold_n)=1.2
* outputs on the next-stage mirrors
.nodeset v(out0)=0.78 v(out1)=0.78 v(out2)=0.78 v(out3)=0.78
