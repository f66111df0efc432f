// ==============================================================================
// wurx.va : envelope-level model of the receiver front end
// ==============================================================================
// Continuous in time and without events, for OpenVAF. env is the carrier's
// peak amplitude at the source, ahead of its 1 kOhm, not the carrier. Pins
// and parameters are tabled in the README (section 1, Model). benches/model.py
// sets every parameter at its corner and writes them as the card wurx.model.
// The defaults are round design values, not an extraction.

`include "constants.vams"
`include "disciplines.vams"

module wurx(vdd, vss, env, data, bb_out, trim4, trim3, trim2, trim1, trim0,
            cal, settle_cf, hyst_en, thr1, thr0, noise);
    inout vdd, vss, env, data, bb_out, trim4, trim3, trim2, trim1, trim0;
    inout cal, settle_cf, hyst_en, thr1, thr0, noise;
    electrical vdd, vss, env, data, bb_out, trim4, trim3, trim2, trim1, trim0;
    electrical cal, settle_cf, hyst_en, thr1, thr0, noise;

    // detector and baseband states, deviations in V
    electrical det, hp_low, lp1, lp2;

    // comparator state, -1 low to +1 high
    electrical regen;

    // ------------------------------------------------------------------ parameters
    parameter real vref      = 0.76     from (0:inf);  // V, OTA reference input
    parameter real coupling  = 0.97     from (0:1];    // 1, gate amplitude per source amplitude
    parameter real kappa     = 0.45     from (0:1];    // 1, follower gate coupling
    parameter real hold      = 0.97     from (0:inf);  // 1, det_out step per law
    parameter real tau_det   = 0.73e-6  from (0:inf);  // s, detector time constant
    parameter real gain      = 40.0     from (0:inf);  // V/V, baseband closed-loop gain
    parameter real f_hp      = 1.0      from (0:inf);  // Hz, pseudo-resistor high-pass corner
    parameter real f_lp1     = 116e3    from (0:inf);  // Hz, first loop pole
    parameter real f_lp2     = 0.0      from [0:inf);  // Hz, second loop pole, 0 for none
    parameter real baseline  = 0.0;                    // V, bb_out against vref, no carrier
    parameter real thr_tap0  = 0.0;                    // V, vthr against vref, code 0
    parameter real thr_tap1  = 13.5e-3;                // V, code 1
    parameter real thr_tap2  = 22.0e-3;                // V, code 2
    parameter real thr_tap3  = 44.0e-3;                // V, code 3
    parameter real offset    = 0.0;                    // V, trip against vthr, code 16, no hysteresis
    parameter real hyst      = 6.0e-3   from [0:inf);  // V, hysteresis, full width
    parameter real delay     = 0.4e-6   from (0:inf);  // s, comparator delay at 10 mV overdrive
    parameter real lsb       = 2.0e-3   from [0:inf);  // V, trip step per trim code
    parameter real cal_shift = -1.0e-3;                // V, trip shift in cal (rounding cell)
    parameter real cal_leak  = 1.0e-3   from [0:1];    // 1, detector step with cal over step without
    parameter real t_store   = 10e-9    from (0:inf);  // s, Cin tracking det_out with Cf shorted (numerical)
    parameter real v_lin     = 0.1e-3   from (0:inf);  // V, comparator tanh range (numerical)
    parameter real v_logic   = 0.02     from (0:inf);  // V, pin logic transition (numerical)

    // I0 series terms, enough for x up to about 60 (several volts of carrier)
    localparam integer TERMS = 100;

    real supply, ut;
    real b_trim4, b_trim3, b_trim2, b_trim1, b_trim0;
    real b_cal, b_cf, b_hyst, b_thr1, b_thr0;
    real amplitude, x, term, bessel, law, step;
    real tau_hp, tau_lp1, tau_lp2, rate_ref;
    real code, tap, centre, half_width, vin;
    real tau_cmp;
    integer k;

    // logic level of a pin against half the supply
    analog function real logic;
        input pin, half, width;
        real pin, half, width;
        logic = 0.5 * (1.0 + tanh((pin - half) / width));
    endfunction

    analog begin
        supply = V(vdd, vss);
        ut     = `P_K * $temperature / `P_Q;

        // ------------------------------------------------------------------ pins
        b_trim4 = logic(V(trim4, vss), 0.5 * supply, v_logic);
        b_trim3 = logic(V(trim3, vss), 0.5 * supply, v_logic);
        b_trim2 = logic(V(trim2, vss), 0.5 * supply, v_logic);
        b_trim1 = logic(V(trim1, vss), 0.5 * supply, v_logic);
        b_trim0 = logic(V(trim0, vss), 0.5 * supply, v_logic);
        b_cal   = logic(V(cal, vss),     0.5 * supply, v_logic);
        b_cf    = logic(V(settle_cf, vss), 0.5 * supply, v_logic);
        b_hyst  = logic(V(hyst_en, vss), 0.5 * supply, v_logic);
        b_thr1  = logic(V(thr1, vss),    0.5 * supply, v_logic) * (1.0 - b_cal);
        b_thr0  = logic(V(thr0, vss),    0.5 * supply, v_logic) * (1.0 - b_cal);

        // ------------------------------------------------------------------ detector
        // step = hold (UT / kappa) ln I0(kappa coupling A / UT)
        amplitude = V(env, vss);
        x = kappa * coupling * amplitude / ut;
        term   = 1.0;
        bessel = 1.0;
        for (k = 1; k <= TERMS; k = k + 1) begin
            term   = term * (0.25 * x * x) / (k * k);
            bessel = bessel + term;
        end
        law  = ut / kappa * ln(bessel);
        step = hold * law * (1.0 - b_cal * (1.0 - cal_leak));

        // det_out falls by step with tau_det
        I(det) <+ V(det) + step;
        I(det) <+ ddt(tau_det * V(det));

        // ------------------------------------------------------------------ baseband
        // -gain s tau_hp / (1 + s tau_hp) / ((1 + s tau_lp1) (1 + s tau_lp2))
        tau_hp  = 1.0 / (`M_TWO_PI * f_hp);
        tau_lp1 = 1.0 / (`M_TWO_PI * f_lp1);
        tau_lp2 = (f_lp2 > 0.0) ? 1.0 / (`M_TWO_PI * f_lp2) : 0.0;

        // With settle_cf high Cf is shorted and the stage follows vref while
        // Cin charges to det_out. hp_low is that stored level, so the det_out
        // of the release, carrier or not, becomes the high-pass reference.
        // The rate is switched rather than the time constant, because a
        // switched ddt(tau V) would kick the stored level at the release.
        rate_ref = (1.0 - b_cf) / tau_hp + b_cf / t_store;
        I(hp_low) <+ rate_ref * (V(hp_low) - V(det));
        I(hp_low) <+ ddt(V(hp_low));

        I(lp1) <+ V(lp1) + gain * (1.0 - b_cf) * (V(det) - V(hp_low));
        I(lp1) <+ ddt(tau_lp1 * V(lp1));

        I(lp2) <+ V(lp2) - V(lp1);
        I(lp2) <+ ddt(tau_lp2 * V(lp2));

        V(bb_out, vss) <+ vref + baseline + V(lp2);

        // ------------------------------------------------------------------ comparator
        // trip = vref + vthr tap + offset + DAC, hysteresis about it
        code = 16.0 * b_trim4 + 8.0 * b_trim3 + 4.0 * b_trim2 + 2.0 * b_trim1 + b_trim0;
        tap  = thr_tap0 * (1.0 - b_thr1) * (1.0 - b_thr0)
             + thr_tap1 * (1.0 - b_thr1) * b_thr0
             + thr_tap2 * b_thr1 * (1.0 - b_thr0)
             + thr_tap3 * b_thr1 * b_thr0;
        centre = vref + tap + offset + (code - 16.0) * lsb + b_cal * cal_shift;
        half_width = 0.5 * hyst * b_hyst * (1.0 - b_cal);
        vin = V(bb_out, vss) + V(noise, vss) - centre;

        // Regenerative state: the tanh target carries the state's own
        // feedback, so it holds either side within the hysteresis. A full
        // swing crosses zero after tau ln 2, which is the delay.
        tau_cmp = delay / ln(2.0);
        I(regen) <+ V(regen) - tanh((vin + half_width * V(regen)) / v_lin);
        I(regen) <+ ddt(tau_cmp * V(regen));

        V(data, vss) <+ 0.5 * supply * (1.0 + V(regen));
    end
endmodule
