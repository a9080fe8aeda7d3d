// =============================================================================
// vco.va   Behavioural oscillator with phase on a node
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module caudal_vco(vctrl, phase, out);
    input vctrl;
    inout phase;
    output out;
    electrical vctrl, phase, out;

    parameter real f0        = 625e6 from (0:inf);
    parameter real v0        = 0.9;
    parameter real kvco      = 300e6 from [0:inf);
    parameter real vdd       = 1.8   from (0:inf);
    parameter real sharpness = 10    from (0:inf);

    real frequency;

    analog begin
        frequency = f0 + kvco * (V(vctrl) - v0);

        // Phase integrator, 1 V per radian
        I(phase) <+ ddt(V(phase));
        I(phase) <+ -`M_TWO_PI * frequency;

        // Clock rises where the phase passes a multiple of 2 pi
        V(out) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(V(phase))));
    end
endmodule

// -----------------------------------------------------------------------------
// Clock from a phase node, rising where phase / ratio passes 2 pi k
// -----------------------------------------------------------------------------

module caudal_edge(phase, out);
    input phase;
    output out;
    electrical phase, out;

    parameter real ratio     = 1      from (0:inf);
    parameter real rate      = 1.9635e8 from (0:inf);
    parameter real vdd       = 1.8    from (0:inf);
    parameter real sharpness = 200    from (0:inf);
    parameter real finest    = 1e-12  from (0:inf);

    real theta, distance;

    analog begin
        theta = V(phase) / ratio;

        // Steps shrink towards each rising edge, so the digital bridge that
        // reads this clock places the edge to within one finest step
        distance = abs(theta - `M_TWO_PI * floor(theta / `M_TWO_PI + 0.5));
        $bound_step(max(finest, 0.25 * distance / rate));

        V(out) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(theta)));
    end
endmodule
