// PHOQ all-pass section

`include "constants.vams"
`include "disciplines.vams"

// Segments of the pole resistor, as LADDER_SEGMENTS in phoq/model.py
`define SEGMENTS 12

// Half of segment k's body on a node, to the input over the well, else to ground
`define HALF(node, k) \
    if ((k) <= wells) \
        I(node, in) <+ 0.5 * cwell_segment * ddt(V(node, in)); \
    else \
        I(node) <+ 0.5 * csub_segment * ddt(V(node));

`define SEGMENT(left, right, k) \
    I(left, right) <+ V(left, right) / ((k) <= wells ? rwell : rsub); \
    `HALF(left, k) \
    `HALF(right, k)

module phoq_section(in, out, vref);
    inout in, out, vref;
    electrical in, out, vref;
    electrical inn, cap, amp;
    electrical n1, n2, n3, n4, n5, n6, n7, n8, n9, n10, n11;

    // fitted to the section's own AC
    parameter real pole = 1.0e3 from (0:inf);
    parameter real gain = 1.0 from (0:inf);

    // op-amp from its own AC
    parameter real a0 = 1.0e4 from (1:inf);
    parameter real gbw = 1.0e6 from (0:inf);

    // drawn capacitor and gain pair, which set the load on the previous stage
    parameter real cpole = 100e-12 from (0:inf);
    parameter real r1 = 31.5e3 from (0:inf);

    // body capacitance of the pole resistor from the netlist, over the well and
    // over the substrate, and the well's share of its resistance
    parameter real cwell = 0.0 from [0:inf);
    parameter real csub = 0.0 from [0:inf);
    parameter real share = 0.5 from [0:1];
    parameter integer wells = 6 from [0:`SEGMENTS];

    real rpole, rwell, rsub, cwell_segment, csub_segment, r2, tamp;

    analog begin
        rpole = 1.0 / (2.0 * `M_PI * pole * cpole);
        rwell = 0.0;
        cwell_segment = 0.0;
        if (wells > 0) begin
            rwell = rpole * share / wells;
            cwell_segment = cwell / wells;
        end
        rsub = 0.0;
        csub_segment = 0.0;
        if (wells < `SEGMENTS) begin
            rsub = rpole * (1.0 - share) / (`SEGMENTS - wells);
            csub_segment = csub / (`SEGMENTS - wells);
        end
        r2 = gain * r1;
        tamp = a0 / (2.0 * `M_PI * gbw);

        // pole resistor as a ladder, its well segments first
        // The first segment's half at the input is left out, because the input
        // is driven by the previous stage's ideal output.
        I(in, n1) <+ V(in, n1) / (1 <= wells ? rwell : rsub);
        `HALF(n1, 1)
        `SEGMENT(n1, n2, 2)
        `SEGMENT(n2, n3, 3)
        `SEGMENT(n3, n4, 4)
        `SEGMENT(n4, n5, 5)
        `SEGMENT(n5, n6, 6)
        `SEGMENT(n6, n7, 7)
        `SEGMENT(n7, n8, 8)
        `SEGMENT(n8, n9, 9)
        `SEGMENT(n9, n10, 10)
        `SEGMENT(n10, n11, 11)
        `SEGMENT(n11, cap, 12)

        // pole capacitor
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
