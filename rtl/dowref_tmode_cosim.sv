// dowref_tmode_cosim: top level for ngspice d_cosim (Icarus, ivlng).
// One input and one output vector. d_cosim maps the first node of an
// instance vector to the port's MSB, so the instance reads
//   a... [rst_n tdi tck] [fs tsel pd] model
// The time unit must be set for the ivlng shim; 1 ns matches the 200 ns TCK.

`timescale 1ns / 1ns

module dowref_tmode_cosim (
    input  [2:0] din,     // {rst_n, tdi, tck}
    output [2:0] dout     // {fs, tsel, pd}
);

    dowref_tmode u_tmode (
        .tck   (din[0]),
        .tdi   (din[1]),
        .rst_n (din[2]),
        .pd    (dout[0]),
        .tsel  (dout[1]),
        .fs    (dout[2])
    );

endmodule
