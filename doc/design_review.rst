Design review
=============

The architecture was reviewed before design work by reviewers who had no part in the plan. They worked concrete cases through it by hand and reported only faults they could show. The plan was then fixed. A second reading of the plan and the specification added cases R1 to R5. The table keeps each finding, its severity, the fix or the reason for none, and the test or run that covers it. Figures quoted from runs come from the schematic, from `signoff run signoff/cobble_bias.toml` at the corner named.

Findings on the architecture
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - After power-down pg is at vdd and nbias at vss. The pre-charge lifts vg past a release device that watches vg, the injector stops, and the op-amp, biased from the loop, has no current. The loop can rest at zero or recover only at tail-limited slew, 4 to 40 us.
     - blocks wakeup
     - The start-up releases on vr, which rises only when the resistor branch conducts. vcas and nbias are pre-charged with vg. The tail is boosted from the enable edge.
     - wake bench at every corner after 1 us, 20 ns, 100 ns, 300 ns and 1 ms of power-down, printing pg, vg, vr, nbias and the injector current where the pre-charge pulse ends. A release on vg, tried on a copy, still wakes within 1.18 us at the three corners, because nbias is pre-charged too. That planted fault therefore has no row that catches it yet and is listed in signoff/pending.
   * - 2
     - A Miller capacitor sized without the plant gain needs about 25 pF at 1 uA per input device, and slews at 0.08 V/us.
     - blocks wakeup
     - The pair runs at 0.25 uA a side with a 3 pF cap_cmim, and the tail is boosted tenfold during wake-up. The loop is stable in both states.
     - loop bench (the boosted state went with the boost, row W4).
   * - 3
     - The trim ladder sized without the loop factor k gives +33% to -30% and a worst residue of +-1.4%.
     - risks iout_trimmed
     - R_max, R_min and dR were set from the measured k (1.40 at tt) and then from the 32-code sweep of the whole circuit.
     - every bench prints the chosen code, code 0 and code 31 currents and the largest step.
   * - 4
     - Breaking the loop at pg drops the load of the source gates, so the margin reads about 10 degrees high at fast_hot.
     - false pass of stability
     - Loop gain by double injection at the op-amp output, every node keeps its load.
     - loop bench with measure.tian. The comparison with a closed-loop step at fast_hot was not run.
   * - 5
     - A second-stage sink biased from nbias follows pg, a negative conductance at pg that can move the pg pole into the right half-plane.
     - risks stability
     - The sink is biased from an enable-gated PMOS current that does not depend on the loop. The first cut showed that the nbias-biased sink also made a latched full-current state (doc/design_notes.rst).
     - loop bench at every corner. The design run with the sink gate held was not needed once the sink left nbias.
   * - 6
     - A diode-connected next-stage load cannot hold the outputs inside 0.55 to 0.8 V over supply and process.
     - risks function, wakeup
     - The load is sized for V_SG at most 0.5 V at ss, 0 C, 20 uA (40 um by 0.5 um, 4 fingers). Benches print each output's voltage. The trimmed rows hold the outputs at 0.55 and 0.8 V, and a row of the project's own holds them at 1.0 V, about the highest the function bench sees (1.01 V at fast_hot).
     - function and wake benches at every corner, row iout_trimmed_high_vout.
   * - 7
     - With the next-stage mirrors on the IP's source the active bench reads 113 uA.
     - risks active
     - The loads sit on a supply source of their own, and figures read only the IP's source.
     - active bench prints idd_ua (34.2 uA at tt) and load_ua (79.5 uA at tt).
   * - 8
     - The spread before trim used the wrong terms.
     - minor
     - The budget was recomputed with the kit's area scaling, the replica and the PMOS sources.
     - match bench prints untrimmed_code16_err_pct in every sample (sigma 1.1% over 30 samples at tt).
   * - 9
     - The cascode bias headroom at slow_cold, 0.90 to 0.94 V needed against 0.93 V available.
     - risks function at slow_cold
     - The measured V_ZTC is 0.43 to 0.46 V, far below the plan's estimate, and vcas is 0.67 V at slow_cold.
     - margins printed by the function bench (margin_bias_source_mv about 100 mV at slow_cold).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The rows specified on the extracted core (trimmed current, temperature coefficient, output mismatch, wake-up) can pass on the schematic core, while wiring capacitance and resistance move them.
     - release with a binding row unmet
     - cobble_core is drawn (layout/cobble_core.tcl) and listed with its layout in signoff/cobble_bias.toml, so every bench that instantiates it simulates its extracted netlist (capacitance only). Its own configuration passes DRC and LVS.
     - signoff run signoff/cobble_bias.toml and signoff run signoff/cobble_core.toml.
   * - R2
     - The tail boost has no control signal and no detector, so neither block would build it.
     - blocks wakeup
     - ztc_opamp and cobble_core have a boost port. The power-down cell drives it high for a timed pulse from the enable edge (0.6 to 1.7 us over the corners of the block bench).
     - wake bench. The boost and its port were taken out later (row W4).
   * - R3
     - Re-trimming at each output voltage hides the compliance error.
     - risks iout_trimmed
     - Every bench searches the code with all four outputs held at 0.675 V by a fixture, then opens the fixture (or moves it to vout) once the code is frozen.
     - benches/common/trim.inc, trimmed bench at vout 0.55, 0.8 and 1.0 V.
   * - R4
     - The ladder shorts segments with NMOS switches, so a high bit lowers R and raises the current, against the formula R = R_min + code x dR.
     - wrong trim direction for a user
     - A higher code gives more current, R = R_max - code x dR. This is written on the ladder schematic and in the pin table.
     - every bench prints trim_low_ua (code 0) and trim_high_ua (code 31). The comparison with the model is not built yet.
   * - R5
     - A short power-down can leave the one-shot unarmed, so the next wake-up has no pre-charge and no boost.
     - blocks wakeup
     - en low discharges both timing ramps directly through the buffered enable, in 5 to 15 ns.
     - wake bench with 20 ns, 100 ns and 300 ns of power-down besides 1 us and 1 ms.

Cases from the review of the first cut
--------------------------------------

The first cut met every locked row at the three corners on the schematic. A review then ran the short benches at the crossings of the specification's ranges, read the wake-up waveforms and the operating points, and found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The trim range runs out at ff with wcs passives (code 31, worst mismatch sample 3.5% off) and nearly at ss with bcs passives (code 3).
     - risks iout_trimmed_mismatch
     - Fixed strips 16.65 um and ladder strips 2.6 um. The fifteen crossings of MOS and resistor corners land on codes 4 to 27 (extracted core), so three sigma of local spread stays within codes 2 to 29. Every bench prints the step at the chosen code. The budget is in doc/design_notes.rst.
     - make trim-range (table in doc/design_notes.rst), the crossings ss_bcs_cold and ff_wcs_hot_low in every row of CI.
   * - C2
     - Phase margin falls to 49 deg at ss with bcs passives, boosted.
     - risks stability after extraction
     - RZ 68 um and a boost of three times the tail. At least 75 deg on the schematic at every signoff corner. On the extracted core, 71.4 deg alone and 69.3 deg in the whole circuit at ss_bcs_cold, 76.6 deg at the crossings.
     - loop bench (whole circuit, extracted core), stability_core row of signoff/cobble_core.toml, make crossings.
   * - C3
     - Benches stop at crossings (timestep too small at the trim drive, failed operating points), mismatch samples lose their value, and operating points converge only by the transient fallback.
     - a check that can't run
     - Plain DC sources on the trim pins with 50 fF of pin load, a bit-by-bit code search by operating points, nodesets for the power-down timers, weaker timer keepers and trtol=1. The remaining fallback notes are recorded in doc/design_notes.rst.
     - every run of signoff run signoff/cobble_bias.toml gives a value, make crossings.
   * - C4
     - The replica cascode is 128 mV out of saturation and the output cascodes 15 mV at fast_hot with the outputs at 0.55 V.
     - risks tempco and iout_trimmed
     - vcas from a diode of the unit's type at 0.41 of the unit density, so the units' V_DS follows vg, with wide cascodes in weak inversion. The units and output cascodes are saturated everywhere. The replica cascode stays 20 to 41 mV short, which the analysis in doc/design_notes.rst shows cannot be avoided at ff and 110 C.
     - margins bench and the stack_saturation row at every corner, outputs at 0.55 and 0.8 V, both supplies.
   * - C5
     - The crossings that bind are not run in CI.
     - a row unchecked where it binds
     - ss_bcs_cold and ff_wcs_hot_low are corners of signoff/cobble_bias.toml and cobble_core.toml. The other crossings run in make crossings.
     - signoff run, make crossings (results in doc/design_notes.rst).
   * - C6
     - Gate tunnelling current of the trim switches through the trim pins (150 nA at ff, 110 C, code 31) is not counted by the power-down bench.
     - risks pd_supply
     - Each trim bit is gated by the buffered enable inside the ladder, and each switch is sized for its own segment. The power-down bench adds the current drawn through the trim and enable pins, at the trimmed code and at code 31.
     - powerdown bench (idd_supply_na, idd_pins_na and the code 31 figures), pd_supply and pd_supply_every_corner rows.
   * - C7
     - With the IP's supply at 0 V and en high, the leg switches close and each output sinks 52 nA.
     - risks the next stage's idle current
     - The leg switches and the op-amp enable take the buffered enable ena, made on the IP's own supply. Only the power-down cell's input buffer sees the en pin.
     - powerdown bench (iout_unpowered_na), row pd_output_unpowered at every corner.
   * - C8
     - The planted release-on-vg fault is caught by no row.
     - a planted fault that proves nothing
     - Replaced by a start-up release device with its gate on vss, so the injector is never released. A release on vg was tried on a copy in the first cut and still woke within 1.18 us, because nbias is pre-charged too, so it was dropped. The layout fault leaves out the mirror's guard ring and ties.
     - [[fault]] mirror_ties_missing (measure.layout_rules) in signoff/cobble_core.toml. The start-up fault was replaced by [[fault]] precharge_held (function_tt) in signoff/cobble_bias.toml (row W5).
   * - C9
     - Every enable edge overshoots. The pre-charge holds vg at 0.62 to 0.73 V for about 300 ns, and the outputs peak at 2.6 to 3.8 times their final 20 uA after 20 ns to 1 ms of power-down. A clock generator or converter waking on this bias sees the spike, and the wakeup row only looks at the 1% band.
     - risks the next stage
     - No pre-charge of vg, so the loop's own source charges it at its final current. A weak PMOS holds the op-amp's first-stage output at vdd in power-down, so a long power-down no longer slows the next wake-up. Peak 1.5 to 4.6%, wake-up 0.84 to 1.14 us.
     - wake bench (peak_pct), project row wake_overshoot at every corner, trials in doc/design_notes.rst.

Cases from the review of the signed-off design
----------------------------------------------

A review of the signed-off design read the netlists, the drawn core and the waveforms, and ran copies of the benches under conditions that no bench set. The four cases below changed the loop and the core. T5 is the finding of the architecture review that the first case answers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A 240 mV supply step with 100 ns edges moves every output by -17.9% and +18.5% at tt, and 100 mV steps with 10 ns edges by 7.8 to 8.6%, because pg does not follow vdd within the loop's 1 us.
     - risks the next stage on a shared supply
     - The op-amp drives pg through a diode MPD matched to the sources, fed by an NMOS mirror from a second stage, so V_SG is set by a current. The leg switches moved to the unit sources, which took the enable's edge off the unit drains.
     - supply_step bench at every corner, rows step_dev (3%) and fullstep_dev (8%). Loop, wake and start-up benches at every corner.
   * - S2
     - After 10 us at 0.7 or 0.5 V the outputs overshoot once the supply returns.
     - risks the next stage after a brown-out
     - A detector in the power-down cell compares vcas with pg, the gate and drain of MNTC. While the output stage lacks headroom it turns M6 off and holds the pre-charge pulse on, so the pulse runs again after the supply returns (row E1). Ten attempts are recorded in the design notes (Brown-out overshoot); a current limit in the output stage broke the temperature coefficient at 110 C and was taken out.
     - supply_step bench, row brownout_peak at every corner and in make crossings. Wake, start-up, loop, margins and trimmed benches at every corner.
   * - S3
     - At ss with bcs passives and 1.08 V the thick-oxide leg switch between unit and cascode has V_GS 1 mV above V_th and drops 110 mV, so the supply sets the units' V_DS.
     - risks iout_trimmed and supply
     - The switch sits at the unit's source with its gate at the full supply. It drops at most 1.7 mV.
     - margins bench prints every switch's V_DS and its margin V_GS - V_th - V_DS. stack_saturation row.
   * - S4
     - The replica cascode is 20 to 41 mV short of saturation at every corner, and the box coefficient rose to 96 ppm/C at fast_hot.
     - risks tempco
     - A resistive level shift from the replica cascode's drain to the replica unit's drain sets vg below the cascode's drain, and RHEAD keeps the resistor source's V_DS equal. The trim switches were widened six times, because at high codes their on-resistance tilted the coefficient.
     - stack_saturation row at 20 mV over the units, cascodes, replica cascode, replica source and switches. Row tempco_50 (50 ppm/C) on the extracted core at every corner.
   * - T5
     - Holding pg with capacitance costs the loop: about 5 pF for a 5% full-range figure takes the margin to about 43 deg.
     - breaks stability or wakeup
     - No capacitance on pg, vcas or nbias. The low-impedance drive of S1 holds pg, and the loop was checked again with it.
     - loop bench and the stability_core row of signoff/cobble_core.toml. supply_step, wake and startup benches at every corner.

Cases from the review of the supply mend
----------------------------------------

A review of the supply mend ran the margins deck at ss with bcs passives at both ends of the trim range and at both ends of the temperature range, and the loop bench at codes 0 and 31. The cases below changed the loop's sources and the op-amp's output stage.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At ss with bcs passives, 1.08 V and 110 C, code 31 (37 uA outputs), RHEAD and the sources take so much headroom that pg falls to 0.21 V. MNT and MNTC of the op-amp's output stage are left without V_DS, vr stands 17 to 20 mV below vg and the model row reads 5.15%. At the chosen code MNT is already 45 mV and MNTC 31 mV short at that corner.
     - breaks model, risks iout_trimmed
     - The sources MPR, MPS and MPD are 20 um wide (MPC and MPB 4 um), which lowers their V_SG and raises pg. MND, MNT and MNTC are 3, 12 and 4 um wide, so MNT's V_DSsat stays below MNTC's source at ff and 110 C and MNTC keeps its V_DS at ss and 0 C. MNC1 went to 9 um to share the mirror's margin between units and output cascodes at 110 C.
     - margins bench at codes 0 and 31 at 0 and 110 C, project row loop_error (2 mV) at every corner, both supplies. Model row at every corner. Trials in doc/design_notes.rst (Loop out of regulation at code 31 at ss with bcs passives).
   * - L2
     - stack_saturation read each corner only at its own temperature, and not the op-amp's output stack or the cascode bias source. The output cascode kept 15.7 mV at ss with bcs passives and 110 C, and MNT was short at the chosen code.
     - false pass of stack_saturation
     - The margins bench reads every device of the replica and output stacks, M6, MND, MNT, MNTC, MPD and MPC at 0 and 110 C at the chosen code.
     - stack_saturation row at 20 mV at every corner, both supplies and both output voltages.
   * - L3
     - With the stronger sources and without the cascode on MNT, the boosted operating point of the loop bench settled in a second state with vr at 0.91 V and 99 uA per output. The tail, biased from the loop, grows with the loop current, and the 1 um loads M3 and M4 then pull d1 down to the tail, so the pair sits in triode and o1 stays low.
     - blocks start-up and regulation
     - M3 and M4 are 2 um by 1 um and M6 20 um by 1 um, four times the old W/L at the same ratio, so the pair keeps its drain voltage at a tail several times its normal current. MNTC limits the output stage's current as before.
     - loop bench at the chosen code and at codes 0 and 31, every corner, and in make crossings, where 2 um long loads still let the state form at fs_hot_low and ss_wcs_hot_low. The boosted state is gone with the boost (row W4).
   * - L4
     - The phase margin was checked only at the chosen code. The trim search and the model use codes 0 and 31, where the loop current and so the plant gain differ by up to a factor of two.
     - risks stability
     - The compensation capacitor is 55 um square (4.5 pF) with a 30 um RZ.
     - loop bench at codes 0 and 31 as well. pm_deg is the least of the three states.

Cases from the review of the start-up and the first wake-up
-----------------------------------------------------------

A review of the design that regulates at every code reran the function bench with the outputs read from the enable edge, held a power-down for 10 ms, and read the start-up waveforms. No bench had set the first enable after power-on or a settled power-down. The cases below changed the op-amp, the start-up cell and the power-down cell, and took out the tail boost that rows 1, 2, R2, R5, C2, T5, L3 and L4 mention.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The first enable after power-on settles in 3.0 to 6.1 us at the five corners. The supply ramp pulls o1 to vdd through the compensation capacitor, M6 is off, and the op-amp's tail, biased from the loop, brings o1 down at 0.08 V/us. The function bench passes because it reads the current 17 us after the edge.
     - breaks wakeup
     - o1 is a port of the core, held at vdd in power-down by a weak PMOS and tied during the enable pulse to a diode-connected copy of M6 (eight times, at its drawn finger width) fed through an rppd resistor. At the end of the pulse o1 is 3 to 30 mV from its working value.
     - wake bench, first enable after a 10 us supply ramp with en low (settle_first_us), under the wakeup and wake_overshoot rows at every corner, and in make crossings.
   * - W2
     - After 10 ms of power-down at ff_wcs_hot_low o1 has drifted from 0.73 to 0.96 V and the next wake-up takes 1.65 us, against 0.82 us after the 1 ms that the wake bench used.
     - risks wakeup
     - The same hold and pre-charge of o1, so every node has a defined state however long the power-down.
     - wake bench, enable from the operating point with en low (settle_settled_us), under the wakeup and wake_overshoot rows.
   * - W3
     - Start-up after a 1 us ramp dwells 3.1 to 7.1 us (9.07 us at fs_hot_low). The injector and its release device form a second loop on vr that oscillates at about 12 MHz, and at ff_wcs_hot_low the release device already wins at vr = 42 mV and leaves the outputs at 2 uA.
     - risks startup, a limit cycle
     - A latch (MHYS and MREL2) holds the release until vr falls 44 to 56 mV below the release level, which is 0.14 to 0.33 V against 0.41 to 0.50 V working. The pulse's replica sets o1, so the op-amp holds the loop when the injector lets go.
     - startup bench after 1 us and 100 us ramps, own row startup_2us (2 us) at every corner, make crossings, and the waveforms read at every corner and crossing (design notes, Slow first wake-up, start-up dwell and a limit cycle of the injector). Not fully met: at fs_cold_high, after a power-down of 1 ms or more, su returns once for 40 ns before its final release; no run shows a further cycle.
   * - W4
     - The op-amp's tail takes its bias from the loop, so it has none while the loop is not running, and the tail boost after the pulse made the loop overshoot by 18 to 28% at the cold corners once o1 was pre-charged.
     - risks wakeup and wake_overshoot
     - Until su is released MINB feeds the tail's bias diode, and during the pulse pg and so nbias follow the replica, not the loop's error. The boost, its timer and the op-amp's boost switch are taken out. Once su is released the tail follows pg again, which is then within 40% of its working current.
     - loop bench (one state at the chosen code and codes 0 and 31) and wake bench at every corner.
   * - W5
     - With the weaker injector, a start-up that is never released leaves the function row at 4.8% at tt, inside its 5%, and the planted fault aimed at function_tt no longer fails it (9.1% at fast_hot, where the injector is strongest).
     - a planted fault that proves nothing
     - Replaced by precharge_held, in which the replica's switches take the enable instead of the pulse, so the fault now tests the new pre-charge.
     - [[fault]] precharge_held (function_tt) in signoff/cobble_bias.toml.

Cases from the review of the supply events
------------------------------------------

A review of the design with the o1 pre-charge ran the supply-step bench at every corner and crossing and read the op-amp's output stage through the dips and steps.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - After 10 us at 0.7 or 0.5 V the outputs overshoot by 29 to 180% at the five corners and up to 242% at the crossings. Below about V_SG of the sources plus 0.25 V MNTC and MNT leave saturation, the op-amp drives M6 to about twice its current, and on the return o1 follows vdd through the compensation capacitor, so M6 keeps that current for 0.3 to 0.5 us.
     - breaks brownout_peak
     - MHD compares vcas with pg, the gate and drain of MNTC, against the weak MHU, so the trip follows MNTC over process and temperature. While tripped, MBR holds the pre-charge pulse on and MHO holds o1 at vdd, so M6 is off. A copy of the start-up injector on pg latched the detector in regulation at ss_bcs_cold and was taken out.
     - supply_step bench, row brownout_peak at every corner and in make crossings; margins bench (loop_error at codes 0 and 31, 0 and 110 C) for a trip in regulation; the dip waveforms read at fs_hot_low and sf_cold_high. Not met: in a 0.7 V dip the pulse restarts five to seven times at fast_hot and at the sf and fs crossings, and the outputs settle up to 3.3 us after the return (fs_hot_low), which no row bounds.
   * - E2
     - The drawn core adds 1.0 to 1.2 points to the 100 mV steps (4.96% at slow_cold against 3.79% on the schematic), and even the schematic misses 3%.
     - breaks step_dev
     - The share is wire capacitance spread over many nets, o1 the largest part. MFEED, a PMOS gate capacitor of 5 um by 4 um from vdd to nt, lets MNTC take less from pg on an edge and cancels the second stage's share. o1's tracks were not moved.
     - supply_step bench at every corner and in make crossings (step_dev, fullstep_dev); extracted netlist rerun with coupling capacitors taken out (design notes, Layout share of the 100 mV steps); loop bench and stability_core for the margin.
   * - E3
     - make crossings found the output cascode at ss_wcs_hot_low with outputs at 0.55 V 15.4 mV from saturation.
     - risks iout_trimmed
     - No change in this review. The row has been met in make crossings since the loop was resized to regulate at every code (design notes, Loop out of regulation at code 31), with 24.3 mV at ss_wcs_hot_low and 22.5 mV at worst (ff_bcs_cold_high) in the last run.
     - margins bench, stack_saturation at 0 and 110 C, at every corner and in make crossings.

Cases from the review of the gate pre-charge, operating points and run time
---------------------------------------------------------------------------

A review of the signed-off design read the wake bench's loop nodes at every corner, the run logs of every bench and the time of a fresh-clone CI run, and tried the README's set-up on a machine with only numpy installed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The specification's fifth block pre-charges the gate node, but the overshoot mend had removed the vg pre-charge, so vg charged from the loop's own current.
     - departs from the specification
     - MVR, a diode of two unit fingers, joins vg through its source switch during the pulse and draws about 0.6 to 0.96 of the working density from RVP, so vg starts from the replica's own V_GS. It lowers the enable overshoot at fast_hot and leaves the wake-up within 0.05 us of where it was.
     - wake bench at every corner (rows wakeup, wakeup_07, wake_overshoot); the datasheet's wake plot shows vg and o1 from the enable edge.
   * - G2
     - The wake-up is 0.58 to 1.20 us at the five corners, against the 0.7 us of an own row, after every power-down time and at the first enable.
     - misses wakeup_07
     - Not met. At the wcs corners the o1 replica ends the pulse 16 to 30 mV above its working value and the loop needs 0.5 to 0.75 us after the pulse. Five trials are recorded (design notes, Gate pre-charge and the 0.7 us wake-up). The row is on signoff/pending with its figures.
     - wake bench, row wakeup_07 at every corner; wake_overshoot tightened to 10%.
   * - G3
     - Short power-downs, short enable pulses and an enable while the supply still ramps were never run.
     - risks wakeup
     - The wake bench adds 50 ns of power-down and a 150 ns enable pulse with 200 ns of power-down after it, both under the wake-up rows, and an enable edge halfway up a 2 us supply ramp (row wake_midramp, 2 us from the supply reaching 95%).
     - wake bench at every corner and in make crossings.
   * - G4
     - A falling enable edge draws 42 uA for about 2 ns at fast_hot and lifts the outputs to 24 to 30 uA, with no cause traced.
     - risks the next stage
     - The ramp reset took en_n, which rises before ena falls, so the pulse gate fired for about 7 ns on every falling edge. It now takes ena turned back by an inverter. On the series ladder of that time the edge still drew supply current for about 5 ns, at the time M5 pulls pg to vdd on the fast_hot waveform, and the outputs rose for about 2 ns while vcas was pulled down through the cascodes' gate-drain capacitance. The datasheet gives the present figures (Power-down and wake-up).
     - wake bench, figures pd_edge_peak_ua and pd_edge_charge_pc at every corner; no row bounds them.
   * - O1
     - Every bench converged its operating points only by ngspice's transient fallback, at every corner, so nodes could be left unsettled and each point cost about 4 s.
     - risks every row
     - ena and en_n got nodesets at their enabled state, the logic nodesets follow the run's supply, o1 lost its nodeset and itl1 is 400. The model bench walks its points in one dc sweep. Not fully met: 47 of 250 plain-deck runs still fall back once or more, at ss_bcs_cold and slow_cold after the search, in margins at tt and 1.08 V, and in 6 of 30 mismatch samples, where Newton drives nz past the rppd model's vmax (design notes, Operating points by Newton iteration and the run time).
     - signoff run signoff/cobble_bias.toml notes each bench that still falls back; the run logs name the failing operating points.
   * - O2
     - A 200-sample run at tt lost 1 to 4 samples to a failed transient operating point.
     - risks mismatch
     - The operating points above. signoff sim signoff/cobble_bias.toml match --samples 200 gave a value in all 200 samples, 51 of them with an operating point from the fallback, and 0.63% of sigma.
     - the 200-sample run, recorded in the design notes; CI runs 30 samples.
   * - T1
     - A fresh-clone CI run took 34.5 minutes on 8 cores, past the 30-minute aim.
     - risks CI
     - The operating points (O1) and the model bench's sweep cut the sign-off of cobble_bias to about 6 minutes on 8 cores with every corner, sample, case and row. The faults stay on their rows, and trim_bits_exchanged still moves the model's figure (1.67 to 2.50% with the quarter ladder).
     - .ci/run on a fresh clone, its time given as a benchmark in the closing note, not a timed test.
   * - U1
     - On a machine with only numpy, make test stopped without pytest and make signoff stopped at the model bench without scipy, since only .ci/run installed the packages.
     - blocks set-up
     - requirements.txt pins every package that the project imports, make python-packages installs it into the python3 on PATH, and make signoff, make test and the other Python goals depend on it. .ci/run uses the same list. A test checks that the list matches the project's imports.
     - tests/test_requirements.py; on a fresh clone with an empty HOME and a fresh virtual environment without any package, make test (246 passed) and make signoff (both configurations whole, cobble_bias OPEN on wakeup_07 alone, cobble_core PASS).

Cases from the trim step row
----------------------------

The row trim_step_pct, added to the sign-off, found one case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Series ladder: 1.91 to 2.86% beside the chosen code, against the specification's 1.6%.
     - minor
     - Quarter ladder: 1.34 to 1.50% at tt, slow_cold and fast_hot. ss_bcs_cold and ff_wcs_hot_low stay pending.
     - trim_step_pct, function bench.
