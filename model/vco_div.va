// ----------------------------------------------------------------------------
// vco_div.va    tabulated oscillator with divide by N, fb only
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module vco_div(fb, perr, vtune, en, en_bias, rst, en_pfd, b0, b1, b2, b3, vdd, vss);
    inout fb, perr, vtune, en, en_bias, rst, en_pfd, b0, b1, b2, b3, vdd, vss;
    electrical fb, perr, vtune, en, en_bias, rst, en_pfd, b0, b1, b2, b3, vdd, vss;
    electrical excess, released, deficit;

    // divider and reference
    parameter real    fnom        = 3.2e9   from (0:inf);
    parameter integer ndiv        = 32      from [2:inf);
    parameter real    phase_error = 0;
    parameter real    fref        = 100e6   from (0:inf);
    parameter real    ref_edge    = 0;
    parameter real    ref_step    = 0;
    parameter real    step_time   = 0;

    // tuning table, Hz at vtune = level0 + j x step
    parameter real    level0      = 0.35;
    parameter real    step        = 0.125   from (0:inf);
    parameter real    f0_0 = 3.2e9, f0_1 = 3.2e9, f0_2 = 3.2e9, f0_3 = 3.2e9, f0_4 = 3.2e9, f0_5 = 3.2e9, f0_6 = 3.2e9, f0_7 = 3.2e9, f0_8 = 3.2e9;
    parameter real    f1_0 = 3.2e9, f1_1 = 3.2e9, f1_2 = 3.2e9, f1_3 = 3.2e9, f1_4 = 3.2e9, f1_5 = 3.2e9, f1_6 = 3.2e9, f1_7 = 3.2e9, f1_8 = 3.2e9;
    parameter real    f2_0 = 3.2e9, f2_1 = 3.2e9, f2_2 = 3.2e9, f2_3 = 3.2e9, f2_4 = 3.2e9, f2_5 = 3.2e9, f2_6 = 3.2e9, f2_7 = 3.2e9, f2_8 = 3.2e9;
    parameter real    f3_0 = 3.2e9, f3_1 = 3.2e9, f3_2 = 3.2e9, f3_3 = 3.2e9, f3_4 = 3.2e9, f3_5 = 3.2e9, f3_6 = 3.2e9, f3_7 = 3.2e9, f3_8 = 3.2e9;
    parameter real    f4_0 = 3.2e9, f4_1 = 3.2e9, f4_2 = 3.2e9, f4_3 = 3.2e9, f4_4 = 3.2e9, f4_5 = 3.2e9, f4_6 = 3.2e9, f4_7 = 3.2e9, f4_8 = 3.2e9;
    parameter real    f5_0 = 3.2e9, f5_1 = 3.2e9, f5_2 = 3.2e9, f5_3 = 3.2e9, f5_4 = 3.2e9, f5_5 = 3.2e9, f5_6 = 3.2e9, f5_7 = 3.2e9, f5_8 = 3.2e9;
    parameter real    f6_0 = 3.2e9, f6_1 = 3.2e9, f6_2 = 3.2e9, f6_3 = 3.2e9, f6_4 = 3.2e9, f6_5 = 3.2e9, f6_6 = 3.2e9, f6_7 = 3.2e9, f6_8 = 3.2e9;
    parameter real    f7_0 = 3.2e9, f7_1 = 3.2e9, f7_2 = 3.2e9, f7_3 = 3.2e9, f7_4 = 3.2e9, f7_5 = 3.2e9, f7_6 = 3.2e9, f7_7 = 3.2e9, f7_8 = 3.2e9;
    parameter real    f8_0 = 3.2e9, f8_1 = 3.2e9, f8_2 = 3.2e9, f8_3 = 3.2e9, f8_4 = 3.2e9, f8_5 = 3.2e9, f8_6 = 3.2e9, f8_7 = 3.2e9, f8_8 = 3.2e9;
    parameter real    f9_0 = 3.2e9, f9_1 = 3.2e9, f9_2 = 3.2e9, f9_3 = 3.2e9, f9_4 = 3.2e9, f9_5 = 3.2e9, f9_6 = 3.2e9, f9_7 = 3.2e9, f9_8 = 3.2e9;
    parameter real    f10_0 = 3.2e9, f10_1 = 3.2e9, f10_2 = 3.2e9, f10_3 = 3.2e9, f10_4 = 3.2e9, f10_5 = 3.2e9, f10_6 = 3.2e9, f10_7 = 3.2e9, f10_8 = 3.2e9;
    parameter real    f11_0 = 3.2e9, f11_1 = 3.2e9, f11_2 = 3.2e9, f11_3 = 3.2e9, f11_4 = 3.2e9, f11_5 = 3.2e9, f11_6 = 3.2e9, f11_7 = 3.2e9, f11_8 = 3.2e9;
    parameter real    f12_0 = 3.2e9, f12_1 = 3.2e9, f12_2 = 3.2e9, f12_3 = 3.2e9, f12_4 = 3.2e9, f12_5 = 3.2e9, f12_6 = 3.2e9, f12_7 = 3.2e9, f12_8 = 3.2e9;
    parameter real    f13_0 = 3.2e9, f13_1 = 3.2e9, f13_2 = 3.2e9, f13_3 = 3.2e9, f13_4 = 3.2e9, f13_5 = 3.2e9, f13_6 = 3.2e9, f13_7 = 3.2e9, f13_8 = 3.2e9;
    parameter real    f14_0 = 3.2e9, f14_1 = 3.2e9, f14_2 = 3.2e9, f14_3 = 3.2e9, f14_4 = 3.2e9, f14_5 = 3.2e9, f14_6 = 3.2e9, f14_7 = 3.2e9, f14_8 = 3.2e9;
    parameter real    f15_0 = 3.2e9, f15_1 = 3.2e9, f15_2 = 3.2e9, f15_3 = 3.2e9, f15_4 = 3.2e9, f15_5 = 3.2e9, f15_6 = 3.2e9, f15_7 = 3.2e9, f15_8 = 3.2e9;

    // varactor taps after power-up: Hz per unit of the settled taps, and
    // the fraction of them still missing at time zero
    parameter real    tap_sensitivity = 0;
    parameter real    tap_tau     = 30e-6   from (0:inf);
    parameter real    tap_deficit = 0       from [0:1.5];

    // logic inputs, 1/V, and fb output
    parameter real    slope       = 16.7    from (0:inf);
    parameter real    sharp       = 100     from (0:inf);
    parameter real    rout        = 50      from (0:inf);
    parameter real    cin         = 0       from [0:inf);

    real s0, s1, s2, s3, on, bias_on, held, level, x, freq, theta, cycle, square, gate, detect, cycles, error;
    real w0, w1, w2, w3, w4, w5, w6, w7, w8, w9, w10, w11, w12, w13, w14, w15;
    real t0, t1, t2, t3, t4, t5, t6, t7, t8;

    analog begin
        level   = V(vdd, vss);
        s0      = 0.5 * (1 + tanh(slope * (V(b0, vss) - 0.5 * level)));
        s1      = 0.5 * (1 + tanh(slope * (V(b1, vss) - 0.5 * level)));
        s2      = 0.5 * (1 + tanh(slope * (V(b2, vss) - 0.5 * level)));
        s3      = 0.5 * (1 + tanh(slope * (V(b3, vss) - 0.5 * level)));
        on      = 0.5 * (1 + tanh(slope * (V(en, vss) - 0.5 * level)));
        bias_on = 0.5 * (1 + tanh(slope * (V(en_bias, vss) - 0.5 * level)));
        held    = 0.5 * (1 + tanh(slope * (V(rst, vss) - 0.5 * level)));
        detect  = 0.5 * (1 + tanh(slope * (V(en_pfd, vss) - 0.5 * level)));

        // band weights
        w0  = (1 - s3) * (1 - s2) * (1 - s1) * (1 - s0);
        w1  = (1 - s3) * (1 - s2) * (1 - s1) * s0;
        w2  = (1 - s3) * (1 - s2) * s1 * (1 - s0);
        w3  = (1 - s3) * (1 - s2) * s1 * s0;
        w4  = (1 - s3) * s2 * (1 - s1) * (1 - s0);
        w5  = (1 - s3) * s2 * (1 - s1) * s0;
        w6  = (1 - s3) * s2 * s1 * (1 - s0);
        w7  = (1 - s3) * s2 * s1 * s0;
        w8  = s3 * (1 - s2) * (1 - s1) * (1 - s0);
        w9  = s3 * (1 - s2) * (1 - s1) * s0;
        w10 = s3 * (1 - s2) * s1 * (1 - s0);
        w11 = s3 * (1 - s2) * s1 * s0;
        w12 = s3 * s2 * (1 - s1) * (1 - s0);
        w13 = s3 * s2 * (1 - s1) * s0;
        w14 = s3 * s2 * s1 * (1 - s0);
        w15 = s3 * s2 * s1 * s0;

        // selected curve at each level
        t0 = w0 * f0_0 + w1 * f1_0 + w2 * f2_0 + w3 * f3_0
             + w4 * f4_0 + w5 * f5_0 + w6 * f6_0 + w7 * f7_0
             + w8 * f8_0 + w9 * f9_0 + w10 * f10_0 + w11 * f11_0
             + w12 * f12_0 + w13 * f13_0 + w14 * f14_0 + w15 * f15_0;
        t1 = w0 * f0_1 + w1 * f1_1 + w2 * f2_1 + w3 * f3_1
             + w4 * f4_1 + w5 * f5_1 + w6 * f6_1 + w7 * f7_1
             + w8 * f8_1 + w9 * f9_1 + w10 * f10_1 + w11 * f11_1
             + w12 * f12_1 + w13 * f13_1 + w14 * f14_1 + w15 * f15_1;
        t2 = w0 * f0_2 + w1 * f1_2 + w2 * f2_2 + w3 * f3_2
             + w4 * f4_2 + w5 * f5_2 + w6 * f6_2 + w7 * f7_2
             + w8 * f8_2 + w9 * f9_2 + w10 * f10_2 + w11 * f11_2
             + w12 * f12_2 + w13 * f13_2 + w14 * f14_2 + w15 * f15_2;
        t3 = w0 * f0_3 + w1 * f1_3 + w2 * f2_3 + w3 * f3_3
             + w4 * f4_3 + w5 * f5_3 + w6 * f6_3 + w7 * f7_3
             + w8 * f8_3 + w9 * f9_3 + w10 * f10_3 + w11 * f11_3
             + w12 * f12_3 + w13 * f13_3 + w14 * f14_3 + w15 * f15_3;
        t4 = w0 * f0_4 + w1 * f1_4 + w2 * f2_4 + w3 * f3_4
             + w4 * f4_4 + w5 * f5_4 + w6 * f6_4 + w7 * f7_4
             + w8 * f8_4 + w9 * f9_4 + w10 * f10_4 + w11 * f11_4
             + w12 * f12_4 + w13 * f13_4 + w14 * f14_4 + w15 * f15_4;
        t5 = w0 * f0_5 + w1 * f1_5 + w2 * f2_5 + w3 * f3_5
             + w4 * f4_5 + w5 * f5_5 + w6 * f6_5 + w7 * f7_5
             + w8 * f8_5 + w9 * f9_5 + w10 * f10_5 + w11 * f11_5
             + w12 * f12_5 + w13 * f13_5 + w14 * f14_5 + w15 * f15_5;
        t6 = w0 * f0_6 + w1 * f1_6 + w2 * f2_6 + w3 * f3_6
             + w4 * f4_6 + w5 * f5_6 + w6 * f6_6 + w7 * f7_6
             + w8 * f8_6 + w9 * f9_6 + w10 * f10_6 + w11 * f11_6
             + w12 * f12_6 + w13 * f13_6 + w14 * f14_6 + w15 * f15_6;
        t7 = w0 * f0_7 + w1 * f1_7 + w2 * f2_7 + w3 * f3_7
             + w4 * f4_7 + w5 * f5_7 + w6 * f6_7 + w7 * f7_7
             + w8 * f8_7 + w9 * f9_7 + w10 * f10_7 + w11 * f11_7
             + w12 * f12_7 + w13 * f13_7 + w14 * f14_7 + w15 * f15_7;
        t8 = w0 * f0_8 + w1 * f1_8 + w2 * f2_8 + w3 * f3_8
             + w4 * f4_8 + w5 * f5_8 + w6 * f6_8 + w7 * f7_8
             + w8 * f8_8 + w9 * f9_8 + w10 * f10_8 + w11 * f11_8
             + w12 * f12_8 + w13 * f13_8 + w14 * f14_8 + w15 * f15_8;

        // piecewise linear in vtune, extrapolated from the end segments
        x = (V(vtune, vss) - level0) / step;
        freq = t0 + (t1 - t0) * min(x, 0) + (t8 - t7) * max(x - 8, 0)
             + (t1 - t0) * min(max(x - 0, 0), 1)
             + (t2 - t1) * min(max(x - 1, 0), 1)
             + (t3 - t2) * min(max(x - 2, 0), 1)
             + (t4 - t3) * min(max(x - 3, 0), 1)
             + (t5 - t4) * min(max(x - 4, 0), 1)
             + (t6 - t5) * min(max(x - 5, 0), 1)
             + (t7 - t6) * min(max(x - 6, 0), 1)
             + (t8 - t7) * min(max(x - 7, 0), 1)
             ;
        freq = on * (freq - tap_sensitivity * V(deficit));

        // fb cycles since release, whose first edge is at 1
        theta  = fnom * ($abstime - 1e-6 * V(released)) + V(excess) - fnom * phase_error;
        cycle  = theta / ndiv;

        // reference cycles ahead of fb, edges at ref_edge + k / fref and
        // ref_step later from step_time on
        cycles = fref * ($abstime - ref_edge - ref_step * 0.5 * (1 + tanh(($abstime - step_time) / 20e-12)))
                 - cycle;

        // The phase nodes are held through the operating point by time,
        // because analysis() does not mark the operating point under OSDI.
        if ($abstime > 0) begin
            // deficit of the taps, decaying while the bias is enabled
            I(deficit) <+ tap_tau * ddt(V(deficit)) + bias_on * V(deficit);

            // release time in us, tracked in reset and held after it
            I(released) <+ held * (V(released) - 1e6 * $abstime) + (1 - held) * 1e-12 * ddt(V(released));

            // Excess cycles against fnom since release are integrated on a
            // node, so the node stays small and its tolerance does not eat phase.
            I(excess) <+ held * V(excess) + (1 - held) * 1e-9 * (ddt(V(excess)) - (freq - fnom));
        end else begin
            I(deficit) <+ V(deficit) - tap_deficit;
            I(released) <+ V(released);
            I(excess)  <+ V(excess);
        end

        // fb, low in reset and with its first rise ndiv cycles after release
        square = 0.5 * (1 + tanh(sharp * sin(2 * `M_PI * cycle)));
        gate   = 0.5 * (1 + tanh(50 * (cycle - 0.75)));
        I(fb, vss) <+ (V(fb, vss) - level * on * (1 - held) * gate * square) / rout;

        // Detector phase error in ns, fb late positive, linear to one
        // reference period either way and saturated beyond, as a
        // phase-frequency detector's mean output is.
        // The detector is enabled on the release edge, so the whole cycles
        // between the counts are those of the reference at release. A tracked
        // node for them, rounded or not, hung the solver at ff_cold.
        error = (cycles - floor(fref * (1e-6 * V(released) - ref_edge) + 0.5)) / fref;
        error = max(min(error, 1 / fref), -1 / fref);
        I(perr, vss) <+ V(perr, vss) - 1e9 * detect * error;

        // tuning port load
        I(vtune, vss) <+ cin * ddt(V(vtune, vss));
    end
endmodule
