// rv_model: real-number model of the Ramvox stage, one clock period per call of step().
module rv_model;
    localparam int NU = 14;             // unit capacitors
    localparam int NT = 64;             // most points of a table
    localparam real K_B = 1.380649e-23;
    localparam real PI = 3.14159265358979323846;

    // parameters (load)
    real temp_c, fs_hz, vrefp, vrefn, vcmi;
    real cu_f [0:NU-1];
    real ch_f, cb_f, q_sw_c, q_rise_c, q_fall_c;
    int  n_xdc, n_ron, n_qx;
    real xdc_out_v [0:NT-1];
    real xdc_x_v   [0:NT-1];
    real gbw_hz, beta, sr_pos_v_s, sr_neg_v_s;
    real ron_out_v [0:NT-1];
    real ron_ohm   [0:NT-1];
    real qx_out_v  [0:NT-1];
    real qx_c      [0:NT-1];
    real c_ron_f, t_settle_s, v2_ch_opamp, rcf_r_ohm, rcf_c_f, cload_f;
    int  noise;
    logic [63:0] noise_seed;

    // derived (derive)
    real sumc;                          // Sum_i C_i
    real ctot;                          // SumC + CH
    real t_per;                         // T = 1/fs
    real kt;                            // k T
    real sigma_v;                       // rms of the sampled noise per period, referred to the level
    real k_rc;                          // 1 - exp(-T/tau_rc)
    real tau_amp;                       // 1/(2 pi beta GBW)

    // state
    real s_ch;                          // X - OUT held by CH in phase 1: its charge is CH * s_ch
    real out_set;                       // OUT settled at the charge balance (the target)
    real out2;                          // OUT at the end of phase 2 (target less the settling residue)
    real out;                           // OUT in phase 1: S_X's charge on X as it opens moves it by -q_x(OUT)/CH
    real aout;                          // RC filter output
    real aout_n;                        // AOUT with the continuous noise
    real x_node;                        // X at the end of phase 2
    real e_noise;                       // this period's sampled noise (V, referred to the level)
    real residue;                       // this period's settling residue (V)
    integer rng;                        // $random seed

    // tables: piecewise linear in OUT; Xdc extends its end segments, Ron and q_x hold their end values
    function real xdc(input real v);
        int j;
        j = 0;
        while (j < n_xdc - 2 && v > xdc_out_v[j + 1]) j++;
        return xdc_x_v[j] + (xdc_x_v[j + 1] - xdc_x_v[j]) * (v - xdc_out_v[j]) / (xdc_out_v[j + 1] - xdc_out_v[j]);
    endfunction

    function real ron(input real v);
        int j;
        if (v <= ron_out_v[0]) return ron_ohm[0];
        if (v >= ron_out_v[n_ron - 1]) return ron_ohm[n_ron - 1];
        j = 0;
        while (v > ron_out_v[j + 1]) j++;
        return ron_ohm[j] + (ron_ohm[j + 1] - ron_ohm[j]) * (v - ron_out_v[j]) / (ron_out_v[j + 1] - ron_out_v[j]);
    endfunction

    function real qx(input real v);
        int j;
        if (v <= qx_out_v[0]) return qx_c[0];
        if (v >= qx_out_v[n_qx - 1]) return qx_c[n_qx - 1];
        j = 0;
        while (v > qx_out_v[j + 1]) j++;
        return qx_c[j] + (qx_c[j + 1] - qx_c[j]) * (v - qx_out_v[j]) / (qx_out_v[j + 1] - qx_out_v[j]);
    endfunction

    // OUT from the charge on the node: (SumC + CH)(Xdc(OUT) - OUT) = (SumC + CH) s, by fixed-point iteration
    // (each step shrinks the error by the slope of Xdc, 1/gain)
    localparam real SOLVE_TOL = 1e-13;
    function real solve_out(input real s, input real guess);
        real v, v_next;
        v = guess;
        for (int it = 0; it < 20; it++) begin
            v_next = xdc(v) - s;
            if (v_next - v <= SOLVE_TOL && v - v_next <= SOLVE_TOL) return v_next;
            v = v_next;
        end
        return v;
    endfunction

    // noise generator: $random (the standard's algorithm, seeded from noise_seed), Box-Muller
    function real uniform01();
        return ($unsigned($random(rng)) + 0.5) / 4294967296.0;
    endfunction

    function real gauss();
        real u1, u2;
        u1 = uniform01();
        u2 = uniform01();
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    // phase-2 settling: slew at SR until the step left is within SR tau, then exponential with tau;
    // returns the signed residue at t_settle
    function real settle_residue(input real step, input real tau);
        real sr, mag, t_slew, r;
        sr = (step > 0.0) ? sr_pos_v_s : sr_neg_v_s;
        mag = (step > 0.0) ? step : -step;
        if (mag <= sr * tau) begin
            r = mag * $exp(-t_settle_s / tau);
        end else begin
            t_slew = (mag - sr * tau) / sr;
            if (t_slew >= t_settle_s) r = mag - sr * t_settle_s;
            else                      r = sr * tau * $exp(-(t_settle_s - t_slew) / tau);
        end
        return (step > 0.0) ? r : -r;
    endfunction

    task derive();
        sumc = 0.0;
        for (int i = 0; i < NU; i++) sumc += cu_f[i];
        ctot = sumc + ch_f;
        t_per = 1.0 / fs_hz;
        kt = K_B * (temp_c + 273.15);
        // phi1 sampling + phi2 switches frozen on CH + phi2 op-amp noise across CH, frozen
        sigma_v = $sqrt(kt * (sumc + cb_f) / (sumc * sumc)
                        + kt * (1.0 / sumc + 1.0 / ch_f)
                        + v2_ch_opamp * (1.0 + ch_f / sumc) * (1.0 + ch_f / sumc));
        k_rc = 1.0 - $exp(-t_per / (rcf_r_ohm * (rcf_c_f + cload_f)));
        tau_amp = 1.0 / (2.0 * PI * beta * gbw_hz);
        rng = noise_seed[31:0] ^ noise_seed[63:32];
    endtask

    // reset: S_RST joins X to OUT, so CH holds no charge and the op-amp follows: OUT = Xdc(OUT)
    task reset_state();
        s_ch = 0.0;
        out_set = solve_out(0.0, vcmi);
        out2 = out_set;
        out = out_set;
        x_node = out_set;
        aout = out_set;
        aout_n = aout;
        e_noise = 0.0;
        residue = 0.0;
    endtask

    // Sum_i C_i a_i with a_i = VREFP if sel_i else VREFN (written out: a loop is slow in Icarus)
    `define RV_CA(i) (cu_f[i] * (sel[i] ? vrefp : vrefn))
    function real sum_ca(input logic [13:0] sel);
        return `RV_CA(0) + `RV_CA(1) + `RV_CA(2) + `RV_CA(3) + `RV_CA(4) + `RV_CA(5) + `RV_CA(6)
             + `RV_CA(7) + `RV_CA(8) + `RV_CA(9) + `RV_CA(10) + `RV_CA(11) + `RV_CA(12) + `RV_CA(13);
    endfunction
    `undef RV_CA

    // one period with the units selected by sel; sel_next is the DWA's next word, whose edges (rv_dwa updates
    // at CLK's rise, just before the sampling instant) add their charge to this period's sample; cn is this
    // period's continuous noise at AOUT
    task step(input logic [13:0] sel, input logic [13:0] sel_next, input real cn);
        real q, s_new, out_new, q_x;
        logic [13:0] rises, falls;
        int n_rise, n_fall;
        // phase 1: plates a_i at VREFP or VREFN, B at VCMI; the sampled noise as an error of the level
        e_noise = (noise != 0) ? sigma_v * gauss() : 0.0;
        // phase 2: charge on B joined to X
        // (SumC + CH)(X_n - OUT_n) = SumC VCMI - (Sum_i C_i a_i + SumC e) + CH (X_{n-1} - OUT_{n-1}) + q_sw
        //                           + n_rise q_rise + n_fall q_fall
        // edges as 14-bit words first: Icarus counts $countones(~sel & sel_next) over a wider word
        rises = ~sel & sel_next;
        falls = sel & ~sel_next;
        n_rise = $countones(rises);
        n_fall = $countones(falls);
        q = sumc * vcmi - (sum_ca(sel) + sumc * e_noise) + ch_f * s_ch + q_sw_c + n_rise * q_rise_c + n_fall * q_fall_c;
        s_new = q / ctot;
        out_new = solve_out(s_new, out_set);
        // op-amp: from the settled OUT of the period before to the target, residue left at t_settle
        residue = settle_residue(out_new - out_set, tau_amp + ron(out_new) * c_ron_f);
        out2 = out_new - residue;
        // phase 1: S_X opens and leaves q_x(OUT) on X, which CH holds into the next transfer
        q_x = qx(out2);
        out = out2 - q_x / ch_f;
        x_node = out_new + s_new;
        s_ch = s_new + q_x / ch_f;
        out_set = out_new;
        // RC filter
        aout = aout + (out - aout) * k_rc;
        aout_n = aout + cn;
    endtask
endmodule
