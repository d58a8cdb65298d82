// ----------------------------------------------------------------------------
// wrap_vco.va    phase-integrating oscillator with divide by N
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module wrap_vco(outp, outn, fb, vtune, vdd, vss);
    inout outp, outn, fb, vtune, vdd, vss;
    electrical outp, outn, fb, vtune, vdd, vss;
    electrical excess;

    // tuning curve
    parameter real f0       = 3.2e9  from (0:inf);
    parameter real v0       = 0.85;
    parameter real kvco     = 120e6;
    parameter real kvco2    = 0;
    parameter real fmin     = 0.5e9  from (0:inf);
    parameter real cin      = 0      from [0:inf);

    // divider and start
    parameter integer ndiv  = 32     from [1:inf);
    parameter real phase0   = 0;
    parameter real lag      = 0.5;

    // output shaping
    parameter real amp      = 0.6    from (0:inf);
    parameter real sharp    = 4      from (0:inf);
    parameter real sharp_fb = 100    from (0:inf);
    parameter real rout     = 50     from (0:inf);

    // Excess phase is held against f0 on a node, in cycles, so the node stays
    // small and the solver tolerance does not eat phase over a long run.
    parameter real node_scale = 1e-12 from (0:inf);

    real dv, freq, theta, ring, divided, level;

    analog begin
        dv = V(vtune, vss) - v0;
        freq = f0 + kvco * dv + kvco2 * dv * dv;
        if (freq < fmin)
            freq = fmin;

        // Hold the phase node at zero through the operating point by time,
        // because analysis() does not mark the operating point under OSDI.
        I(excess) <+ node_scale * ddt(V(excess));
        if ($abstime > 0)
            I(excess) <+ -node_scale * (freq - f0);
        else
            I(excess) <+ V(excess);

        theta = f0 * $abstime + V(excess) + phase0;

        // outputs
        ring = tanh(sharp * sin(2 * `M_PI * theta)) / tanh(sharp);
        // fb rises lag cycles after an output rising edge, so that no fb edge
        // coincides with an edge that is counted
        divided = 0.5 * (1 + tanh(sharp_fb * sin(2 * `M_PI * (theta - lag) / ndiv)));
        level = V(vdd, vss);
        I(outp, vss) <+ (V(outp, vss) - level - 0.5 * amp * ring) / rout;
        I(outn, vss) <+ (V(outn, vss) - level + 0.5 * amp * ring) / rout;
        I(fb, vss)   <+ (V(fb, vss) - level * divided) / rout;

        // tuning port load
        I(vtune, vss) <+ cin * ddt(V(vtune, vss));
    end
endmodule
