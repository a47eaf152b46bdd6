`timescale 1ns / 1ps

// a die's netlist that simulates this in place of the stub declares the nets on its first
// five ports real
module dowref #(
    parameter real TEMP_C    = 27.0,   // C, the die's
    // the DVDD sense's trips, blk_ctl at tt, AVDD 1.2 V (doc/corners.md)
    parameter real DVDD_RISE = 0.74,   // V
    parameter real DVDD_FALL = 0.52    // V
) (
    input  real  AVDD,     // V
    input  real  DVDD,     // V
    input  real  VSS,      // V
    output real  IOUT,     // A
    output real  ATEST,    // A
    input  logic PD_D,
    input  logic TSEL_D,
    input  logic FS_D
);

    logic dvdd_seen;       // the sense: normal mode while DVDD is absent or low
    logic pd, tsel, fs;
    real  iavdd;           // A, from AVDD

    always_latch
        if (DVDD - VSS >= DVDD_RISE)      dvdd_seen = 1'b1;
        else if (DVDD - VSS <= DVDD_FALL) dvdd_seen = 1'b0;

    always_comb begin
        pd   = (dvdd_seen === 1'b1) ? PD_D   : 1'b0;
        tsel = (dvdd_seen === 1'b1) ? TSEL_D : 1'b0;
        fs   = (dvdd_seen === 1'b1) ? FS_D   : 1'b0;
    end

    dowref_rnm u_rnm (
        .avdd(AVDD - VSS), .temp_c(TEMP_C), .pd(pd), .tsel(tsel), .fs(fs),
        .iout(IOUT), .iatest(ATEST), .iavdd(iavdd)
    );

endmodule
