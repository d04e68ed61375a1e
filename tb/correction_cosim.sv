// Wraps the correction logic in the single input and output vectors that ngspice's d_cosim passes.
`timescale 1ns / 1ps

module correction_cosim (
    input  logic [16:0] din,   // {rst_n, dclk, b1h, b1l, ..., b6h, b6l, fh, fm, fl}
    output logic [8:0]  dout   // {valid, code[7:0]}
);

    correction u_correction (
        .dclk  (din[15]),
        .rst_n (din[16]),
        .raw   (din[14:0]),
        .dout  (dout[7:0]),
        .valid (dout[8])
    );

endmodule
