# cobble-bias

cobble-bias is a bias-current IP for IHP SG13G2. It sinks four 20 uA currents that hold within 5% over process, a 1.08 to 1.32 V supply and 0 to 110 C after one trim, and it powers down to about 100 nA between bursts of the block it feeds.

The current comes from zero-temperature-coefficient (ZTC) biasing. An op-amp holds the voltage across an rppd resistor equal to the gate voltage of a diode-connected sg13_lv NMOS replica, so the loop current is V_G / R. The replica runs at 10 uA, just above its ZTC point, where V_G rises with temperature at the resistor's own +170 ppm/K, so V_G / R is flat to first order. Four cascoded copies of the replica, placed common-centroid with it, are the outputs. A 5-bit code on pins trims R once per die. The core (op-amp, loop and mirror) is drawn in Magic and measures 102.2 um by 147.7 um (15,118 um2 in `signoff run signoff/cobble_core.toml`).

## Block diagram

```
 vdd ───────┬──────────────┬───────────────┬─────────────────────┐
       ┌────┴────┐   ┌─────┴─────┐   ┌─────┴──────┐         ┌────┴─────┐
 en ──►│powerdown├──►│ ztc_loop  │◄──┤ ztc_opamp  │◄── vr   │ startup  │
   │   │pulse, pd│   │ P sources │pg │ NMOS pair  │◄── vg   │ injects  │
   │   │ o1 pre  ├──►│ rppd R    ├──►│ o1, en     │         │ pg nbias │
   │   └──┬──┬───┘   │ vcas bias │   └────────────┘         └────┬─────┘
   │      │  │       └──┬───┬────┘                               │ pg
   │      │  │          │vr │vg, vcas                            │
   │      │  │   ┌──────┴┐ ┌┴──────────────────────────┐         │
 trim[4:0]──►│   │ trim  │ │ ztc_mirror                │         │
   │      │  │   │ ladder│ │ A B C D R D C B A units   ├──► iout0..iout3
   └──────┼──┼──►│       │ │ cascodes on vcas, legs cut│
          │  │   └───┬───┘ │ by thick-oxide switches   │
 vss ─────┴──┴───────┴─────┴───────────┴───────────────┴───────────
```

| cell | view | contents |
|---|---|---|
| cobble_bias | SPICE, spice/cobble_bias.spice | cobble_core, startup, trim_ladder, powerdown |
| cobble_core | SPICE, spice/cobble_core.spice, and layout, layout/cobble_core.tcl | ztc_opamp, ztc_loop, ztc_mirror, drawn as one cell of 15,118 um2 |
| ztc_opamp | xschem | NMOS pair in weak inversion (0.25 uA a side), PMOS mirror load, PMOS second stage into a cascoded NMOS mirror that sinks 10 uA from a diode matched to the sources, so pg follows vdd; 4.5 pF cap_cmim from the first-stage output o1 to vdd with an rppd zero resistor; o1 is a port of the core for its pre-charge; MFEED, a gate capacitor from vdd to nt, cancels the second stage's share of a supply step |
| ztc_loop | xschem | matched PMOS sources (20 um by 4 um) for the replica and the resistor, eight fixed rppd strips, a head resistor that matches the sources' V_DS, a cascode bias that follows vg, op-amp bias branch |
| ztc_mirror | xschem | nine equal units (W 4.7 um, L 5 um) with weak-inversion cascodes and thick-oxide leg switches at the unit sources, replica in the middle with a resistive level shift that keeps its cascode saturated |
| trim_ladder | xschem, typed out by cells/trim_ladder_sch.py | four groups of rppd strips, one for each quarter of the codes: trim4 and trim3 pick a group through nested thick-oxide switches and short the other three, and trim2..trim0 short 4, 2 and 1 unit strips of it; steps of about 1.45% in the middle quarters and 2.05% at the ends, every switch gated by the buffered enable |
| startup | xschem | weak pull-up, injectors of a few uA into pg and about 0.5 uA into nbias, released by vr through a latch with hysteresis |
| powerdown | xschem | enable buffer (the only load on the en pin), power-down switches, o1 held at vdd in power-down, a one-shot pulse on the enable edge that pre-charges vcas, pre-charges vg from a diode at the unit's density and sets o1 from a replica diode of the op-amp's second stage, and a headroom detector that holds o1 at vdd and the pulse on through a brown-out |

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply |
| en | input | CMOS, vdd | high runs, low powers down. Only the enable buffer sees it, so an unpowered IP keeps its outputs off whatever en does. |
| trim0..trim4 | input | CMOS, vdd | trim code, trim4 most significant, static while en is high. A higher code gives more current, in steps of about 1.45% over codes 8 to 23 and about 2.05% below and above. Each pin drives two small logic gates, gated inside by the buffered enable. |
| iout0..iout3 | output | 0.55 to 0.8 V | 20 uA sinks, each into the next stage's PMOS mirror |

## Results

The figures below come from the run `signoff run signoff/cobble_bias.toml` in the checkout on the circuit as it stands, with the core (op-amp, loop and mirror) simulated from its extracted layout (capacitance only) and the start-up, trim ladder and power-down cells from their schematics, every block on transistors. signoff labels such rows "met on the schematic" because three cells are still schematic. The stack_saturation and loop_error rows are the exception, because their bench wires the core's leaves from their schematics to read device margins. The worst value over five corners is shown: tt (1.2 V, 27 C), slow_cold (ss, wcs passives, 1.08 V, 0 C), fast_hot (ff, bcs passives, 1.32 V, 110 C), ss_bcs_cold (ss, bcs passives, 1.08 V, 0 C) and ff_wcs_hot_low (ff, wcs passives, 1.08 V, 110 C). The mismatch rows use 30 fixed-seed samples at tt. Every bench trims its own code at 27 C and 1.2 V with the outputs held at 0.675 V, so every current figure is after trim except the untrimmed spread below.

| row | limit | worst | where | view |
|---|---|---|---|---|
| function (supply ramp, enable, trimmed code) | at most 5% | 0.93% | ff_wcs_hot_low | extracted core |
| output current after trim, 0 to 110 C, outputs at 0.55 and 0.8 V | at most 5% | 1.40% | ff_wcs_hot_low, 1.32 V, 0.55 V | extracted core |
| the same, each mismatch sample trimmed on its own | at most 5% | 2.33% | tt sample 26, 1.32 V, 0.55 V | extracted core |
| the same, outputs at 1.0 V (own row) | at most 5% | 1.09% | tt, 1.08 V | extracted core |
| temperature coefficient, box method | at most 300 ppm/C (stretch 120, own row 50) | 41.6 ppm/C | ff_wcs_hot_low, 1.08 V, 0.55 V | extracted core |
| supply sensitivity, 1.08 to 1.32 V | at most 2% | 0.16% | slow_cold, 0 C | extracted core |
| step of the output current beside the trimmed code, 27 C and 1.2 V (own row) | at most 1.6% | 2.10%, missed at ff_wcs_hot_low (code 30) and ss_bcs_cold (1.91%, code 1), 1.34 to 1.50% at tt, slow_cold and fast_hot | ff_wcs_hot_low | extracted core |
| output-to-output mismatch, sigma | at most 1% (stretch 0.5%, missed) | 0.66% | tt, 30 samples | extracted core |
| wake-up to 1% after a 10 ns enable edge, after 20 ns to 1 ms of power-down, after a 150 ns enable pulse, after a settled power-down and at the first enable after power-on | at most 2 us | 1.20 us | ff_wcs_hot_low, settled power-down | extracted core |
| the same, own row | at most 0.7 us | 1.20 us, missed (0.57 to 0.62 us at tt, fast_hot and ss_bcs_cold, 1.04 us at slow_cold) | ff_wcs_hot_low | extracted core |
| peak output after an enable edge, above final (own row) | at most 10% | 0.64% | ss_bcs_cold | extracted core |
| wake-up with the enable edge halfway up a 2 us supply ramp, from the supply at 95% (own row) | at most 2 us | 0.80 us | ff_wcs_hot_low | extracted core |
| power-down supply current, pins included | at most 300 nA | 157 nA | fast_hot (every corner run) | extracted core |
| power-down output current | at most 5 nA | 1.42 nA | fast_hot (every corner run) | extracted core |
| output current with the IP unpowered and en high (own row) | at most 5 nA | 1.42 nA | fast_hot | extracted core |
| active supply current, outputs excluded | at most 72 uA | 37.2 uA (37.6 uA at fast_hot) | tt | extracted core |
| loop phase margin at the chosen code and codes 0 and 31 | at least 45 deg | 65.8 deg | ss_bcs_cold, code 0 | extracted core |
| start-up after 1 us and 100 us supply ramps | at most 10 us | 0.97 us | ff_wcs_hot_low, 1 us ramp | extracted core |
| the same, own row | at most 2 us | 0.97 us | ff_wcs_hot_low, 1 us ramp | extracted core |
| least margin of every device in the replica, output and op-amp output stacks and the cascode bias source, 0 and 110 C (own row) | at least 20 mV | 22.1 mV | ff_wcs_hot_low, 1.08 V, 0.55 V (MNT) | schematic core |
| loop error vr - vg at codes 0 and 31, 0 and 110 C (own row) | at most 2 mV | 0.68 mV | tt, 1.08 V | schematic core |
| 100 mV supply steps, 10 ns edges (own row) | at most 3% | 2.54% | ss_bcs_cold | extracted core |
| 1.08 to 1.32 V supply steps, 100 ns edges (own row) | at most 8% | 4.84% | ss_bcs_cold | extracted core |
| output peak after 10 us at 0.7 or 0.5 V (own row) | at most 20% | 0.09% | ff_wcs_hot_low | extracted core |
| Verilog-A model against the whole circuit, 0 to 110 C, both supplies, chosen code and codes 0 and 31 | at most 2% | 1.10% | ss_bcs_cold | model against extracted core |
| higher code gives more current, model and transistors (own row) | 1 | 1 | every corner | model against extracted core |

Every row is met but two of the project's own rows, wakeup_07 (0.7 us for the wake-up) and trim_step_pct (1.6% for the step beside the trimmed code), so this run ends in SIGNOFF OPEN with both on signoff/pending. The trim ladder steps about 1.45% in its middle quarters, where the tt, slow_cold and fast_hot dies land, and about 2% in its end quarters, where the ss_bcs_cold and ff_wcs_hot_low dies land: 31 steps of 1.6% cannot cover the +-25% range (design notes, Trim steps above 1.6%). At slow_cold and ff_wcs_hot_low the pre-charge of o1 from its replica ends 16 to 30 mV above the working value, and the loop needs 0.5 to 0.75 us more (design notes, Gate pre-charge and the 0.7 us wake-up). The 100 mV steps are met since the core has MFEED, a gate capacitor from vdd to the op-amp's output-stage node nt (design notes, Layout share of the 100 mV steps), and the brown-out peak since the power-down cell has a headroom detector (design notes, Brown-out overshoot). The output-to-output mismatch misses its 0.5% stretch bar, which is not a row of the sign-off. signoff still notes the transient fallback for ten benches, in 49 of 255 runs (design notes, Operating points by Newton iteration and the run time). In this run the spec stage took 617 s and the faults stage 54 s on 8 cores.

`signoff run signoff/cobble_core.toml` passes on the core alone: zero DRC errors in the kit's deck, an LVS match, 74.4 deg of loop phase margin at its worst corner (ss_bcs_cold) on the extracted core, and the planted layout fault caught. The project's own latch-up script gives 15.4 um as the largest distance from N+ to a substrate tie (LU.b allows 20 um) and no wide-metal spacing violation. The sign-off also applies two planted circuit faults: the o1 pre-charge switches wired to the enable instead of the pulse, caught by the function row (8.1% at tt), and trim bits 3 and 4 exchanged in the ladder, caught by the model row (1.67 to 2.50%, above 2% at three corners).

From `make trim-range` (extracted core, ladder on its schematic, run on the ladder as it stands), the typical die covers 15.3 to 26.0 uA from code 0 to code 31 (a factor of 1.694, 1.669 at least over the crossings) and lands on code 16, where the step is 1.45%. The fifteen crossings of MOS and resistor corners land on codes 1 to 30. Before trim, code 16 lies 0.5% above 20 uA on the typical die, and from 21.8% below (ff_wcs_hot_low) to 29.0% above (ss_bcs_cold) at the sign-off corners (untrimmed, 27 C, 1.2 V, the model bench's block runs of this sign-off). `make crossings` on the circuit as it stands (extracted core, the six crossings, no mismatch samples) meets every row but two project rows, which are on signoff/pending: the wake-up is 1.35 us at worst (ss_wcs_hot_low) against the 0.7 us of wakeup_07, and the enable overshoot 16.3% (ff_bcs_cold_high, after 20 ns of power-down) against the 10% of wake_overshoot. Every crossing trims into the middle quarters of the ladder, with a step of at most 1.50%. Its start-up takes 1.19 us at worst (ss_wcs_hot_low), the 100 mV steps reach 1.53% (sf_cold_high), the brown-out peak 3.6% and the phase margin 64.6 deg (ff_bcs_cold_high). After a dip the outputs take up to 3.3 us to settle (fs_hot_low). The results of both runs are in doc/design_notes.rst.

![Layout of cobble_core](doc/layout_cobble_core.png)

## ZTC point of the unit

<!-- ztc table: written by make ztc -->

This table is written by `make ztc` from the schematic-level device sweep of one sg13_lv_nmos unit (model cards of the kit, W = 4.7 um, L = 5 um). V_ZTC and I_ZTC are taken at V_DS = 0.3 V. The other columns belong to the diode-connected unit, with V_G, gm/I and k at 27 C and dV_G/dT fitted from 0 to 110 C. The flat current is where dV_G/dT / V_G equals the rppd tc1 of +170 ppm/K, which makes V_G/R flat to first order.

| Corner | V_ZTC (V) | I_ZTC (uA) | V_G at 10 uA (V) | gm/I (1/V) | k | dV_G/dT (ppm/K) | Flat current (uA) |
|:---|---:|---:|---:|---:|---:|---:|---:|
| tt | 0.428 | 8.38 | 0.446 | 7.86 | 1.40 | +142 | 10.3 |
| ss | 0.463 | 8.19 | 0.483 | 7.74 | 1.36 | +149 | 10.3 |
| ff | 0.394 | 8.57 | 0.410 | 8.00 | 1.44 | +134 | 10.4 |

<!-- end of ztc table -->

## Setup

The project needs the IHP SG13G2 kit under PDK_ROOT, ngspice, xschem, Magic, OpenVAF, Python 3.11 or later with pip, and the sign-off tool `signoff`. The Makefile names a missing kit or tool before it starts. The last line that `signoff run` prints decides: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on signoff/pending.

The Python packages that the benches and tests import are pinned in requirements.txt. `make signoff`, `make test` and the other goals that run Python scripts first install them into the python3 on PATH (`make python-packages`) and stop if pip fails. The GDS step and `make layout-png` run layout/core_gds.py with PYTHON_EXE instead, which defaults to python3 and must have the klayout module.

Build the netlists, the core's layout and the compiled model, and run the sign-off on every configuration:

    make signoff

`make model` compiles model/cobble_bias.va to build/model/cobble_bias.osdi. `make layout-rules` measures the latch-up tie distance (LU.b) and the wide-metal spacing rules on the core's GDS with the project's own script, and `make layout-png` redraws doc/layout_cobble_core.png. After a sign-off run, `make plots` draws the datasheet's plots from the run's own data and `make datasheet-table` writes its results table (doc/datasheet_results.rst).

Run the tests of the measurement scripts and of the compiled model:

    make test

`make ztc` sweeps the unit device at the three process corners and rewrites the ZTC table above. `make trim-range` sweeps all 32 codes at the fifteen crossings of MOS and resistor corners, and `make crossings` runs the short benches at the crossings kept out of CI. Their results are recorded in doc/design_notes.rst.

## Documents

- doc/datasheet.rst: the reference manual for integration, with the results of the sign-off run and its plots.
- doc/model.rst: the Verilog-A model's equations and the block runs that fit it.
- doc/design_review.rst: the review of the architecture, with the failing cases and what covers them.
- doc/design_notes.rst: the design failures met on the way, with their causes and fixes.
