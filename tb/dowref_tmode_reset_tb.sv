`timescale 1ns / 1ps

module dowref_tmode_reset_tb;

    logic tck, tdi, rst_n;
    logic pd, tsel, fs;

    dowref_tmode u_tmode (.tck, .tdi, .rst_n, .pd, .tsel, .fs);

    int unknown = 0;

    task automatic check_known(input string when);
        if ($isunknown(pd))   begin unknown++; $display("UNKNOWN pd is %b %s", pd, when);     end
        if ($isunknown(tsel)) begin unknown++; $display("UNKNOWN tsel is %b %s", tsel, when); end
        if ($isunknown(fs))   begin unknown++; $display("UNKNOWN fs is %b %s", fs, when);     end
    endtask

    // no rising TCK anywhere: TCK and TDI unknown, then TCK stopped low
    initial begin
        tck = 1'bx;
        tdi = 1'bx;
        rst_n = 1'bx;
        #50 rst_n = 1'b0;
        #1 check_known("just after RST_N fell");
        #999 check_known("with RST_N held low 1 us");
        rst_n = 1'b1;
        #1 check_known("just after RST_N rose, TCK unknown");
        #999 check_known("1 us after RST_N rose, TCK unknown");
        tck = 1'b0;
        #1 check_known("with TCK stopped low after the release");
        #999 rst_n = 1'b0;
        #1 check_known("just after a second RST_N fall, TCK stopped");
        #999 rst_n = 1'b1;
        #1 check_known("just after the second release, TCK stopped");
        #999 check_known("1 us after the second release, TCK stopped");
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
