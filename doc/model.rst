Behavioural model
=================

model/cobble_bias.va is a Verilog-A model of the whole IP with the pins of the cobble_bias subcircuit. It maps temperature, supply, trim code and enable to the four output currents and the supply current, and it is compiled by OpenVAF (``make model`` writes build/model/cobble_bias.osdi, which ngspice loads with ``pre_osdi``). It has no cross, timer, transition, idtmod or absdelay. Wake-up and power-down are one state under ddt.

Equations
---------

The loop current solves the ZTC loop itself. The replica's gate voltage sits across the fixed resistor and the trim ladder:

.. math::

   I_L = \frac{V_{GS}(I_L, T)}{R(\mathrm{code}, T)}

The replica is described by the EKV interpolation, written for the gate voltage at a given current:

.. math::

   V_{GS} = V_{th} + 2 n U_T \ln\left(e^{\sqrt{I/I_S}} - 1\right), \qquad
   I_S = 2 n \beta U_T^2, \qquad
   \beta = \beta_0 \left(\frac{T}{T_0}\right)^{-\mu}, \qquad
   V_{th} = V_{th0} - k_{vt} (T - T_0)

The ladder is built in four quarters. Trim4 and trim3 pick the quarter m, and each quarter has a fixed part of its own and a 3-bit binary fine ladder on trim2 to trim0. Within a quarter every code removes the same resistance r_step,m, and the step from the last code of one quarter to the first of the next removes the carry r_carry,m:

.. math::

   R = (R_m - r_{step,m}\,l)\,(1 + tc_1 \Delta T + tc_2 \Delta T^2), \qquad
   m = 2 b_4 + b_3, \qquad l = 4 b_2 + 2 b_1 + b_0

.. math::

   R_0 = r_{top}, \qquad R_m = R_{m-1} - 7\,r_{step,m-1} - r_{carry,m}

Every step and carry is removed resistance and is at least zero, so the model's current rises with the code, as the IP's does.

The model solves the loop by 40 fixed-point steps :math:`I \leftarrow V_{GS}(I)/R` from 20 uA. Each step shrinks the error by :math:`1/(g_m R)`, about a tenth here. Each output then carries

.. math::

   I_k = \mathrm{gain}\; I_L\; S\; (1 + g_{out} (V_k - v_{ref}))\,(1 - e^{-V_k / v_{knee}})\; s

with the supply factor

.. math::

   S = 1 + (k_{sup} + k_{sup,i}\,x + k_{sup,t}\,\Delta T)\,\Delta V + k_{sup2}\,\Delta V^2, \qquad
   \Delta V = V_{DD} - v_{sup0}, \qquad x = \mathrm{gain}\,I_L / i_{ref} - 1

The supply rejection of the loop moves with its current and temperature, so the slope has a term in each.

Each trim pin and the enable pin are read at half the supply, through :math:`b(v) = \tfrac12 (1 + \tanh((v - V_{DD}/2)/v_{logic}))`, and with :math:`b_k = b(V_{trim,k})` the ladder takes the four quarters with the weights :math:`(1 - b_3)(1 - b_4)`, :math:`b_3 (1 - b_4)`, :math:`(1 - b_3)\, b_4` and :math:`b_3 b_4`, so the resistance moves smoothly from code to code. The state :math:`s` follows

.. math::

   \tau \frac{ds}{dt} = on - s, \qquad on = b(V_{en})\, b'(V_{DD}), \qquad \tau = \tau_{off} + (\tau_{on} - \tau_{off})\, on

where :math:`b'` reads the supply against vdd_on, so an unpowered IP sinks nothing. The supply current is :math:`i_{q,off} + (i_{q,on} - i_{q,off})\, s`, outputs excluded.

Parameters
----------

The model bench (benches/model/model_bench.py, the model bench of signoff/cobble_bias.toml) fits every parameter at each corner from block runs of the transistor circuit at that corner, with the core extracted. A meter between the core and the trim ladder gives the loop current.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block run
     - Fit
   * - r_top, r_step0 to r_step3, r_carry1 to r_carry3, tc1, tc2
     - loop resistance vr / I_L at the 32 codes at 27 C and 1.2 V, and at codes 0, 10, 16, 21 and 31 at 0, 55 and 110 C
     - least squares on the log of the resistance with the steps and carries bounded at zero, started from a straight line through each quarter at 27 C
   * - beta0, mu_exp, vth0, kvt, nslope
     - vr against I_L at the same points
     - least squares on the gate voltage
   * - gain
     - outputs over I_L at the same points
     - mean
   * - ksup, ksup_i, ksup_t, ksup2
     - outputs at 1.08 and 1.32 V against 1.2 V, codes 0, 16 and 31, at 0, 55 and 110 C
     - linear least squares
   * - gout, vknee
     - output 0 swept from 0 to 0.8 V at code 16, 27 C
     - least squares on the current relative to 0.675 V
   * - tau_on, tau_off, iq_on, iq_off
     - enable low for 2 us and high again, outputs into their next stage
     - settling time to 1% over ln(100), supply current 2 us into power-down and at the 27 C block points

The fitted model is then run at 0 to 110 C in 10 C steps at 1.08 and 1.32 V, at the code that the search of the transistor circuit chose at 27 C and 1.2 V and at codes 0 and 31, with the outputs at 0.675 V. The bench prints model.err_pct, the largest difference from the transistor circuit at those points over the four outputs, and code_direction. The bench leaves params.json, blocks_codes.csv, circuit.csv and model.csv in its run folder.

Limits
------

The model is valid over the supply and temperature ranges of the specification and for outputs between 0 and 0.8 V. Mismatch is not modelled, so the four outputs are equal. The wake-up is first order with the time constant that gives the transistor circuit's settling time to 1%, so it does not show the start-up delay or the few percent of overshoot. Power-down leakage of the outputs is not modelled.
