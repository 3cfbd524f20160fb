// PHOQ all-pass section

`include "constants.vams"
`include "disciplines.vams"

module phoq_section(in, out, vref);
    inout in, out, vref;
    electrical in, out, vref;
    electrical inn, cap, amp;

    // fitted to the section's own AC
    parameter real pole = 1.0e3 from (0:inf);
    parameter real gain = 1.0 from (0:inf);

    // op-amp from its own AC
    parameter real a0 = 1.0e4 from (1:inf);
    parameter real gbw = 1.0e6 from (0:inf);

    // drawn capacitor and gain pair, which set the load on the previous stage
    parameter real cpole = 100e-12 from (0:inf);
    parameter real r1 = 38.2e3 from (0:inf);

    real rpole, r2, tamp;

    analog begin
        rpole = 1.0 / (2.0 * `M_PI * pole * cpole);
        r2 = gain * r1;
        tamp = a0 / (2.0 * `M_PI * gbw);

        // pole network
        I(in, cap) <+ V(in, cap) / rpole;
        I(cap, vref) <+ cpole * ddt(V(cap, vref));

        // gain pair
        I(in, inn) <+ V(in, inn) / r1;
        I(out, inn) <+ V(out, inn) / r2;

        // op-amp, one pole at gbw / a0
        // The internal node carries a unit conductance, so its current sum is
        // the pole equation a0 (v+ - v-) = v + tamp dv/dt, with v taken from vref.
        // Its branch goes to ground: hung on VREFI, whose source is an inductance,
        // it stopped the tone transient at its first steps.
        I(amp) <+ V(amp, vref) + tamp * ddt(V(amp, vref)) - a0 * V(cap, inn);

        // Drive the next stage from the amplifier node. The fit is made with the
        // next stage in place, so the output resistance is already in pole and gain.
        // The current comes from the supply, as in the circuit, so that only the
        // capacitor's current returns through vref, the buffered VREFI.
        V(out) <+ V(amp);
    end
endmodule
