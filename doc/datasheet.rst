cobble-bias datasheet
=====================

cobble-bias is a bias-current IP for IHP SG13G2. It sinks four 20 uA currents that hold within 5% over process, a 1.08 to 1.32 V supply and 0 to 110 C after one trim at 27 C and 1.2 V. An enable pin powers it down to about 100 nA. It wakes within 1.2 us with at most 0.7% of overshoot at the five sign-off corners, and within 1.4 us at the crossings, where a short power-down gives up to 16.3% of overshoot (ff_bcs_cold_high, after 20 ns). These figures are from signoff run signoff/cobble_bias.toml and make crossings, extracted core.

The current comes from zero-temperature-coefficient (ZTC) biasing. An op-amp holds the voltage across an rppd resistor equal to the gate voltage of a diode-connected sg13_lv NMOS replica, so the loop current is V_G / R. The op-amp sets the sources' gate voltage pg through a current into a diode matched to them, so pg follows the supply by itself and a supply step does not reach the outputs through the loop's bandwidth. The replica runs just above its ZTC point, where V_G rises with temperature at the resistor's own rate, so V_G / R is flat to first order. Four cascoded copies of the replica, each of two units placed common-centroid with it, are the outputs. A resistive level shift keeps the replica's cascode saturated, and each leg has a thick-oxide switch at its unit's source. A 5-bit code on pins trims R once per die.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - one supply domain
   * - en
     - input
     - CMOS, read at vdd / 2
     - high runs, low powers down. Only the enable buffer sees the pin, so an unpowered IP keeps its outputs off whatever en does.
   * - trim0 to trim4
     - input
     - CMOS, read at vdd / 2
     - trim code, trim4 most significant, static while en is high. A higher code gives more current. The pins drive only small logic gates, which are gated inside by the buffered enable.
   * - iout0 to iout3
     - output
     - 0.55 to 0.8 V
     - 20 uA sinks, each into the next stage's PMOS mirror

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
     - Note
   * - supply vdd
     - 1.08 to 1.32 V
     - 
   * - temperature
     - 0 to 110 C
     - 
   * - output voltage
     - 0.55 to 0.8 V
     - the outputs work to 1.0 V (own row iout_trimmed_high_vout)
   * - output load
     - a diode-connected PMOS mirror and 1 pF each
     - the benches use sg13_lv_pmos 40 um by 0.5 um on its own supply
   * - logic drive
     - 1 kOhm and 50 fF per pin
     - as in every bench

Trim procedure
--------------

The code is searched once per die at 27 C and 1.2 V, with every output held at 0.675 V and en high. The search sets one bit at a time from trim4 down, each time keeping the bit where the mean output current stays at or below 20 uA. It then compares the code found with the next one up and keeps the nearer to 20 uA. The ladder is built in quarters of eight codes, each with a step of its own: about 1.45% over codes 8 to 23, where the typical dies land, and about 2.05% in the two end quarters. The step beside the chosen code is 1.34 to 1.50% at tt, slow_cold and fast_hot, and 1.91% at ss_bcs_cold and 2.10% at ff_wcs_hot_low, where the specification's 1.6% is missed. Over the fifteen crossings of MOS and resistor corners (make trim-range) the code lands between 1 and 30, and code 31 gives at least 1.669 times the current of code 0, so a die at the ss/bcs or ff/wcs end that local spread pushes beyond them takes code 0 or 31 and keeps the rest of its error. Every bench of the sign-off runs this search on its own die before it measures, so every figure below is after trim unless it is marked otherwise.

Power-down and wake-up
----------------------

With en low, the buffered enable opens the mirror's leg switches (thick-oxide NMOS), turns off every source of the loop by pulling pg to vdd, and discharges vg, vcas and nbias. The trim bits and the op-amp's second stage are gated by the same buffered enable. A weak PMOS holds the op-amp's first-stage output o1 at vdd, so every node has a defined state however long the power-down lasts and at the first enable after power-on.

A rising enable edge releases the loop and starts a one-shot pulse of 0.28 to 0.45 us at the five corners (0.19 to 0.54 us at the six crossings). During the pulse a current of about 1 uA pre-charges vcas, a diode of two unit fingers beside the replica pre-charges vg to about the replica's own V_GS, and o1 is tied to a diode-connected copy of the op-amp's second stage (eight times M6, fed through an rppd resistor). This brings o1 to within 3 to 30 mV of its working value by the end of the pulse. The start-up cell pulls pg down and feeds the op-amp's tail until vr reaches a third to two thirds of its working value, and a latch keeps it released unless vr falls again by about 50 mV. When the pulse ends the loop takes over, and the outputs settle within 1% in 0.57 to 1.20 us at the five corners with at most 0.7% of overshoot, and in up to 1.35 us with up to 16.3% of overshoot (ff_bcs_cold_high, after 20 ns of power-down) at the crossings. The same holds after a power-down of 20 ns to 1 ms, after a 150 ns enable pulse and at the first enable after power-on. The wake-up misses the project's 0.7 us row at slow_cold and ff_wcs_hot_low and at three crossings. An enable that rises halfway up a 2 us supply ramp settles within 0.80 us of the supply reaching 95%. With en tied high the outputs settle within 1% at most 0.97 us after a 1 us supply ramp reaches 95% of its final value (1.19 us at the crossings), at most 1.81 us after a 10 us ramp, and before a 100 us ramp reaches 95%. A falling enable edge draws a peak of 61 to 177 uA from the supply (0.83 to 2.40 pC in the 100 ns after the edge) at the code that the search chooses at each corner. Where trim3 or trim4 is set, most of it charges the gates of the trim ladder's 300 um group and half switches, which the ladder's gate logic drives high in power-down, so the figure depends on trim3 and trim4: 0.83 pC at ss_bcs_cold with code 1, where neither is set, and 2.25 and 2.40 pC at fast_hot (code 14) and ff_wcs_hot_low (code 30). These figures are from signoff run signoff/cobble_bias.toml and make crossings on the extracted core with the other cells on their schematics, the 10 us ramp from one signoff sim run of the startup bench at the five corners on the circuit before the vg pre-charge.

Supply steps and brown-outs
---------------------------

The outputs hold through supply steps inside the range. The supply-step bench trims the die, keeps en and the trim pins on the stepped supply, and steps the supply by 100 mV with 10 ns edges at both ends of the range and over the full range with 100 ns edges. The rows step_dev and fullstep_dev in the table below give the largest deviation from the final current, and step_settle_us in the bench's output the time back within 1%.

A brown-out is held off like a power-down. When the supply falls so far that the op-amp's output stage loses its headroom (vcas - pg above a threshold that follows MNTC), a detector in the power-down cell turns the op-amp's second stage off and keeps the pre-charge pulse on. In a dip to 0.7 V the outputs fall to 3 to 12 uA, and at fast_hot and at the sf and fs crossings the pulse restarts every 1 to 3 us, so they follow a sawtooth. In a dip to 0.5 V they fall below 4 uA. When the supply returns the detector lets go, the pulse runs once more, and the outputs settle within 1% in 0.5 to 1.0 us at the five corners and in up to 3.3 us at the crossings (fs_hot_low). After 10 us at 0.7 or 0.5 V and a return in 100 ns they exceed their final current by at most 0.1% at the five corners and 3.6% at the crossings (ff_bcs_cold_high). These figures are from signoff run signoff/cobble_bias.toml and make crossings, extracted core.

.. image:: plot_fullstep.png

Outputs and supply through the full-range step at every corner, extracted core.

Electrical characteristics
--------------------------

.. include:: datasheet_results.rst

Before trim
-----------

The trim transfer comes from the model bench's block run at each corner of the same sign-off run (27 C, 1.2 V, outputs at 0.675 V, extracted core, other cells schematic). These figures are before trim.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 16
     - Code 31
     - Chosen code
     - Step beside it
   * - tt
     - 15.34 uA
     - 20.11 uA (+0.5%)
     - 25.98 uA
     - 16
     - 1.45%
   * - slow_cold
     - 15.21 uA
     - 19.80 uA (-1.0%)
     - 25.39 uA
     - 17
     - 1.34%
   * - fast_hot
     - 15.59 uA
     - 20.61 uA (+3.0%)
     - 26.86 uA
     - 14
     - 1.50%
   * - ss_bcs_cold
     - 19.72 uA
     - 25.80 uA (+29.0%)
     - 33.33 uA
     - 1
     - 1.91%
   * - ff_wcs_hot_low
     - 11.89 uA
     - 15.65 uA (-21.8%)
     - 20.26 uA
     - 30
     - 2.10%

The largest step of any of these sweeps is 2.21% (codes 23 to 24 at fast_hot). make trim-range sweeps the fifteen crossings of MOS and resistor corners, and the chosen codes there run from 1 to 30 (table in doc/design_notes.rst).

Plots
-----

.. image:: plot_temperature.png

Output current against temperature at the chosen code, the whole circuit and the model, at every corner and both supplies.

.. image:: plot_trim.png

Trim transfer at 27 C and 1.2 V, outputs at 0.675 V, at every corner (transistors, before trim).

.. image:: plot_supply.png

Output current against supply at the chosen code, at every corner, at 0 C and 110 C.

.. image:: plot_wake.png

Wake-up after 1 us of power-down, normalised to the final current, and below it vg (pre-charged by the diode beside the replica) and o1 (pre-charged from the replica of M6) against their working values.

Behavioural model
-----------------

model/cobble_bias.va models the IP from temperature, supply, trim code and enable to the four outputs and the supply current. Its equations and the block runs that give its parameters are in doc/model.rst. The model bench fits it at each corner and compares it with the whole circuit at 12 temperatures, both supplies and three codes. In the sign-off run the largest difference is 1.10% (ss_bcs_cold, model against extracted core) against the 2% of the model row, and the model and the transistors both give more current at higher codes. The model has no mismatch and a first-order wake-up, so it does not show the overshoot.

Layout
------

The core (op-amp, loop and mirror) is drawn by layout/cobble_core.tcl and measures 102.15 um by 147.68 um (15,118 um2 in signoff run signoff/cobble_core.toml). The mirror's nine units sit in one row (A B C D R D C B A) between dummies, in a guard ring with substrate ties. The start-up, trim ladder and power-down cells are not drawn yet. Their schematics carry estimated wire loads.

.. image:: layout_cobble_core.png
