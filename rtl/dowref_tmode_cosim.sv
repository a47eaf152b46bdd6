// ngspice's ivlng shim needs a time unit
`timescale 1ns / 1ns

// d_cosim puts the first node of an instance vector on the port's MSB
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
