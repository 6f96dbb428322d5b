// cobble_bias: behavioural model of the ZTC-biased bias-current IP
//
// Temperature, supply, trim code and enable to the four output sinks.
//   loop:    I_L = V_GS(I_L, T) / R(code, T), the replica's gate voltage across the
//            fixed resistor and the trim ladder, solved by fixed-point steps
//   device:  I = I_S ln^2(1 + exp((V_GS - V_th) / (2 n U_T))), the EKV interpolation, so
//            V_GS = V_th + 2 n U_T ln(exp(sqrt(I / I_S)) - 1)
//            I_S = 2 n beta U_T^2, beta = beta0 (T / T0)^-mu_exp, V_th = vth0 - kvt (T - T0)
//   ladder:  R = (R_m - r_step<m> l)(1 + tc1 dT + tc2 dT^2), quarter m = 2 b4 + b3 and fine code
//            l = 4 b2 + 2 b1 + b0, with R_0 = r_top and R_m = R_(m-1) - 7 r_step<m-1> - r_carry<m>,
//            the quarters weighted by (1 - b3)(1 - b4), b3 (1 - b4), (1 - b3) b4 and b3 b4; every
//            step and carry is removed, so a higher code gives more current
//   output:  I_k = gain I_L S (1 + gout (V_k - vref)) (1 - exp(-V_k / vknee)) s
//   supply:  S = 1 + (ksup + ksup_i x + ksup_t dT) dV + ksup2 dV^2, with dV = V_DD - vsup0 and
//            x = gain I_L / iref - 1, since the loop's supply rejection moves with its current
//   state:   tau ds/dt = on - s, with tau = tau_off + (tau_on - tau_off) on, where on is the
//            enable pin read at V_DD / 2 times the supply being present
// Parameters are fitted to block simulations at one corner (benches/model/model_bench.py).

`include "constants.vams"
`include "disciplines.vams"

module cobble_bias(vdd, vss, en, trim0, trim1, trim2, trim3, trim4, iout0, iout1, iout2, iout3);
    inout vdd, vss, iout0, iout1, iout2, iout3;
    input en, trim0, trim1, trim2, trim3, trim4;
    electrical vdd, vss, en, trim0, trim1, trim2, trim3, trim4, iout0, iout1, iout2, iout3;
    electrical s;       // wake-up state, 0 off and 1 on, as a voltage

    // replica device
    parameter real beta0 = 300e-6 from (0:inf);     // transconductance factor at tnom, A/V^2
    parameter real mu_exp = 1.5 from [0:4];         // mobility exponent of beta
    parameter real vth0 = 0.4 from (0:1);           // threshold at tnom, V
    parameter real kvt = 0.8e-3 from [0:0.01];      // threshold fall per kelvin, V/K
    parameter real nslope = 1.3 from [1:3];         // subthreshold slope factor
    // fixed resistor and trim ladder
    parameter real r_top = 54.5e3 from (0:inf);     // loop resistance at code 0 and tnom, Ohm
    parameter real r_step0 = 760 from [0:inf);      // resistance removed per code in quarter 0, Ohm
    parameter real r_step1 = 470 from [0:inf);      // the same in quarter 1, Ohm
    parameter real r_step2 = 430 from [0:inf);      // the same in quarter 2, Ohm
    parameter real r_step3 = 560 from [0:inf);      // the same in quarter 3, Ohm
    parameter real r_carry1 = 760 from [0:inf);     // resistance removed from code 7 to code 8, Ohm
    parameter real r_carry2 = 550 from [0:inf);     // the same from code 15 to code 16, Ohm
    parameter real r_carry3 = 620 from [0:inf);     // the same from code 23 to code 24, Ohm
    parameter real tc1 = 170e-6;                    // first-order resistance coefficient, 1/K
    parameter real tc2 = 0.4e-6;                    // second-order resistance coefficient, 1/K^2
    parameter real tnom = 27;                       // temperature of the fit, C
    // outputs
    parameter real gain = 1 from (0:inf);           // output over loop current
    parameter real ksup = 0;                        // relative output change per volt of supply
    parameter real ksup_i = 0;                      // its change per relative output current
    parameter real ksup_t = 0;                      // its change per kelvin
    parameter real ksup2 = 0;                       // relative output change per volt squared
    parameter real vsup0 = 1.2;                     // supply of the fit, V
    parameter real iref = 20e-6 from (0:inf);       // output current that x is relative to, A
    parameter real gout = 0;                        // relative output change per volt at the pin
    parameter real vref = 0.675;                    // output voltage of the fit, V
    parameter real vknee = 0.05 from (0:inf);       // compliance scale below the cascode knee, V
    // enable, supply and wake-up
    parameter real vlogic = 0.03 from (0:inf);      // width of a logic pin's threshold, V
    parameter real vdd_on = 0.8 from (0:inf);       // supply at which the IP comes alive, V
    parameter real tau_on = 0.2e-6 from (0:inf);    // wake-up time constant, s
    parameter real tau_off = 20e-9 from (0:inf);    // power-down time constant, s
    parameter real iq_on = 35e-6 from [0:inf);      // supply current enabled, outputs excluded, A
    parameter real iq_off = 100e-9 from [0:inf);    // supply current in power-down, A

    real tk, tk0, dt, ut, beta, is_dev, vth, fine, b3, b4, start1, start2, start3, rloop, iloop, vgs;
    real on, tau, vhalf;
    real iout, dv, x, supply, v0, v1, v2, v3;
    integer step;

    analog function real bit;
        input v, half, width;
        real v, half, width;
        bit = 0.5 * (1 + tanh((v - half) / width));
    endfunction

    analog function real compliance;
        input v, knee, slope, ref;
        real v, knee, slope, ref;
        compliance = (1 + slope * (v - ref)) * (1 - exp(-max(v, 0) / knee));
    endfunction

    analog begin
        tk = $temperature;
        tk0 = tnom + `P_CELSIUS0;
        dt = tk - tk0;
        ut = `P_K * tk / `P_Q;
        beta = beta0 * pow(tk / tk0, -mu_exp);
        is_dev = 2 * nslope * beta * ut * ut;
        vth = vth0 - kvt * dt;

        // trim pins read at half the supply, bit 0 the least significant
        vhalf = V(vdd, vss) / 2;
        fine = bit(V(trim0, vss), vhalf, vlogic) + 2 * bit(V(trim1, vss), vhalf, vlogic)
             + 4 * bit(V(trim2, vss), vhalf, vlogic);
        b3 = bit(V(trim3, vss), vhalf, vlogic);
        b4 = bit(V(trim4, vss), vhalf, vlogic);

        // quarter of the ladder picked by trim4 and trim3
        start1 = r_top - 7 * r_step0 - r_carry1;
        start2 = start1 - 7 * r_step1 - r_carry2;
        start3 = start2 - 7 * r_step2 - r_carry3;
        rloop = (1 - b3) * (1 - b4) * (r_top - r_step0 * fine)
              + b3 * (1 - b4) * (start1 - r_step1 * fine)
              + (1 - b3) * b4 * (start2 - r_step2 * fine)
              + b3 * b4 * (start3 - r_step3 * fine);
        rloop = rloop * (1 + tc1 * dt + tc2 * dt * dt);

        // I = V_GS(I) / R: each step shrinks the error by 1 / (g_m R), about a tenth
        iloop = 20e-6;
        for (step = 0; step < 40; step = step + 1) begin
            vgs = vth + 2 * nslope * ut * ln(exp(sqrt(iloop / is_dev)) - 1);
            iloop = max(vgs, 1e-3) / rloop;
        end

        // enabled and powered, and the state that follows it
        on = bit(V(en, vss), vhalf, vlogic) * bit(V(vdd, vss), vdd_on, vlogic);
        tau = tau_off + (tau_on - tau_off) * on;
        I(s) <+ V(s) - on;
        I(s) <+ tau * ddt(V(s));

        dv = V(vdd, vss) - vsup0;
        x = gain * iloop / iref - 1;
        supply = 1 + (ksup + ksup_i * x + ksup_t * dt) * dv + ksup2 * dv * dv;
        iout = gain * iloop * supply * V(s);
        v0 = V(iout0, vss);
        v1 = V(iout1, vss);
        v2 = V(iout2, vss);
        v3 = V(iout3, vss);
        I(iout0, vss) <+ iout * compliance(v0, vknee, gout, vref);
        I(iout1, vss) <+ iout * compliance(v1, vknee, gout, vref);
        I(iout2, vss) <+ iout * compliance(v2, vknee, gout, vref);
        I(iout3, vss) <+ iout * compliance(v3, vknee, gout, vref);
        I(vdd, vss) <+ iq_off + (iq_on - iq_off) * V(s);
    end
endmodule
