`timescale 1ns / 1ps

// Plays a stimulus file (lines: time_us avdd temp_c pd tsel fs) into the model and
// prints, at each line's time and before applying it: time_us iout iatest iavdd.
module dowref_rnm_tb;

    parameter real I300 = dowref_rnm_tt::I300, ALPHA = dowref_rnm_tt::ALPHA;
    parameter real IFALL = dowref_rnm_tt::IFALL, TFALL = dowref_rnm_tt::TFALL;
    parameter real GAMMA = dowref_rnm_tt::GAMMA, R_TEST = dowref_rnm_tt::R_TEST;
    parameter real IQ = dowref_rnm_tt::IQ, IPD = dowref_rnm_tt::IPD;
    parameter real DEAD_UP = dowref_rnm_tt::DEAD_UP, WN_UP = dowref_rnm_tt::WN_UP, PEAK_UP = dowref_rnm_tt::PEAK_UP;
    parameter real DEAD_PD = dowref_rnm_tt::DEAD_PD, WN_PD = dowref_rnm_tt::WN_PD, PEAK_PD = dowref_rnm_tt::PEAK_PD;
    parameter real DEAD_FS = dowref_rnm_tt::DEAD_FS, WN_FS = dowref_rnm_tt::WN_FS, PEAK_FS = dowref_rnm_tt::PEAK_FS;
    parameter real T_OPEN = dowref_rnm_tt::T_OPEN;
    parameter real FP1 = dowref_rnm_tt::FP1, QP1 = dowref_rnm_tt::QP1, FZ1 = dowref_rnm_tt::FZ1, QZ1 = dowref_rnm_tt::QZ1;
    parameter real FP2 = dowref_rnm_tt::FP2, QP2 = dowref_rnm_tt::QP2, FZ2 = dowref_rnm_tt::FZ2, QZ2 = dowref_rnm_tt::QZ2;
    parameter real FP3 = dowref_rnm_tt::FP3, FZ3 = dowref_rnm_tt::FZ3, C_FT = dowref_rnm_tt::C_FT;

    real    avdd = 0.0, temp_c = 27.0, iout, iatest, iavdd;
    logic   pd = 1'b0, tsel = 1'b0, fs = 1'b0;

    dowref_rnm #(
        .I300(I300), .ALPHA(ALPHA), .IFALL(IFALL), .TFALL(TFALL), .GAMMA(GAMMA), .R_TEST(R_TEST), .IQ(IQ), .IPD(IPD),
        .DEAD_UP(DEAD_UP), .WN_UP(WN_UP), .PEAK_UP(PEAK_UP),
        .DEAD_PD(DEAD_PD), .WN_PD(WN_PD), .PEAK_PD(PEAK_PD),
        .DEAD_FS(DEAD_FS), .WN_FS(WN_FS), .PEAK_FS(PEAK_FS),
        .T_OPEN(T_OPEN), .FP1(FP1), .QP1(QP1), .FZ1(FZ1), .QZ1(QZ1), .FP2(FP2), .QP2(QP2), .FZ2(FZ2), .QZ2(QZ2),
        .FP3(FP3), .FZ3(FZ3), .C_FT(C_FT)
    ) dut (
        .avdd(avdd), .temp_c(temp_c), .pd(pd), .tsel(tsel), .fs(fs),
        .iout(iout), .iatest(iatest), .iavdd(iavdd)
    );

    string  path;
    integer file, pd_in, tsel_in, fs_in;
    real    t_us, avdd_in, temp_in;

    initial begin
        if (!$value$plusargs("stim=%s", path)) $fatal(1, "no +stim=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        while ($fscanf(file, "%f %f %f %d %d %d\n", t_us, avdd_in, temp_in, pd_in, tsel_in, fs_in) == 6) begin
            if (t_us * 1e3 > $realtime) #(t_us * 1e3 - $realtime);
            $display("%.4f %.6e %.6e %.6e", t_us, iout, iatest, iavdd);
            avdd = avdd_in; temp_c = temp_in; pd = pd_in; tsel = tsel_in; fs = fs_in;
        end
        $fclose(file);
        $display("end");
        $finish;
    end

endmodule
