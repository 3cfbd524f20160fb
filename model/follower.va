// PHOQ input buffer

`include "constants.vams"
`include "disciplines.vams"

module phoq_follower(in, out, vref);
    inout in, out, vref;
    electrical in, out, vref;
    electrical amp;

    // op-amp from its own AC
    parameter real a0 = 1.0e4 from (1:inf);
    parameter real gbw = 1.0e6 from (0:inf);

    real tamp;

    analog begin
        tamp = a0 / (2.0 * `M_PI * gbw);

        // op-amp with its output on the inverting input
        // Both branches go to ground, as the buffer's currents go to the supply,
        // so that the pin, fed through the system's divider, carries none.
        I(amp) <+ V(amp, vref) + tamp * ddt(V(amp, vref)) - a0 * V(in, out);
        V(out) <+ V(amp);
    end
endmodule
