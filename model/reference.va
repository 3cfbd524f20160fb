// PHOQ reference buffer

`include "constants.vams"
`include "disciplines.vams"

module phoq_reference(vref, vrefi);
    inout vref, vrefi;
    electrical vref, vrefi;

    // closed-loop output impedance, fitted to the buffer's own AC
    parameter real rout = 10.0 from [0:inf);
    parameter real lout = 1.0e-3 from [0:inf);

    analog begin
        // Follow the pin from the supply, as the buffer does, so that the
        // capacitor returns load the output impedance and never the pin.
        V(vrefi) <+ V(vref) + rout * I(vrefi) + lout * ddt(I(vrefi));
    end
endmodule
