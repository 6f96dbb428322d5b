Design notes
============

Each entry is a failure met while the circuit was brought up and its corners closed, with its cause and the fix that went in. Every figure here comes from `signoff sim signoff/cobble_bias.toml BENCH --corner CORNER` or from `signoff run`, at the corner named. Figures before the core was drawn come from the schematic. Later ones come from the extracted core with the start-up, trim ladder and power-down cells on their schematics, unless an entry says schematic.

Second-stage sink latched the loop at full current
--------------------------------------------------

The first op-amp biased its second-stage sink M7 from nbias, like the tail. The operating point at tt then settled with pg at 0.08 V, vr at 1.04 V and every source fully on. In that state nbias is high, so M7 sinks more than M6 can source with o1 held near the tail node by the high common mode. The sink followed pg at DC as well as at loop frequencies, which made a second stable state.

M7 is now biased from an enable-gated long-channel PMOS (MPL, 1 um by 20 um, about 1.5 uA) into a diode MNL, so its current does not depend on the loop. This also removes the negative conductance at pg that the plan budgeted against.

Dead first stage left pg high after power-up at slow_cold
---------------------------------------------------------

With the supply ramped at ss, 0 C and 1.08 V the loop stayed at zero current. At zero current vr, vg and nbias are all at 0 V, the input pair and tail are off, and o1 floats. When o1 floats low, M6 holds pg at vdd, far stronger than the start-up injector on pg.

While its node su is high, the start-up cell now also feeds about 1 uA into vg and about 0.5 uA into nbias (MIVG, MINB). The tail then conducts, inn sits above inp, o1 rises and M6 turns off, so M7 and the injector pull pg down. The start-up cell gained the ports vg and nbias for this.

Operating points converge only by ngspice's transient fallback
--------------------------------------------------------------

On the whole circuit, Newton iteration and gmin stepping fail, source stepping fails at slow_cold, and ngspice falls back to a transient operating point. That fallback takes every source at its t = 0 value. A supply defined as dc 1.08 pwl(0 0 10u 1.08) therefore gave a 0 V operating point, the trim search read a 0 V supply as the corner supply, and some codes of the sweep landed on the zero-current state. Each fallback also cost seconds, so a trimmed run took minutes.

The benches now work around it as follows.

- vsup and ven are flat PWL sources at their DC value, and a bench alters the PWL (alter @vsup[pwl]) just before a transient that needs an edge or a ramp. The corner supply comes from @vsup[dc] and the corner temperature from $temp, not from an operating point.
- The 32-code search is one dc sweep of a code source, decoded into the five pin levels. Each code then starts from the last solution. A decoder built on floor() broke the operating point and the wake transient (timestep too small at the trim pins), so it uses a smooth tanh of a sine that is flat at every integer code. Once the code is chosen, plain DC sources take over the pins and the decoder is disconnected through 1e12 Ohm, because it still upset two of 120 mismatch samples.
- A .nodeset near the working state (vg, vr, pg, vcas, nbias, o1, su) and a temperature sweep that starts at 110 C, where the operating point converges best, removed the last failures in the mismatch run.

A whole sign-off run now takes about 3 minutes on 8 cores. signoff still notes a transient fallback in most benches. Finding the element that defeats gmin stepping is still open.

Trim range short of +-25% at the first cut
------------------------------------------

With 1.85 um ladder strips (545 Ohm) and 18.5 um fixed strips the 32-code sweep at tt covered 15.4 to 25.4 uA, which is -23% to +27% of 20 uA. The ladder strips' heads have a negative temperature coefficient and take 13% of a short strip, so the step came out smaller than the plan's estimate for the same drawn length.

The strips are now 2.1 um long and the eight fixed strips 18.3 um. The sweep at tt then covers 14.8 to 25.8 uA, the typical die lands on code 18, and the largest step is 2.2%.

Outputs leaked 49 nA in power-down at fast_hot
----------------------------------------------

With vg and vcas held at vss, each output still sank 48.8 nA at ff, 1.32 V and 110 C against the 5 nA row. A thin-oxide unit (4.5 um by 5 um) at V_GS = 0 leaks about 44 nA there, and stacking its cascode (also at V_GS = 0) only halves it, because the node between them rises to just 55 mV. No cascode that fits under vcas at slow_cold can block it.

Every leg of the mirror, the replica's included, now has a thick-oxide NMOS switch (sg13_hv_nmos, 20 um by 0.45 um) between the unit and its cascode, with its gate on en. Closed, it drops at most 30 mV at 10 uA (ss, 0 C, 1.08 V), and the same drop in the replica leg keeps the ratio. Open, the leg leaks 0.35 nA, and the power-down bench reads 0.69 nA per output at fast_hot. ztc_mirror and cobble_core gained en as a port for this.

Raising the mirror's V_DS by 30 mV to win back the switch's drop (MNC2 from 8 um to 10 um long) made the box temperature coefficient at tt five times worse (24 to 55 ppm/C against 3 to 8 ppm/C). The replica is a cascoded diode, so its unit and cascode share vg, about 0.45 V. A higher V_DS on the unit leaves its cascode in triode, its source no longer follows vcas as the outputs' cascodes do, and the replica's V_DS drifts away from the outputs' over temperature. MNC2 went back to 8 um. The mirror's margin at slow_cold is then about 28 mV, and every bench prints the replica cascode's margin as well.

Replica cascode out of saturation at fast_hot
---------------------------------------------

The first vcas branch (MNC1 over MNC2 in triode, gate on vcas) held the units' V_DS near 0.32 V at every corner. At ff and 110 C vg is only 0.41 to 0.43 V, so the replica's cascode, whose drain is vg, was 130 mV short of saturation there, and the ratio between the replica and the outputs moved with temperature.

MNC2 is now a diode of the unit's own type (2.2 um by 5 um) run at 0.41 of the unit's current density, so the units' V_DS follows vg over process and temperature, and the cascodes are 36 um by 0.5 um in four fingers, which puts them in weak inversion with V_DSsat of 0.10 to 0.14 V. The leg switches went from 20 um to 40 um to cut their drop to about 5 mV. Over the five signoff corners, both supplies and outputs at 0.55 V, the mirror units keep at least 16 mV and the output cascodes at least 34 mV of V_DS - V_DSsat (margins bench, schematic core, fast_hot and ff_wcs_hot_low binding).

The replica cascode stays 20 to 41 mV short of the model's V_DSsat. At fast_hot vg is 0.428 V while the unit needs 0.30 V and the cascode 0.14 V, so both cannot be saturated at once by the model's own measure. The trials showed which one matters. With MNC2 at 0.8 of the unit density (replica cascode +66 mV, units -75 mV) the box coefficient rose to 527 ppm/C at fast_hot. With MNC2 at 0.2 of the density (units +78 mV, replica cascode -92 mV) it was 40 ppm/C. The units therefore keep the margin and the replica cascode, which only has to pass the replica current, takes the shortfall. The margins bench prints the replica cascode's margin at every corner, and the stack_saturation row of the project holds the units and output cascodes above zero.

The level shift described under Replica stack below the gate line later removed this trade.

Trim range ran out at ff with wcs passives
------------------------------------------

With 2.1 um ladder strips and 18.3 um fixed strips a die at ff with wcs resistors landed on code 31 and one at ss with bcs resistors on code 3, and the typical die sat on code 18. The fixed strips are now 16.65 um and the ladder strips 2.6 um. A shorter ladder strip (2.4 um, 17.05 um fixed) put ss/bcs on code 3 and failed the bound below. The ladder switches are now sized for their own segments (72, 36, 18, 9 and 4.5 um), so every switch adds the same share of its segment. They were later made six times wider (see Trim switches tilted the temperature coefficient).

That series ladder was replaced by the quarter ladder, whose trim range, steps and budget are under Trim steps above 1.6%.

Loop margin at ss with bcs passives
-----------------------------------

After the cascodes grew and the wire loads of the drawn leaves were taken out, the boosted loop had 53 deg of phase margin and 8.4 dB of gain margin at ss_bcs_cold (schematic). The zero resistor RZ went from 56 um to 68 um, which puts the zero in the left half-plane near the pg pole, and the boost device M5B from 2 um to 1 um, so the tail runs at three times its current instead of five while boosted. The schematic then has at least 75 deg and 12 dB at every corner of the signoff configuration, and on the extracted core the loop keeps 71.4 deg at ss_bcs_cold alone (signoff run signoff/cobble_core.toml) and 69.3 deg in the whole circuit (loop bench, signoff run signoff/cobble_bias.toml). The lower boost slowed the wake-up to 1.78 us at ff_wcs_hot_low, and 2.18 us at one crossing (see below).

Trim search and operating points
--------------------------------

The tanh decoder and its 1e12 Ohm hand-over are gone. The trim pins are driven by plain DC sources through 1 kOhm, and the search sets them code by code and runs one operating point each. Most benches search bit by bit (five to seven operating points), and the trim-range bench sweeps all 32 codes. The gate logic of the trim ladder starts far from its state at each new code, which defeated Newton iteration and gmin stepping, so the search skips gmin stepping and goes to source stepping. The power-down timers now have nodesets at their enabled state.

Two more causes of failed runs were found by reading the waveforms. Without any capacitance on the trim and enable pins, operating points at ss with bcs passives and 1.32 V and one mismatch sample at tt failed, and 50 fF of pin and wire load on each logic input removed those failures. The wake bench stopped with "timestep too small" at node trim0 at ss_bcs_cold and slow_cold, but trim0 was only the stiffest node. The failing step was the regenerative flip of the boost timer, whose keeper (M24, 0.15 um by 0.5 um) snaps the ramp once its inverter switches. The keepers M11 and M24 are now 2 um long, and the transient benches run with trtol=1, and every wake run of the signoff configuration completes.

signoff still notes that some operating points converged only by ngspice's transient fallback, in every bench of the signoff run. The operating point at the chosen code after the search fails Newton iteration and source stepping in part of the runs, with the whole loop and the start-up cell at the corner supply. Nodesets for the outputs and the timers did not remove it, and the cause inside the loop is still open. The run signoff sim signoff/cobble_bias.toml match --samples 200 --seed 7 gave a value in all 200 samples (the first cut lost 4 of them), 166 of them with at least one operating point from the fallback. Its output-to-output sigma is 0.62%, which meets the 1% row and misses the 0.5% stretch bar that the 30 samples of CI meet (0.45%).

Wake-up missed at ss with wcs passives, 1.08 V, 110 C
-----------------------------------------------------

The first run of make crossings gave a wake-up of 2.18 us at ss_wcs_hot_low, after every power-down time alike. The waveforms showed the cause. While the tail is boosted the op-amp's systematic offset moves, and the outputs sat 1.5% below their final value until the boost pulse ended 1.75 us after the enable edge, where the loop stepped to its final value and took another 0.4 us to settle. The boost timer's capacitor C6 went from 14 um to 10 um square, which about halves the pulse, and the wake-up at that crossing is now 1.48 us (0.74 to 1.48 us over the six crossings, 0.83 to 1.48 us with the signoff corners added).

Wake-up overshoot from the vg pre-charge
----------------------------------------

With the loop nodes saved, the wake bench showed every enable edge overshooting. The power-down cell's pre-charge pulse drove a 1.35 um by 2 um PMOS (M19) into vg for its whole length, about 300 ns. The replica sank that current on top of the loop's own, vg rose to 0.62 to 0.73 V against 0.43 to 0.49 V final, and the outputs peaked at 2.6 to 3.8 times their final value (fast_hot 76 uA, ff_wcs_hot_low 53 uA, slow_cold 56 uA, tt 68 uA). The wakeup row only looks at the 1% band, so it passed.

The first trial removed M19 and kept the pre-charge of vcas and nbias. The loop's own source then charges vg at its final current, and the peak fell to 1.4 to 4.2% at the five corners with the wake-up unchanged or faster, after 1 us and 20 ns of power-down. After 1 ms of power-down, though, the wake-up took 3.04 us at ff_wcs_hot_low and 1.36 us at fast_hot. The op-amp's first-stage output o1 floats while the tail is off. A falling enable edge lifts it to about 1.2 V through the compensation capacitor, and over 1 ms it leaks down to 0.96 V. At the next edge the start-up injector pulls pg down, the capacitor drags o1 further down, and M6 turns on and fights the injector, so the loop started at the op-amp's slew rate. M19 had hidden this by pumping vg directly.

The op-amp now has a weak PMOS (MOPU, 0.3 um by 2 um) that holds o1 at vdd while the enable is low, so M6 is off and the compensation capacitor has the same charge after any power-down time. The wake bench now prints peak_pct, the largest output after any edge in percent above its final value, and the project row wake_overshoot holds it to 20%. At the five corners the peak is 1.5 to 4.6% and the wake-up 0.84 to 1.14 us, the 1 ms case no slower than the others (signoff sim ... wake, extracted core with MOPU drawn, other cells on their schematics). MOPU went out again with the op-amp's current-driven output stage (Outputs followed supply steps), so o1 has no DC path in power-down now.

Model fit missed the supply dependence at ss with bcs passives
--------------------------------------------------------------

The first fit of the Verilog-A model took one supply slope from code 16 at 27 C. At ss_bcs_cold the model then differed from the transistors by 1.76% (code 31, 1.08 V, 110 C), close to the 2% row, while tt gave 0.56%. The supply dependence of the outputs is neither linear nor the same at every code and temperature there (code 16 at 27 C reads 25.37, 25.30 and 25.33 uA at 1.08, 1.2 and 1.32 V). The supply factor now has terms in the output current, the temperature and the square of the supply, fitted to codes 0, 16 and 31 at 0, 55 and 110 C, and the worst difference at ss_bcs_cold fell to 0.92%.

In the first run of that fit one block operating point (27 C, 1.08 V, code 0) landed on a wrong state with vr and vg 120 mV apart and 4 uA in the loop, and the supply fit was useless (66% residue, 8.7% model error at tt). The block points away from 27 C are now temperature sweeps from 110 C down, each point starting from the last, and the bench stops with an error when vr and vg of any block point are more than 20 mV apart.

First point of the supply sweeps
--------------------------------

The supply bench sweeps 1.08 to 1.32 V from a fresh operating point at 1.08 V. In two of the ten sweeps of the sign-off run (fast_hot at 0 C, slow_cold at 110 C) that first point stands 0.2 to 0.26% away from the line through the rest, so it is a different operating point and not the continuation. The span_pct figure includes it, so it can only read high. The cause has not been found.

With the operating points by Newton iteration (Operating points by Newton iteration and the run time) the first points lie on the line at every corner of the sign-off run, and the worst span fell from 0.29% to 0.21%. The sweep at ss_bcs_cold and 0 C still starts from the transient fallback.

Outputs followed supply steps
-----------------------------

The supply-step bench (trimmed, enable and the trim pins on the stepped supply, next-stage mirrors on their own supply) moved every output by -17.9% and +18.5% on the full-range step at tt with the op-amp driving pg directly. pg sat on the gate capacitance of the sources and did not follow vdd within the loop's 1 us, so V_SG of the sources lost 28 mV when vdd fell 240 mV. Holding pg with capacitance alone would cost the phase margin (design review, T5).

The op-amp now drives pg through a current. A second stage M6 (10 um by 2 um, ten times M4 in W/L) feeds the NMOS mirror MND and MNT (one to four), whose cascode MNTC on vcas sinks 10 uA from the diode MPD (10 um by 4 um, matched to the sources). V_SG of the sources is then set by the diode's current, and pg follows vdd without the loop. The compensation capacitor goes from o1 to vdd through RZ, so o1 also keeps the V_SG of M6 through an edge, and the inputs were exchanged for the new sign. RZ 20 um and a boost device half as wide (M5B 0.5 um) keep the boosted margin above 60 deg at every corner on the schematic. With only this change, 100 mV steps with 10 ns edges still gave 4.1 to 5.7% (signoff sim ... supply_step --schematic at the five corners).

Leg switches at the unit sources
--------------------------------

The remaining 100 mV step error was the leg switches. They sat between unit and cascode with their gates on ena, which follows the stepped supply, so each 10 ns edge coupled through the switch's gate to drain capacitance into the unit's drain. At ss with bcs passives and 1.08 V the same switch also ran out of gate drive: with V_GS only 1 mV above V_th it dropped 110 mV and set the units' V_DS.

Each switch now sits at its unit's source, with its source on vss and its gate at the full supply. The margins bench reads at most 1.7 mV across a closed switch and at least 360 mV between V_GS - V_th and V_DS at every corner. The 100 mV steps fell to 1.8 to 2.4% and the full-range step to 2.6 to 3.9% at the five corners (signoff sim ... supply_step --schematic at the five corners).

Replica stack below the gate line
---------------------------------

With the replica's cascode drain on vg, the unit and the cascode could not both be saturated at ff and 110 C, where vg is 0.43 V. The replica cascode's drain is now vrep, and RUPPER (0.5 um by 128 um) over RLOWER (0.5 um by 86 um) from vrep to the replica unit's drain nr set vg 0.4 of the way up. The cascode then sees 2.5 times vg - nr, and vrep sits 94 to 119 mV above vg. The divider current returns into the replica unit, so the unit still carries the whole source current. RHEAD (1 um by 41.6 um, about 10.8 kOhm at tt) lifts the resistor source's drain by about the same amount, so MPR and MPS keep equal V_DS.

The margins bench now counts every device of the replica and output stacks, the switches and the replica source included. The least margin is 34.5 mV (output cascode, slow_cold and ss_bcs_cold, 1.08 V, outputs at 0.55 V), the replica cascode keeps 54 to 61 mV, and the stack_saturation row holds 20 mV.

Waveforms through the steps and dips
------------------------------------

The sign-off run's supply_step deck at ss_bcs_cold (extracted core) was run again with pg, vg, vr, vcas, nbias and o1 saved. pg moves with vdd one for one on every step, and o1 follows through the compensation capacitor, so the sources keep their V_SG. vg, vcas and nbias hold within a few millivolts. What remains of the 100 mV steps is a spike on each 10 ns edge, -3.1% on the falling and +3.4% on the rising edges, which is back within 1% in about 50 ns. It comes from the edge itself and not from the loop, and the drawn core adds about 1% to it against the schematic. In the dip to 0.7 V the outputs fall to 9.7 uA with vg held at 0.44 V, pg at 0.06 V and o1 at 0.14 V. In the dip to 0.5 V every node collapses and the outputs stop. The returns peak at 39 uA and 32 uA and settle within about 0.3 us. The worst crossing for the brown-out (sf_cold_high, 160%) was not plotted.

Brown-out overshoot
-------------------

After 10 us at 0.7 or 0.5 V and a return in 100 ns, the outputs overshoot by 20 to 83% on the schematic (83% at ss_bcs_cold, 56% at tt, 20% at ff_wcs_hot_low) and by 28 to 95% on the extracted core in the sign-off run, against the project's 20% row. The waveforms at ss_bcs_cold show the cause. In the dip the sources fall into triode, vr drops 170 mV below vg, and the op-amp integrates. o1 ends 60 mV further below vdd than in regulation (vdd - o1 from 0.49 to 0.55 V), and the outputs sit at 9.7 uA. When vdd returns, M6 carries about twice its current until the compensation capacitor has been recharged, and the outputs follow, because the sources mirror MPD.

The attempts, all at the five corners on the schematic unless named:

#. Diode drive alone, before the switches moved: 114% at tt.
#. Start-up injectors on vg and nbias taken off: no change, the injectors do not fire in a dip.
#. RZ and CC changed: 92 to 106% at tt.
#. MPD twice as wide: worse.
#. MNT and MNTC smaller: 47 to 66%.
#. A current limit in series with M6 (MLIM, gate on the op-amp output, 4 um long), which passes at most a fixed multiple of the current that MPD asks for. At 3.6 um wide it held the brown-out to 1.8 to 15.5% with the steps met. At 110 C, though, it limited in regulation. The box coefficient at fast_hot and ff_wcs_hot_low rose to 263 to 299 ppm/C at 3.2 um, 185 to 221 ppm/C at 3.6 um and 152 to 189 ppm/C at 4 um, one mismatch sample read 84% off, start-up took 13.6 to 17.2 us at ff_wcs_hot_low and the wake-up peak reached 33% there. At 4.8 um it stopped limiting at ss_bcs_cold (28.7%). It was taken out.

The circuit with the o1 pre-charge was read again with the op-amp's output stage saved (supply_step deck, extracted core). Once the supply falls below about V_SG of the sources plus 0.25 V, pg has to sit so low that MNTC and MNT leave saturation, and the op-amp makes up for the lost gain by driving M6 harder. In the 0.7 V dip at ss_bcs_cold pg is at 0.08 V, nt at 0.07 V against 0.29 V working, vdd - o1 at 0.435 V against 0.409 V, and nd shows M6 at about twice its working current, while the outputs sit at 11.4 uA. At ff_wcs_hot_low the loop still regulates in the same dip (outputs at 20.3 uA, vr within 3 mV of vg), yet M6 again carries about twice its current with nt at 0.13 V. On the return o1 follows vdd through the compensation capacitor, so M6 keeps that current until the op-amp has moved o1 back, 0.3 to 0.5 us later, and pg follows M6 through MPD: the outputs reach 30 uA at ss_bcs_cold and 27 uA at ff_wcs_hot_low. In the 0.5 V dip at ss_bcs_cold the loop stops, su comes back, and o1 and pg fall to about 15 mV. The return lifts o1 only to 0.59 V (vdd - o1 = 0.49 V), and the outputs reach 54 uA. The wind-up of M6 is therefore the cause, and pg's own lag behind the 100 ns edge is small beside it: with M6 held off through the return (trial 8 below) the outputs rise to their final value without overshoot.

The next trials add a headroom detector to the power-down cell, outside the drawn core. MHD (0.15 um by 4 um, gate on vcas, source on pg) pulls the node headroom down against MHU (0.15 um by 20 um, gate on vss) once vcas - pg passes 0.45 V at ss, 0 C or 0.25 V at ff, 110 C (1.08 V, DC sweep with the source on vss). MHU's current falls with the supply, so the trip falls by about 0.1 V in a dip to 0.7 V. vcas - pg is -0.14 to 0.28 V in regulation over the five corners, about 0.39 V at ss_bcs_cold while the pulse pre-charges vcas on a wake, and 0.26 to 0.58 V in the dips. Since MHD compares the gate of MNTC with its drain, the trip follows MNTC over process and temperature. An inverter gives brownout, and MBR, like M10, empties the pulse ramp while it is high, so the pulse stays on through a dip and runs once more after it. Figures from signoff sim ... supply_step at the five corners, extracted core:

7. Pulse held by the detector alone: 30% (0.7 V) and 105% (0.5 V) at ss_bcs_cold, 85% at slow_cold, 32% at tt, 4.3% at fast_hot and 0.1% at ff_wcs_hot_low. At ss and 0 C the thick-oxide switches MSS and MSR hardly conduct at 0.7 V, so the replica did not hold o1 (vdd - o1 = 0.43 V), and M6 still carried about twice its current through the return edge.
8. In addition MHO, a thin-oxide PMOS of 1 um by 0.5 um behind a second inverter, pulls o1 to vdd while the detector is tripped, which turns M6 off: at most 0.1% at ss_bcs_cold, slow_cold, tt and ff_wcs_hot_low and 11.8% at fast_hot, at most 6.9% at the six crossings (ff_bcs_cold_high). At the cold corners and tt the loop stops in the dip, su comes back, its injector keeps pg low, and the hold lasts the whole dip. At fast_hot su stays low, the detector only half trips (headroom between 0.4 and 0.7 V at a 0.7 V supply), the pulse restarts every 1 to 3 us, and the return found the loop between two pulses.
9. In addition MHI, a copy of the start-up injector with its gate on brownout, pulls pg down while tripped: 5.8% at fast_hot, at most 0.1% at the other four corners. At fast_hot the detector still half trips, and the peak comes at the end of the last pulse, 0.3 us after the return, with vcas pre-charged to 0.56 V against 0.46 V working, as in a wake. In the sign-off run with MFEED, though, MHI latched the detector in regulation at ss_bcs_cold and 1.08 V: at one end of the trim range pg sits low enough to start the trip, MHI then pulls pg further down, and the margins bench read vr 178 mV below vg with the outputs at 0.55 V (145 mV at 0.8 V). The model bench's block run at ff_wcs_hot_low found no transient operating point with it either. MHI was taken out again.
10. MHD 1 um long instead of 4 um, with MHI: 6.4% at fast_hot, and the detector still half trips there. MHD stays 4 um long for its margin against the wake's vcas pre-charge at ss_bcs_cold.

The circuit keeps trial 8, with MFEED in the core. In the sign-off run (signoff run signoff/cobble_bias.toml, extracted core) the brown-out peak is at most 0.1% at the five corners, and make crossings gives at most 3.3% (sf_cold_high). The 100 mV steps are 1.74 to 2.51% and the full-range steps 3.72 to 4.77%, the wake-up takes at most 1.19 us with at most 6.4% overshoot (fast_hot), start-up after the 1 us ramp at most 0.96 us, and the box coefficient is 36.1 ppm/C at worst (ss_bcs_cold, 1.32 V). The power-down supply rose to 156 nA at fast_hot (150 nA before), from the detector's devices. MHO leaks 0.8 nA into o1 at ff, 110 C and 1.32 V. After the return the outputs are back within 1% in 0.52 to 1.02 us at the five corners and in 0.35 to 3.3 us at the crossings (3.3 us at fs_hot_low, 2.7 us at sf_hot_low), rising without overshoot. The dip waveforms at fs_hot_low and sf_cold_high (make crossings run folders rerun with o1, pg, su, vcas, vr and the pulse saved) show that the detector only half trips in the 0.7 V dip there, as at fast_hot: the pulse restarts five to seven times in the 10 us, and the outputs follow a sawtooth between 3 and 12 uA. After the 0.5 V dip su engages and releases three times at fs_hot_low before it stays released, while the outputs climb to their final value in 3.3 us. Neither is bounded by a row, and neither was worked on. With the detector the loop bench at tt found no operating point (source stepping ramps the supply through the trip), so the benches now nodeset the detector's nodes at their enabled state, as they do the pulse timer. The trim search's operating points of the supply-step bench still fall back to ngspice's transient operating point at every code; the chosen codes did not change.

Trim switches tilted the temperature coefficient
------------------------------------------------

With the new stack the box coefficient was 15 to 28 ppm/C at four corners and 60 to 76 ppm/C at ff_wcs_hot_low (signoff sim ... trimmed --schematic --samples 0 at the five corners), where the code is 27 and most ladder switches are closed. Each switch was sized at 2% of its own segment, and an NMOS in triode loses about 0.3% of its conductance per kelvin, so at high codes the switches added about 40 ppm/C to the resistor. Three times wider switches gave 50.1 ppm/C, and six times wider (432 um down to 27 um) 37.6 ppm/C at ff_wcs_hot_low, 1.08 V, outputs at 0.55 V (schematic, no mismatch).

Core loop bench settled at zero current
---------------------------------------

The core loop bench has no start-up cell. With the new op-amp its old nodesets no longer matched a working state, and at tt, slow_cold and ss_bcs_cold the operating point landed in the zero-current state (vg 0.02 V), so the post script found no unity-gain frequency. Nodesets at the slow_cold working state for o1, nz, nd, d1, tail, nt, vrep, vhead and nr, and a 10 MOhm pull on the source gates, now bring every corner to the working state without source stepping.

Loop out of regulation at code 31 at ss with bcs passives
--------------------------------------------------------

In the sign-off run the model differed from the transistors by 5.15% at ss_bcs_cold, only at code 31 (37 uA outputs) at 1.08 V (1.19% at the chosen code). The margins bench, extended to read the op-amp's output stack and the cascode bias source at 0 and 110 C and at codes 0 and 31, showed the cause at ss_bcs_cold, 1.08 V, outputs at 0.55 V (schematic core). Already at the chosen code 5 the NMOS mirror MNT had -45 mV and its cascode MNTC -31 mV, because MNTC's gate on vcas held MNT's drain near 0.25 V while pg sat at 0.38 V. At code 31 and 110 C pg fell to 0.21 V, MNT and MNTC were 246 and 236 mV short, the sources MPR and MPS and the cascode bias source MPC were 128 to 139 mV short, and vr stood 19.8 mV below vg. The output cascodes kept only 15.7 mV at 110 C at the chosen code, a case that the old row missed because it read each corner at its own temperature.

The trials, all at ss_bcs_cold, 1.08 V, outputs at 0.55 V on the schematic core (loop error is the largest |vr - vg| at codes 0 and 31, 0 and 110 C):

#. Sources MPR, MPS and MPD 20 um wide, MPC and MPB 4 um: loop error 3.6 mV, MNT still -32 mV at the chosen code.
#. MNTC taken out, MNT's drain on pg, sources unchanged: MNT +145 mV at the chosen code, loop error 11 mV at code 31.
#. Both: loop error 1.7 mV, every device of the output stack above 20 mV at the chosen code. With MND and MNT 4 um long as well, 0.6 mV, but the boosted margin fell to 24 deg.
#. Sources 40 um in one finger: the 8 um MPC then carried half of the source current instead of a fifth, so the kit's model does not scale a single finger that wide. Wide devices stay at 10 um a finger.

The third trial went in first, with MND and MNT at their old 2 um length. The loop bench then found a second state in the boosted operating point at every corner: vr 0.91 V, pg 0.20 V and 99 uA per output. The large loop current raises nbias and so the tail, and the 1 um loads M3 and M4 then need so much V_SG that d1 falls to the tail node. Both input devices sit in triode, o1 stays low and M6 keeps the output stage on. MNTC had limited the output stage's current before. The wider sources and the changed output stage had also lowered the boosted phase margin to 24 deg at ss_bcs_cold, so the compensation capacitor went from 45 um to 55 um square (4.5 pF) and RZ from 20 um to 30 um.

Without MNTC the supply steps at ss_bcs_cold rose to 4.3% (100 mV) and 7.0% (full range) on the schematic and to 5.1% and 8.6% on the extracted core, over the 8% of the fullstep_dev row. Longer MND and MNT, narrower sources and the old compensation each changed little. Putting MNTC back on vcas brought the full-range step to 4.1% on the schematic, so MNT's drain, not its output conductance, had coupled the steps into pg. MNTC is back, 4 um wide, and MND and MNT are 3 um and 12 um wide at 2 um, so MNT's V_DSsat stays below MNTC's source at ff and 110 C (22.4 mV at ff_wcs_hot_low) while MNTC keeps 27 mV at ss and 0 C.

With M3 and M4 2 um wide and M6 20 um (the same ratio) the high-current state was gone at the five corners, but make crossings found it again with the tail boosted at fs_hot_low at every code (63 uA per output) and at ss_wcs_hot_low at code 31 (53 uA). Loads 4 um by 2 um with M6 40 um removed it there, but the larger loads pulled the mirror pole at d1 down and the boosted margin fell to 46 deg at ff_bcs_cold_high. M3 and M4 are now 2 um by 1 um and M6 20 um by 1 um (W/L 2 and 20). The state is gone at both crossings, and the boosted margin is 61.8 deg at ss_bcs_cold and 56.7 deg at ff_bcs_cold_high (loop bench, schematic).

The output cascodes at ss and 110 C came to 12 mV, since the wider MPC carries a little more than a fifth of the source current. MNC1 went from 7.2 um to 9 um, which lowers vcas and the units' V_DS and splits the margin between the output cascodes at ss and 110 C (24.9 mV) and the units at ff and 110 C (25.0 mV).

The margins bench now prints, at codes 0 and 31, the same margins and the loop error, and stack_saturation reads every device of the replica and output stacks, the op-amp's output stack and MPC at the chosen code at 0 and 110 C. In the sign-off run of the final sizes the least margin is 22.4 mV (MNT, ff_wcs_hot_low, 1.08 V, 0.55 V) and the loop error at codes 0 and 31 at most 0.42 mV (ss_bcs_cold, 1.08 V), against the 2 mV of the project's loop_error row. At code 31 the sources and the output cascodes still fall out of saturation at ss with 0.55 V outputs, but both sources lose the same V_DS and the loop keeps regulating. The model row reads 0.90% at worst (ss_bcs_cold), and the phase margin, now read at the chosen code and at codes 0 and 31, is 58.7 deg at worst (ss_bcs_cold, code 0, boosted, extracted core). The review run that asked for it had found 55.2 deg.

The waveforms were read with pg, o1, nd, nt, vg, vr, vcas and nbias saved. The supply-step deck at ss_bcs_cold (schematic core) was read on the sizes before the last change of M3, M4 and M6 and not again after it. There pg follows each 100 mV edge within a few millivolts, nt moves by about 10 mV, and the outputs dip or peak by about 3% for some 100 ns and come back without ringing. The wake and start-up decks of the final sign-off run were rerun (extracted core). In the wake deck at ss_bcs_cold each output first pulls about 0.3 uA backwards on the enable edge, rises within 0.1 us, rings twice at about 6 MHz between 15 and 21.4 uA while vcas is pre-charged to 0.86 V, and settles within 1% at 0.6 us, the same after 1 us and 1 ms of power-down. o1 stays within 40 mV of its final 0.67 V. In the start-up deck at slow_cold with the 1 us ramp the ramp lifts o1 to 1.0 V, M6 is off, and the start-up injector alone carries the loop. It oscillates against the release device at about 12 MHz, the outputs swinging between 6 and 14 uA, until o1 has drifted down to 0.67 V about 7 us after the ramp. The slow start and the oscillation are the state of o1 on a supply ramp and the injector's release, which the start-up work after this takes up.

Mismatch rose with the new stack
--------------------------------

The match bench's pair sigma at tt went from 0.45% to 0.63% on the extracted core (30 samples, fixed seed), so the 0.5% stretch bar is missed while the 1% row holds. The units went from 4.5 um to 4.7 um wide and the switches moved to the unit sources, neither of which should cost matching, and the cause has not been found yet.

Slow first wake-up, start-up dwell and a limit cycle of the injector
--------------------------------------------------------------------

A review run of the function bench with the outputs saved from the enable edge found that the first enable after power-on took 3.0 to 6.1 us to settle within 1% at the five corners, against the 2 us of the wake-up row, which the wake bench never set. After 10 ms of power-down at ff_wcs_hot_low the next wake-up took 1.65 us, and start-up after a 1 us supply ramp took 3.1 to 7.1 us (9.07 us at fs_hot_low). The waveforms gave one cause. The first-stage output o1 had no DC path in power-down, a supply ramp pulled it to vdd through the compensation capacitor, and it drifted by 0.23 V in 10 ms at 110 C. With M6 off the start-up injector alone carried the loop, and the op-amp's tail, biased from the loop, brought o1 down at about 0.08 V/us. Meanwhile the injector and its release device MREL formed a second loop on vr that oscillated at about 12 MHz at tt, slow_cold and ss_bcs_cold. At ff_wcs_hot_low MREL already beat the pull-up at vr = 42 mV, so the injector stopped with the outputs at 2 uA.

o1 is now a port of the core. In power-down a weak PMOS in the power-down cell holds it at vdd. During the one-shot pulse on the enable edge o1 is tied through MSO to MOR, a diode-connected copy of M6 eight times over at its drawn finger width, fed through RPRE (94 kOhm). The pulse also feeds about 1 uA into the vcas diode. The start-up injector is 0.3 um by 4 um (5 to 15 uA at full drive), its release device MREL is 2 um by 2 um and releases at vr = 0.14 to 0.33 V (a DC sweep of the cell at the five MOS corners, 0 and 110 C, 1.08 and 1.32 V), and MHYS with MREL2 latches the release until vr falls by another 44 to 56 mV. The nbias pre-charge, the vg feed of the start-up cell and the tail boost with its timer are gone. Trials on the schematic core, read on the wake-up after a settled power-down, the first enable after power-on and the 1 us supply ramp at the five corners and at ff_bcs_cold_high and ss_wcs_hot_low:

#. Replica held on o1 by the start-up latch until vr reached the release level, with MREL 4 um by 5 um: at slow_cold the replica's current did not lift vr to the release level, and the outputs stayed 42% low for good. With MREL 8 um the op-amp pulled o1 against the replica while it was held, and the outputs overshot by 21% at fast_hot and by 31% at ss_bcs_cold when the boost ran on after the release.
#. Replica held for the pulse, with the old vcas pre-charge (0.33 um by 2 um): vcas sat at 0.76 V against 0.47 V working at fast_hot, the replica's level shift lifted vg with it, and the outputs ran 23% high through the pulse and peaked 40% high.
#. No vcas pre-charge: MNTC stayed off until pg fell, o1 wound down in the meantime, and the outputs peaked 44 to 87% high.
#. Tail boost after the pulse: the cold corners overshot by 18 to 28%. Without the boost the peak was 9% at most, so the boost went out.
#. A 30 to 60 kOhm resistor between o1 and the replica, so that the op-amp could correct o1 during the pulse: wake-up up to 2.4 us and fast_hot still 17 to 26% high.
#. A replica of single 20 um fingers carried 0.6 times the current of the schematic's M6, because the kit models a 20 um finger at about 0.6 times the current of two 10 um fingers at the same bias. The drawn M6 has two 10 um fingers, so the replica has 10 um fingers and the schematic's M6 now has two, as in the layout.
#. MREL 8 um by 5 um with MREL2 16 um by 5 um put about 0.9 pF on vr. The loop's phase margin fell to 42 deg at tt, below the 45 deg row, and the full-range step rose to 8.5%. At 1 um length the margin was 70.7 to 79.5 deg, and with the final 2 um long MREL and MREL2 (12 um2 of gate on vr) it is 68.0 to 78.6 deg.
#. Thin-oxide source and sink switches on the idle replica leaked 19 nA into it at ff and 110 C, which reached o1 through MSO (15 nA). make crossings then found a loop error of 2.03 mV and 60.5 ppm/C at ff_bcs_cold_high. With thick-oxide MSS and MSR the idle replica floats at o1, MSO leaks 2.4 nA, and the figures are 0.70 mV and 28.5 ppm/C.
#. MREL 2 um by 1 um (release at 0.12 to 0.32 V): a 10 us supply ramp at ff_wcs_hot_low, run once with signoff sim, let MREL win at vr = 0.07 V while the ramp was still low. su rose only to 0.25 V, so the injector gave almost nothing, and the loop came up on its own from 25% of its current after the ramp, 2.30 us after the supply reached 95%. At 2 um length MREL releases 15 to 25 mV higher, su reaches 0.3 V until the loop conducts, and the same ramp settles in 1.81 us; the wake-up figures moved by less than 0.02 us.

With the weaker injector, a start-up release device with its gate on vss (the old planted fault, run on a copy) gave 4.8% on the function bench at tt, inside the 5% of function_tt, and 9.1% at fast_hot. The fault was replaced by precharge_held, in which the replica's switches take the enable instead of the pulse and hold o1 on the replica (function_tt 7.9% at tt in the sign-off run).

In the sign-off run before MFEED went in (signoff run signoff/cobble_bias.toml in the checkout, extracted core, other cells schematic) the wake-up is 0.51 to 1.17 us over every power-down time at the five corners, with the first enable after power-on at 0.59 to 1.17 us and the settled power-down at 0.59 to 1.17 us, and the peak is 6.1% at most (fast_hot). Start-up after the 1 us ramp takes 0.38 to 0.94 us, and the outputs are settled when the 100 us ramp reaches 95%. A 10 us ramp, run once with `signoff sim signoff/cobble_bias.toml startup --at tramp=10u` at the five corners, settles 0 us (tt, fast_hot), 1.08 us (ss_bcs_cold), 1.51 us (slow_cold) and 1.81 us (ff_wcs_hot_low) after the supply reaches 95%; The waveforms of that run, read with o1, su and the outputs saved, show su rising once and falling once at tt, slow_cold and ss_bcs_cold, and staying below 0.3 V at the two hot corners. At slow_cold and ss_bcs_cold the outputs rise with the supply and stand at 53 to 54% of their final current when it reaches 95%, with su still high; su falls 0.1 to 0.4 us after the ramp ends and the outputs settle about 0.6 us later without overshoot. At ff_wcs_hot_low the loop comes up on its own from 25% after the ramp ends. The loop's phase margin is 68.0 deg at worst (ss_bcs_cold, code 0), and the core alone has 76.6 deg.

The waveforms of every wake case and of both supply ramps were rerun from the run folders of the sign-off run and of make crossings with o1, su, pg, vr, vg, vcas, nbias and the pulse saved, at the five corners and at the six crossings, and read one by one. No run shows a limit cycle. In every case but one su rises once (on the enable edge, or during the ramp) and falls once, and the outputs approach their final value without a second peak. The exception is fs_cold_high after 1 ms of power-down, after a settled power-down and at the first enable: vr reaches 0.38 V and releases su 0.11 us after the edge, falls to 0.14 V as pg rises before the op-amp holds it, which is below the latch's return level of about 0.22 V, and su comes back for 40 ns before it releases for good. The outputs settle within 0.71 us there. A return level that low would need, by an estimate from the subthreshold slope, a latch device about 70 times MREL on vr, or a latch that only the enable resets, which would leave the injector off after a brown-out, and neither was tried. The pulse lasts 0.19 to 0.54 us over the corners and crossings (0.28 to 0.44 us at the five corners), and at its end in the wake cases o1 stands 3 to 30 mV above its working value with the outputs at 62 to 102% of their final current. The loop then takes the rest in 0.2 to 0.8 us; at fast_hot the replica leaves the outputs 2% high and they ring once by 2 to 6%. The slowest cases are ff_wcs_hot_low and ss_wcs_hot_low, where the pulse is longest and the outputs sit at 65 to 70% until it ends. During the 100 us ramps at ff_wcs_hot_low and fast_hot su stays below half the supply and the loop starts on its own; at the other corners and crossings su rises once at 23 to 53 us and falls once 5 to 28 us later. At the falling enable edge the outputs jump to 24 to 30 uA for less than 2 ns (about 15 fC) at the five corners, read in the wake bench's off-time cases; no row covers that edge and its cause was not traced.

Layout share of the 100 mV steps
--------------------------------

The supply_step bench gave 4.96% at slow_cold, 4.80% at ss_bcs_cold and 4.20% at tt on the extracted core against 3.79%, 3.62% and 3.17% on the schematic core, so the drawn core added 1.0 to 1.2 points. The extracted netlist was then run again from its run folder with coupling capacitors taken out. Without any of them slow_cold gave 3.76%, so the device areas of the drawn core add nothing and the share is all wire capacitance. Taking out the capacitors of one net at a time left it spread over many nets: o1 0.55 points, ena 0.22 (30.7 fF of its 112 fF go to vcas), vrep 0.16, amp_out 0.14, vcas 0.13, nz 0.12, vr and vdd 0.10 each, vg 0.07 and pg 0.03. The largest part is o1's 11.6 fF to nets that do not follow the supply (3.3 fF to tail, 2.1 fF to nd, 2.1 fF to vss). Without those slow_cold gave 4.46%, without o1's capacitance to vdd and the nets that follow it 4.92%, and 20 fF more from o1 to vss 5.79%, about 0.04 points per fF.

The waveforms at slow_cold show why o1 matters. On a rising edge the charge for o1's capacitance to ground has to come through RZ, so o1 lags vdd by about 4 mV halfway up the edge. M6 then drives the NMOS mirror harder, nd rises by 7 mV, and MNT holds pg 5.7 mV short of the step just after the edge. The sources carry more, vrep rises by 23 mV, vg follows it through RUPPER by 4.4 mV, and the outputs peak about 30 ns after the edge. Any capacitance to ground that the layout adds on o1 adds to that lag.

Capacitors added to the extracted netlist at slow_cold, with the loop bench's phase margin at ss_bcs_cold where it was read (68.0 deg without):

#. pg to vdd: 4.17% with 1 pF, 3.23% with 3 pF (53.4 deg).
#. nd to vss, 0.5 pF: 3.92% (57.2 deg).
#. vg to vss, 2 pF: 3.54%. vrep to vss, 0.5 pF: 4.19%. 1 pF across RZ: 4.91%.
#. vdd to nt: 4.23% with 50 fF, 2.86% with 150 fF and 2.35% with 300 fF (65.6 deg; 2.71% at ss_bcs_cold, 2.02% at fast_hot, 1.86% at ff_wcs_hot_low). 500 fF gave 3.78% and 800 fF 9.12%, worst on the falling edges, so the correction then overshoots.

A capacitor from vdd to nt works because its current enters nt on an edge, and MNTC then takes that much less from out. MNT's excess has the same sign, and both follow the edge rate. nt is MNTC's source, so the capacitor costs little margin. It is drawn as MFEED, a PMOS 5 um by 4 um with its gate on nt and its source, drain and well on vdd, inverted at every corner. It stands at the right end of the PMOS row beyond the input pair, where its gate riser meets no NMOS riser on its way to nt in c2. A MIM capacitor would have needed a route across the channels. At 4 um length, widths of 4, 5, 6, 7 and 10 um gave 2.47, 2.25, 2.29, 2.48 and 3.40% at slow_cold in the netlist trial. Its gate leakage adds about 6 nA to the power-down supply at fast_hot (150 nA against 144 nA).

With MFEED drawn, the supply_step bench on the extracted core gives 2.22% at slow_cold, 2.49% at ss_bcs_cold, 2.07% at tt, 1.86% at fast_hot and 1.74% at ff_wcs_hot_low, and 1.81 to 2.32% at the six crossings (2.32% at sf_cold_high, signoff sim mk/crossings.toml supply_step). The full-range steps give 3.7 to 4.8%. The schematic core gives 1.84% at slow_cold and the new extraction without its coupling capacitors 1.90%, so the drawn core now adds 0.4 points. The outputs now take 0.25 to 0.44 us to come back within 1% after a step, against 0.17 to 0.32 us before, and no row bounds that time. The loop's phase margin is 66.1 deg at ss_bcs_cold (code 0) and 65.0 deg at ff_bcs_cold_high, the core alone keeps 74.4 deg (cobble_core sign-off, ss_bcs_cold), and the wake-up at ff_wcs_hot_low is 1.18 us. MFEED carries no current, so the new mismatch figures of the sign-off run (0.66% sigma against 0.56%) should come from a new draw of the samples with one more device in the netlist. o1's tracks were not moved. Taking o1's capacitance to tail, nd, vss, vg, enb and ena out of the new extraction gives 2.18% at ss_bcs_cold against 2.49%, and taking out every coupling capacitor 2.15%, so o1 still carries most of what the drawn core adds.

Gate pre-charge and the 0.7 us wake-up
--------------------------------------

The specification's fifth block pre-charges the gate node on the enable edge, and the pre-charge of vg had gone with the overshoot mend (Wake-up overshoot from the vg pre-charge). The power-down cell now has MVR, a diode of two unit fingers (4.7 um by 5 um each) that joins vg through its source switch MSV during the pulse, fed from vdd through MSP and RVP (52 kOhm). At the working density its V_GS is the replica's own, so the target follows vg over process and temperature, and since MVR sits beside the replica the two share the source current and the pre-charge current. RVP gives about 6 to 9.6 uA a unit, 0.6 to 0.96 of the working density from slow_cold to fast_hot, because a resistor's current follows the supply. With RVP 67 um (about 1.4 times the working density at fast_hot) vg ran 36 mV high at the end of the pulse and the outputs overshot by a third.

The project row wakeup_07 asks for 0.7 us after every enable edge of the wake bench. The wake-up of the circuit before this change was 0.57 to 1.19 us at the five corners (sign-off run, extracted core), and the waveforms at ff_wcs_hot_low and slow_cold showed where the time goes. At the end of the pulse o1 stands 16 to 30 mV above its working value, so M6, which runs in weak inversion at about 0.9 uA a finger, carries only 0.4 to 0.6 of its working current, pg stands 30 to 50 mV high, and the outputs are at 65 to 75%. After the pulse the loop closes the rest with its own time constant, about 0.18 us at ff_wcs_hot_low where the loop bench gives 0.86 MHz of unity-gain frequency at the chosen code, so 16% takes about 0.5 us. The pulse itself lasts 0.29 to 0.45 us at the five corners. A wake-up of 0.7 us therefore needs o1 within about 2 mV of its working value at the end of the pulse (about 5% of M6's current at 46 mV per e-fold at 110 C), or a loop near 2 MHz at every corner.

Trials on the extracted core with the other cells on their schematics, each a short deck of the wake bench's settled power-down case at the five corners (the codes of the sign-off run), read on o1, pg, vg, vcas, nbias, the pulse and su:

#. vg pre-charge alone, RVP 67 um: ff_wcs_hot_low 1.15 us and slow_cold 0.96 us against 1.14 and 1.08 us without it. vg follows the source current within tens of ns (the replica's 1/gm and the 2 pF of vg give about 25 ns by an estimate), so a pre-charge of vg alone cannot set the outputs while o1 is wrong.
#. RPRE 110 um and 135 um instead of 180 um, so that the o1 replica carries 1.6 and 1.3 times more: o1 ends the pulse within 0 to 5 mV at ff_wcs_hot_low, slow_cold and ss_bcs_cold, and the wake-up there is 0.46 to 0.69 us, but at 1.32 V the replica's resistor carries 30% more and o1 lands 10 mV low, so fast_hot overshoots by 30 to 34% and tt by up to 25% (RPRE 110 um). Over the five corners the replica's o1 spreads by 27 mV: 13 mV between slow_cold and ss_bcs_cold, which differ only in the passives' corner, about 10 mV from the supply, since the resistor carries 30% more at 1.32 V than at 1.08 V, and the rest from process and temperature.
#. A shorter pulse (C3 8.5 um square) with a vcas pre-charge four times stronger: o1 and vcas do not reach their targets in 0.21 to 0.32 us, and the wake-up was 0.92 to 0.96 us at ff_wcs_hot_low and 1.18 to 1.35 us at slow_cold.
#. The start-up injector held off during the pulse (a switch on su from the pulse): the nbias feed of the start-up cell stopped with it, the tail had no current at the cold corners, and slow_cold took 1.11 us. With a switch in the injector's source alone, the 20 ns power-down at ff_bcs_cold_high overshot by 8% instead of 19%, but the settled power-down there overshot by 17% when the injector came on after the pulse.
#. Half the compensation capacitor (39 um square), run on the loop bench with the schematic core: 1.8 MHz at ff_wcs_hot_low, but the phase margin at ss_bcs_cold fell to 40 deg against the 45 deg row. The loop's unity-gain frequency at ss_bcs_cold is 2.6 times that at ff_wcs_hot_low (2.2 against 0.86 MHz with the full capacitor), mostly because the first stage and M6 run in weak inversion from a current that does not rise with temperature.

The vg pre-charge stays with RPRE at 180 um. In the sign-off run of this change (signoff run signoff/cobble_bias.toml in the checkout, extracted core) the enable overshoot is 1.13% at worst (fast_hot, 6.4% before), and the wake-up is 0.63 us at tt, 1.06 us at slow_cold, 0.62 us at fast_hot, 0.58 us at ss_bcs_cold and 1.20 us at ff_wcs_hot_low, within 0.05 us of the run before. make crossings gives 17.5% of overshoot at ff_bcs_cold_high (17.4% before; 19.3% in a short deck with MSV 10 um wide). wakeup_07 is met at tt, fast_hot and ss_bcs_cold and missed at slow_cold and ff_wcs_hot_low, and it stays on signoff/pending. A replica current that follows the trimmed current over the supply and the resistor corner, or a tail current that rises with temperature so that the hot corners get the loop speed of the cold ones, are the two ways left, and neither was tried.

The wake bench now also covers 50 ns of power-down, a 150 ns enable pulse followed by 200 ns of power-down, and an enable edge halfway up a 2 us supply ramp (row wake_midramp, from the supply reaching 95%). It prints the supply current at the power-down edge. The pulse gate fired for about 7 ns on a falling enable edge, because the ramp reset M10 took en_n, which rises before ena falls, and the pulse's switches then drew up to 160 uA at fast_hot and lifted the outputs to 29 uA. M10 now takes ena turned back by one inverter, so the ramp empties only once ena is low, and the 20 ns and 50 ns power-down cases still rearm the pulse. With the series trim ladder of that time the power-down edge still drew 58 to 130 uA for about 5 ns (0.7 to 0.85 pC in the 100 ns after the edge), at the time M5 pulls pg's 3 pF to vdd on the waveform at fast_hot, and the outputs still rose to 29 uA for about 2 ns at fast_hot while the switches pull vcas down through the cascodes' gate-drain capacitance.

Operating points by Newton iteration and the run time
-----------------------------------------------------

Every bench converged its operating points only by ngspice's transient fallback, about 4 s each, and a fresh-clone CI run took 30.5 minutes (spec stage 1275 s, faults 489 s). The trim search's operating points failed because the buffered enable ena had no nodeset: from ena at 0 Newton iteration failed at every code. ena and en_n now have nodesets at their enabled state, the logic nodesets follow the run's supply parameter vdd (which signoff sets last in the deck), o1 has none, and itl1 is 400, since some points need 110 to 160 iterations. A nodeset on o1 held it at a wrong value in the first iterations, where it sets the loop's current, and then Newton failed: with vdd - 0.35 V the 1.32 V runs failed in the search at 1.2 V, and with 0.77 V they failed at 1.32 V and 110 C. The model bench no longer runs an operating point for each code and supply. One dc sweep of an index node walks the trim bits and the supply from point to point, each point starting from the last, and the circuit deck takes its code from the blocks deck's 27 C points instead of searching again.

Where both converged, the new points agree with the old ones to about 7 ppm. The points that the fallback produced had not settled, and several figures moved by more than noise. The 110 C points of the trimmed bench moved by 0.02 to 0.1% (checked by sweeping from the cold end and with reltol 1e-6), so tc_ppm at fast_hot went from 29.6 to 22.9 ppm/C and at ff_wcs_hot_low from 10.5 to 16.8 ppm/C. The supply sweeps of the CI run had repeated values at different supplies (19.86950 uA at four supplies at tt, 0 C), and the worst supply span went from 0.287% to 0.214%. The model bench's 110 C points moved by 0.1 to 0.2%. Its old value at tt, 110 C was 6.8081 uA, and gmin stepping and an approach from 55 C both give 6.8016 uA.

In the sign-off run of this change (signoff run signoff/cobble_bias.toml in the checkout) 47 of the 250 plain-deck runs still have at least one operating point from the fallback, and signoff notes it for ten of the eleven plain benches (all but function). The failures are at ss_bcs_cold and slow_cold (one operating point after the trim search, at the corner's own temperature and supply, in most benches), at tt in margins at 1.08 V and in 6 of the 30 mismatch samples (every operating point of the search in those samples), and in the model bench once at slow_cold and once at ss_bcs_cold. Each operating point starts from the nodesets, not from the one before, and the nodesets can follow only the run's supply, while the search runs at 1.2 V and the measurement at the corner. In the failing points the log shows the rppd model warning that V(i1,c) exceeds vmax on RZ, between o1 and the compensation capacitor's node nz, and then a singular matrix at a node of the loop's resistor string: Newton drives nz, which has no DC path but RZ, far out, and the resistor model stops conducting. Three mends were tried on the whole sign-off run and not kept:

#. A nodeset on nz at vdd - 0.35 V: the same failure as the nodeset on o1, 93 runs with a fallback.
#. A nodeset on nz at 0.85 V, the value at 1.2 V: 64 runs with a fallback (147 operating points against 159 without it).
#. option rshunt = 1e11 (100 GOhm from every node to ground) with itl1 1000: fallbacks at only five benches, but it adds about 10 pA per volt on every node, about 3 nA to the power-down supply figure, and new failures at fast_hot and ff_wcs_hot_low.

The 200-sample mismatch run (signoff sim signoff/cobble_bias.toml match --samples 200, on the circuit of this change) gave a value in every sample, none lost to a failed transient operating point, and 51 of the 200 samples have at least one operating point from the fallback. Its output-to-output sigma is 0.63%.

On 8 cores the whole sign-off of cobble_bias now takes about 6 minutes (spec stage 273 to 308 s, faults 56 to 81 s), where it took 29.4 minutes before. The trimmed bench went from about 28 s to 1 to 4 s a run, the model bench from 250 to 330 s to 13 to 81 s a corner, and the fault trim_bits_exchanged, which reruns the model bench at every corner, from 488 s to under 90 s. Nothing was dropped: every corner, sample, case and row runs as before, and the wake bench has three cases more.

Trim steps above 1.6%
---------------------

The specification asks for trim steps of 1.6%, and its budget after trim counts on a residue of half a step. The series ladder (31 equal strips below the core's eight fixed strips) removed the same resistance at every code over a current range of 2.03, so its steps ran from 1.73 to 3.19% and the step beside the chosen code from 1.91% (ss_bcs_cold, code 5) to 2.86% (ff_wcs_hot_low, code 27) in the function bench at the five corners. No row compared it with 1.6%. The project row trim_step_pct now does, at every corner.

Steps of 1.6% at every code cannot cover the range: 31 steps of 1.6% give a factor of 1.64, short of the 1.25 / 0.75 = 1.67 that +-25% needs, and at one code the ss_bcs_cold and ff_wcs_hot_low dies differ by a factor of 1.655. The ladder is therefore finer in the middle, where the tt, slow_cold and fast_hot dies land, and coarser at its ends. It is built in quarters. trim4 and trim3 pick one of four groups of strips and short the other three, and trim2 to trim0 short 4, 2 and 1 unit strips of the picked group, so each quarter has a step of its own and each group's fixed part sets the carry into its quarter. The strips were sized by a linear program on the loop's measured current against resistance (the model bench's block runs at the five corners), with the steps of codes 8 to 23 at most 1.50% and the least range at the floor, and then set against the ladder's block bench (make blocks) to within 2 Ohm.

Trials for the two end corners, function bench at the five corners:

#. Steps of at most 1.50% in the two middle quarters and a range of 1.69 at slow_cold: 1.97% at ss_bcs_cold and 2.16% at ff_wcs_hot_low, 1.33 to 1.52% at tt, slow_cold and fast_hot.
#. The same with the range at the floor, code 31 over code 0 at 1.671 at slow_cold: 1.91% and 2.09%. This one is kept.
#. Steps of at most 1.55% at codes 0 to 2 and 28 to 30 as well: 1.48% and 1.51%, so every corner met the row, but a quarter's steps are all alike, and the range then has to come from the carries from code 7 to 8 and 23 to 24, 5.7 to 5.9%. make trim-range put four of the fifteen crossings on them (tt_bcs, tt_wcs, ss_typ and ff_typ). Not kept.

With steps of at most 1.6% beside codes 1 and 30, where the end dies land, the 28 steps between them must still make up the factor of 1.655, 1.8% on average, so the end corners meet the row only with coarse steps where other dies land. trim_step_pct stays on signoff/pending for ss_bcs_cold and ff_wcs_hot_low.

The faults met on the way, each with its cause and fix:

- With 160 um fine switches the steps within a quarter were uneven by up to 4%. A closed switch leaks a few nA from its gate, and in the shorted groups above the picked one that current runs down through the whole picked group. The fine switches are 40, 20 and 10 um, group 0 (the largest) sits at the top, and each group's fine strips lie below its fixed part. The steps within a quarter now agree to 0.5%. The first reading, that rppd moves with its voltage to the body, was wrong: the model changes by 5 mOhm in 445 Ohm over 4 V.
- A decoder of AND-OR-invert gates, which opened every group in power-down, sent 72 of the first 87 runs of the sign-off to ngspice's transient operating point, and a decoder of NAND gates all 35 runs of the function and trimmed benches at the five corners. The groups are now nested in halves: trim4 and its complement short a half, trim3 and its complement a group within each half, straight from the gated bits as in the series ladder. Newton still drove the strips past the rppd model's range after a code change, so the benches give vrb and the group nodes a nodeset between 0.1 and 0.01 V. The model bench's dc walk needed more than 200 iterations a point at ss_bcs_cold, code 31, and now allows 1000.
- With 50 um thin-oxide group switches, two of which sit open across the picked group at up to 0.17 V, the ladder lost 200 Ohm from 0 to 110 C at ff (code 1) and 34 Ohm at code 14, where the series ladder gained 38 Ohm, and the box coefficient at fast_hot was 57.5 ppm/C. The group and half switches are now thick-oxide (sg13_hv, 300 um).
- The box coefficient at ff_wcs_hot_low went from 29 to between 52 and 59 ppm/C in the first cuts. The narrower range puts 2.4 kOhm of top strips above the groups at every code, and at the top codes that part gained about 17 Ohm over 0 to 110 C, where the series ladder's thin-oxide switches leaked about as much as its strips gained. The ladder's strips are 2.6 um long, as before, so their heads (-950 ppm/K) keep the same share. The top strips are 1.0 um (about -70 ppm/K) and group 0's fixed strips 3.9 um (about +95 ppm/K), since the dies at the top codes (ff, wcs passives) need a smaller resistor coefficient and those in quarter 0 (ss, bcs passives) a larger one. Top strips of 1.3 um with 2.6 um strips in group 0 gave 47 ppm/C at ss_bcs_cold and 41 at ff_wcs_hot_low.
- The box coefficient also follows the trim residue, by about 9 ppm/C per 1% of current, because the replica's gate voltage rises with temperature faster at a higher current (142 ppm/K at 10 uA, zero at 8.4 uA at tt, from make ztc). The tt die now trims 0.6% above 20 uA where the series ladder left it 0.6% below, and its coefficient went from 14.6 to 29.7 ppm/C.
- With the group switches closed above group 0, the 100 mV supply steps at ss_bcs_cold reached 4.31% and the full-range steps 8.64%. The gates of closed switches follow the stepped supply, and each thick-oxide switch couples about 0.6 pF into nodes 17 kOhm above vss. With group 0 at the top they lie below it, and the figures are 2.54% and 4.84% (2.49% and 4.75% with the series ladder).

The figures of the ladder as built, from the sign-off run of this change (signoff run signoff/cobble_bias.toml, extracted core, other cells on their schematics): the step beside the chosen code is 1.45% at tt (code 16), 1.34% at slow_cold (code 17), 1.50% at fast_hot (code 14), 1.91% at ss_bcs_cold (code 1) and 2.10% at ff_wcs_hot_low (code 30). The box coefficient is 41.6 ppm/C at worst (ff_wcs_hot_low, 1.08 V, outputs at 0.55 V) against 36.1 ppm/C with the series ladder, and the model differs from the transistors by 1.10% at worst (ss_bcs_cold). The planted fault trim_bits_exchanged now moves the model's figure to 1.67 to 2.50% (2.50% at tt), against 10.9 to 18.7% with the series ladder, because the quarter model follows a ladder with two quarters exchanged more closely than a straight line did. 49 of 255 plain-deck runs have at least one operating point from the transient fallback (47 with the series ladder, run the same way). The spec stage of that run took 617 s and the faults stage 54 s on 8 cores.

The waveforms of the quarter ladder were read at two corners, from decks of the sign-off run's folders with the ladder's nodes saved. In the settled power-down case of the wake bench at ff_wcs_hot_low the gate lines of the ladder settle about 80 ns after the buffered enable, and the group nodes glitch by +75 and -40 mV for about 30 ns, inside the one-shot pulse of 0.28 to 0.45 us, before the loop takes over. In the 100 mV steps at ss_bcs_cold vrb moves by about 4 mV and the outputs by about 0.45 uA on each edge. The dips were not read again on the quarter ladder.

The table comes from make trim-range (bench trim_range, all 32 codes at 27 C and 1.2 V with the outputs held at 0.675 V, extracted core, ladder on its schematic) on the ladder as built. Each cell gives the chosen code and, in parentheses, the larger step beside it.

.. list-table::
   :header-rows: 1

   * - MOS corner
     - typ passives
     - bcs passives
     - wcs passives
   * - tt
     - 16 (1.45%)
     - 6 (2.11%)
     - 24 (2.02%)
   * - ss
     - 8 (2.05%)
     - 1 (1.91%)
     - 17 (1.34%)
   * - ff
     - 24 (2.15%)
     - 14 (1.50%)
     - 30 (2.10%)
   * - sf
     - 12 (1.41%)
     - 4 (2.02%)
     - 21 (1.41%)
   * - fs
     - 20 (1.43%)
     - 10 (1.42%)
     - 27 (1.98%)

The typical die covers 15.34 to 25.98 uA from code 0 to code 31 (a factor of 1.694), and the least range of the fifteen is 1.669 (ss/wcs). Every step of every sweep is 2.21% or less (ff/bcs). The dies between the middle quarters' edges, about 8% either side of the typical die in resistance, get the fine steps. The 3-sigma process dies at the edges of the MOS or resistor spread (tt/bcs, tt/wcs, ss/typ, ff/typ) and the crossings of both land on 1.91 to 2.15%.

Trim budget, worst output: step residue 1.05% (half of 2.10% at ff_wcs_hot_low, at most 0.75% in the middle quarters), drift over 0 to 110 C 0.46% (41.6 ppm/C, the worst box coefficient of the sign-off run), half the supply span 0.08%, compliance 0.1% and 3 sigma of an output against the mean of four 1.2% (from the pair sigma of 0.66% in the match bench). That is 2.9% against the 5% row.

Crossings outside CI
--------------------

make crossings runs the function, trimmed, supply, margins, wake, powerdown, active, loop, startup and supply_step benches at sf_hot_low (sf, 1.08 V, 110 C), sf_cold_high (sf, 1.32 V, 0 C), fs_hot_low, fs_cold_high, ss_wcs_hot_low (ss, wcs passives, 1.08 V, 110 C) and ff_bcs_cold_high (ff, bcs passives, 1.32 V, 0 C), with the typical passives where none are named. The run below is the one on the circuit as it stands, with the quarter trim ladder (Trim steps above 1.6%), on the extracted core with the other cells on their schematics, without mismatch samples. It took 22.8 minutes on 4 cores of this machine, and 23 of its 120 runs have at least one operating point from the fallback. Every run gave a value. Every row is met but two project rows: wake_overshoot is 16.3% at ff_bcs_cold_high (17.5% with the series trim ladder), and wakeup_07 is missed at ss_wcs_hot_low (1.35 us), fs_hot_low (1.11 us) and sf_hot_low (1.03 us). Both are on signoff/pending. At ff_bcs_cold_high the overshoot comes after 20 ns of power-down, where o1 is still near its working value and the start-up injector pulls pg below its working value until vr releases it. Every crossing trims into the middle quarters of the ladder, with a step of 1.34 to 1.50% beside the chosen code. After a dip the outputs are back within 1% in 0.36 to 3.3 us (3.3 us at fs_hot_low, 2.5 us at sf_hot_low).

.. list-table::
   :header-rows: 1

   * - Row
     - Worst at the crossings
     - Where
   * - function
     - 0.74%
     - sf_hot_low
   * - iout_trimmed (outputs at 0.55 and 0.8 V)
     - 0.84%
     - sf_hot_low, 1.08 V, 0.8 V
   * - iout_trimmed_high_vout (outputs at 1.0 V)
     - 0.99%
     - sf_hot_low, 1.08 V
   * - tempco, tempco_50
     - 29.1 ppm/C
     - sf_hot_low, 1.32 V, 0.8 V
   * - supply
     - 0.16%
     - ss_wcs_hot_low, 0 C
   * - trim_step_pct
     - 1.50%
     - ff_bcs_cold_high
   * - stack_saturation
     - 22.6 mV
     - ff_bcs_cold_high, 1.08 V, 0.55 V
   * - loop_error
     - 0.83 mV
     - fs_hot_low, 1.08 V, 0.8 V
   * - wakeup (every case of the wake bench)
     - 1.35 us
     - ss_wcs_hot_low
   * - wakeup_07 (at most 0.7 us, missed)
     - 1.35 us, 1.11 us, 1.03 us
     - ss_wcs_hot_low, fs_hot_low, sf_hot_low
   * - wake_overshoot (at most 10%, missed)
     - 16.3%
     - ff_bcs_cold_high, 20 ns off
   * - wake_midramp
     - 1.02 us
     - ss_wcs_hot_low
   * - pd_supply (supply and pins)
     - 67.4 nA
     - fs_hot_low
   * - pd_output, pd_output_unpowered
     - 0.70 nA, 0.70 nA
     - fs_hot_low
   * - active
     - 37.4 uA
     - ff_bcs_cold_high
   * - stability (chosen code and codes 0 and 31)
     - 64.6 deg
     - ff_bcs_cold_high
   * - startup, startup_2us
     - 1.19 us
     - ss_wcs_hot_low, 1 us ramp
   * - step_dev
     - 1.53%
     - sf_cold_high
   * - fullstep_dev
     - 1.97%
     - sf_hot_low
   * - brownout_peak
     - 3.6%
     - ff_bcs_cold_high

Port lists changed from the architecture
----------------------------------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports now
     - Added, and why
   * - cobble_core
     - vdd vss vg vr vrb pg amp_out vcas nbias o1 ena iout0..iout3
     - o1 for its pre-charge from the power-down cell, ena (the buffered enable) for the op-amp's second stage and the mirror's leg switches, amp_out and pg apart so that the loop can be cut at the drawn core
   * - ztc_opamp
     - vdd vss inp inn out nbias o1 en vcas
     - o1 brings the first-stage output out for its pre-charge, en opens the second stage in power-down, vcas biases the output stage's cascode
   * - ztc_mirror
     - vss vg vrep vcas en iout0..iout3
     - en drives the thick-oxide leg switches, from the buffered enable ena
   * - startup
     - vdd vss pg vr nbias en
     - nbias receives the start-up feed that runs the op-amp's tail before pg falls
   * - powerdown
     - vdd vss en pg vg vcas nbias o1 ena
     - o1 is held at vdd in power-down and pre-charged from a replica diode on the enable edge, vg is pre-charged from a diode at the unit's density, ena is the buffered enable for every other block
   * - trim_ladder
     - vrb vss trim0..trim4 vdd ena
     - each bit is gated by ena, so the pins see only small logic gates in power-down
