`timescale 1ns / 1ps

module dowref_tb;

    real  avdd = 0.0, dvdd = 0.0, vss = 0.0;
    real  iout, atest, iout_hot, atest_hot;
    logic pd_d = 1'b1, tsel_d = 1'b0, fs_d = 1'b0;    // power-down asked before DVDD is up

    dowref u_dowref (
        .AVDD(avdd), .DVDD(dvdd), .VSS(vss), .IOUT(iout), .ATEST(atest),
        .PD_D(pd_d), .TSEL_D(tsel_d), .FS_D(fs_d)
    );

    dowref #(.TEMP_C(125.0)) u_dowref_hot (
        .AVDD(avdd), .DVDD(dvdd), .VSS(vss), .IOUT(iout_hot), .ATEST(atest_hot),
        .PD_D(pd_d), .TSEL_D(tsel_d), .FS_D(fs_d)
    );

    localparam real I_ZERO = 1.0e-12;   // A: "zero", to a picoampere
    int failures = 0;

    task automatic check(input bit ok, input string what);
        $display("%s %s: IOUT %.3f uA, ATEST %.3f uA (125 C: %.3f, %.3f uA)", ok ? "ok  " : "FAIL",
                 what, iout * 1e6, atest * 1e6, iout_hot * 1e6, atest_hot * 1e6);
        if (!ok) failures++;
    endtask

    function automatic bit near_10ua(input real i);
        return i > 9.0e-6 && i < 11.0e-6;
    endfunction

    function automatic bit in_spec(input real i);
        return i > 6.5e-6 && i < 14.0e-6;
    endfunction

    function automatic bit zero(input real i);
        return i < I_ZERO && i > -I_ZERO;
    endfunction

    // DVDD from its value to v in 1 us
    task automatic ramp_dvdd(input real v);
        real v0 = dvdd;
        for (int k = 1; k <= 100; k++) #10 dvdd = v0 + (v - v0) * k / 100.0;
    endtask

    initial begin
        for (int k = 1; k <= 100; k++) #10 avdd = 1.2 * k / 100.0;
        #60_000 check(near_10ua(iout) && in_spec(iout_hot) && zero(atest),
                      "AVDD up, DVDD absent, PD_D high: normal mode");
        ramp_dvdd(1.2);
        #2_000 check(zero(iout) && zero(iout_hot), "DVDD up, PD_D high: power-down");
        ramp_dvdd(0.6);
        #2_000 check(zero(iout), "DVDD down to 0.6 V, between the trips: still power-down");
        ramp_dvdd(0.3);
        #60_000 check(near_10ua(iout) && in_spec(iout_hot), "DVDD down to 0.3 V: normal mode again");
        ramp_dvdd(1.2);
        #2_000 check(zero(iout), "DVDD up again: power-down");
        pd_d = 1'b0;
        #60_000 check(near_10ua(iout) && zero(atest), "PD_D low: normal");
        tsel_d = 1'b1;
        #2_000 check(near_10ua(iout) && atest > 0.95 * iout && atest < 1.05 * iout
                     && atest_hot > 0.95 * iout_hot && atest_hot < 1.05 * iout_hot, "TSEL_D high: ATEST a copy");
        fs_d = 1'b1;
        #2_000 check(zero(iout) && zero(atest), "FS_D high: forced start, loop held dead");
        fs_d = 1'b0;
        #60_000 check(near_10ua(iout) && in_spec(iout_hot), "FS_D low: restarted");
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "dowref_tb: %0d failed checks", failures);
        $finish;
    end

endmodule
