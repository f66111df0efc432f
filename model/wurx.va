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
            cal, settle_cf, hyst_en, thr1, thr0, noise, adapt, track_a, track_b,
            share_a_one, share_a_zero, share_b_one, share_b_zero, copy_one, clear_levels);
    inout vdd, vss, env, data, bb_out, trim4, trim3, trim2, trim1, trim0;
    inout cal, settle_cf, hyst_en, thr1, thr0, noise, adapt, track_a, track_b;
    inout share_a_one, share_a_zero, share_b_one, share_b_zero, copy_one, clear_levels;
    electrical vdd, vss, env, data, bb_out, trim4, trim3, trim2, trim1, trim0;
    electrical cal, settle_cf, hyst_en, thr1, thr0, noise, adapt, track_a, track_b;
    electrical share_a_one, share_a_zero, share_b_one, share_b_zero, copy_one, clear_levels;

    // detector and baseband states, deviations in V
    electrical det, hp_low, lp1, lp2;

    // bb_out with the noise pin, as the samplers and the comparator see it
    electrical sensed;

    // sample capacitors, levels of the ones and zeros, divider tap
    electrical cs_a, cs_b, v1, v0, r;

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
    parameter real thr_tap1  = 14.4e-3;                // V, code 1
    parameter real thr_tap2  = 22.0e-3;                // V, code 2
    parameter real thr_tap3  = 44.0e-3;                // V, code 3
    parameter real offset    = 0.0;                    // V, trip against vthr, code 16, no hysteresis
    parameter real hyst      = 6.0e-3   from [0:inf);  // V, hysteresis, full width
    parameter real delay     = 0.4e-6   from (0:inf);  // s, comparator delay at 10 mV overdrive
    parameter real lsb       = 2.0e-3   from [0:inf);  // V, trip step per trim code
    parameter real cal_shift = -1.0e-3;                // V, trip shift in cal (rounding cell)
    parameter real cal_leak  = 1.0e-3   from [0:1];    // 1, detector step with cal over step without
    parameter real divider_k = 0.5      from (0:1);    // 1, weight of V1 in the reference R
    parameter real ratio_one = 8.0      from (0:inf);  // 1, C1 / C_sample, divider load included
    parameter real ratio_zero = 24.0    from (0:inf);  // 1, C0 / C_sample, divider load included
    parameter real vfloor    = 22.0e-3;                // V, R against vref while the levels are cleared
    parameter real vfloor2   = 44.0e-3;                // V, V1 against vref while the levels are cleared
    parameter real headroom  = 0.2      from [0:inf);  // V, OTA output swing short of either rail
    parameter real c_sample  = 0.21e-12 from (0:inf);  // F, sample capacitor (scales the switch currents)
    parameter real t_switch  = 20e-9    from (0:inf);  // s, switch on-resistance times C_sample (numerical)
    parameter real t_hold    = 10.0     from (0:inf);  // s, leak of the held nodes to vref (numerical)
    parameter real t_store   = 10e-9    from (0:inf);  // s, Cin tracking det_out with Cf shorted (numerical)
    parameter real v_lin     = 0.1e-3   from (0:inf);  // V, comparator tanh range (numerical)
    parameter real v_logic   = 0.02     from (0:inf);  // V, pin logic transition (numerical)

    // I0 series terms, enough for x up to about 60 (several volts of carrier)
    localparam integer TERMS = 100;

    real supply, ut;
    real b_trim4, b_trim3, b_trim2, b_trim1, b_trim0;
    real b_cal, b_cf, b_hyst, b_thr1, b_thr0;
    real b_adapt, b_track_a, b_track_b, b_share_a_one, b_share_a_zero;
    real b_share_b_one, b_share_b_zero, b_copy, b_clear;
    real c_one, c_zero, c_divider, g_switch, g_tap, target, top, bottom;
    real reference;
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

    // smooth ramp max(x, 0) over a width, written so that exp cannot overflow
    analog function real ramp;
        input x, width;
        real x, width;
        ramp = (x > 0.0) ? x + width * ln(1.0 + exp(-x / width)) : width * ln(1.0 + exp(x / width));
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

        b_adapt        = logic(V(adapt, vss),        0.5 * supply, v_logic);
        b_track_a      = logic(V(track_a, vss),      0.5 * supply, v_logic);
        b_track_b      = logic(V(track_b, vss),      0.5 * supply, v_logic);
        b_share_a_one  = logic(V(share_a_one, vss),  0.5 * supply, v_logic);
        b_share_a_zero = logic(V(share_a_zero, vss), 0.5 * supply, v_logic);
        b_share_b_one  = logic(V(share_b_one, vss),  0.5 * supply, v_logic);
        b_share_b_zero = logic(V(share_b_zero, vss), 0.5 * supply, v_logic);
        b_copy         = logic(V(copy_one, vss),     0.5 * supply, v_logic);
        b_clear        = logic(V(clear_levels, vss), 0.5 * supply, v_logic);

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

        // The loop's drive is held within the OTA's output swing, so a strong
        // carrier leaves bb_out at a rail and not beyond it.
        top    = supply - headroom - vref - baseline;
        bottom = headroom - vref - baseline;
        target = -gain * (1.0 - b_cf) * (V(det) - V(hp_low));
        target = target - ramp(target - top, v_logic) + ramp(bottom - target, v_logic);

        I(lp1) <+ V(lp1) - target;
        I(lp1) <+ ddt(tau_lp1 * V(lp1));

        I(lp2) <+ V(lp2) - V(lp1);
        I(lp2) <+ ddt(tau_lp2 * V(lp2));

        V(bb_out, vss) <+ vref + baseline + V(lp2);
        V(sensed, vss) <+ V(bb_out, vss) + V(noise, vss);

        // ------------------------------------------------------------------ levels
        // Charge sharing through switch conductances. The averaging ratios
        // are taken with the divider loading the levels, so the model's
        // divider is kept a hundredth of C_sample and adds no load of its own.
        c_one     = ratio_one * c_sample;
        c_zero    = ratio_zero * c_sample;
        c_divider = 0.01 * c_sample;
        g_switch  = c_sample / t_switch;
        g_tap     = c_divider / t_switch;

        I(cs_a, vss) <+ ddt(c_sample * V(cs_a, vss));
        I(cs_b, vss) <+ ddt(c_sample * V(cs_b, vss));
        I(v1, vss)   <+ ddt(c_one * V(v1, vss));
        I(v0, vss)   <+ ddt(c_zero * V(v0, vss));
        I(v1, r)     <+ ddt(divider_k * c_divider * V(v1, r));
        I(v0, r)     <+ ddt((1.0 - divider_k) * c_divider * V(v0, r));

        I(sensed, cs_a) <+ g_switch * b_track_a * V(sensed, cs_a);
        I(sensed, cs_b) <+ g_switch * b_track_b * V(sensed, cs_b);
        I(cs_a, v1)     <+ g_switch * b_share_a_one * V(cs_a, v1);
        I(cs_a, v0)     <+ g_switch * b_share_a_zero * V(cs_a, v0);
        I(cs_b, v1)     <+ g_switch * b_share_b_one * V(cs_b, v1);
        I(cs_b, v0)     <+ g_switch * b_share_b_zero * V(cs_b, v0);
        I(sensed, v1)   <+ g_switch * b_copy * V(sensed, v1);

        // clear switches to the floor taps
        I(v1, vss) <+ g_switch * b_clear * (V(v1, vss) - vref - vfloor2);
        I(v0, vss) <+ g_switch * b_clear * (V(v0, vss) - vref);
        I(r, vss)  <+ g_tap * b_clear * (V(r, vss) - vref - vfloor);

        // Held nodes leak to vref over t_hold, which only gives the
        // operating point a solution while every switch is open.
        I(cs_a, vss) <+ c_sample / t_hold * (V(cs_a, vss) - vref);
        I(cs_b, vss) <+ c_sample / t_hold * (V(cs_b, vss) - vref);
        I(v1, vss)   <+ c_one / t_hold * (V(v1, vss) - vref);
        I(v0, vss)   <+ c_zero / t_hold * (V(v0, vss) - vref);
        I(r, vss)    <+ c_divider / t_hold * (V(r, vss) - vref);

        // ------------------------------------------------------------------ comparator
        // trip = reference + offset + DAC, hysteresis about it
        code = 16.0 * b_trim4 + 8.0 * b_trim3 + 4.0 * b_trim2 + 2.0 * b_trim1 + b_trim0;
        tap  = thr_tap0 * (1.0 - b_thr1) * (1.0 - b_thr0)
             + thr_tap1 * (1.0 - b_thr1) * b_thr0
             + thr_tap2 * b_thr1 * (1.0 - b_thr0)
             + thr_tap3 * b_thr1 * b_thr0;
        // vref + vthr tap in the pin-set mode; R, or bb_out itself in cal, when adaptive
        reference = (1.0 - b_adapt) * (vref + tap)
                  + b_adapt * (b_cal * V(sensed, vss) + (1.0 - b_cal) * V(r, vss));
        centre = reference + offset + (code - 16.0) * lsb + b_cal * cal_shift;
        half_width = 0.5 * hyst * b_hyst * (1.0 - b_cal);
        vin = V(sensed, vss) - centre;

        // Regenerative state: the tanh target carries the state's own
        // feedback, so it holds either side within the hysteresis. A full
        // swing crosses zero after tau ln 2, which is the delay.
        tau_cmp = delay / ln(2.0);
        I(regen) <+ V(regen) - tanh((vin + half_width * V(regen)) / v_lin);
        I(regen) <+ ddt(tau_cmp * V(regen));

        V(data, vss) <+ 0.5 * supply * (1.0 + V(regen));
    end
endmodule
