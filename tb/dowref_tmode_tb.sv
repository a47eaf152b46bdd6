`timescale 1ns / 1ps

module dowref_tmode_tb;

    localparam bit [15:0] KEY    = 16'hD07E;
    localparam real       I_ZERO = 1.0e-12;     // "zero", to a picoampere

    logic [1:0] mode_cycle   [6] = '{2'b01, 2'b00, 2'b10, 2'b11, 2'b10, 2'b00};
    logic [1:0] back_to_back [4] = '{2'b01, 2'b11, 2'b10, 2'b00};
    int         wrong_bit    [5] = '{0, 3, 8, 12, 15};      // counted from the key's MSB

    logic tck, tdi, rst_n;
    logic pd, tsel, fs;
    real  avdd, temp_c, iout, iatest, iavdd;

    dowref_tmode u_tmode (.tck, .tdi, .rst_n, .pd, .tsel, .fs);
    dowref_rnm   u_rnm   (.avdd, .temp_c, .pd, .tsel, .fs, .iout, .iatest, .iavdd);

    int      failures  = 0;
    string   case_name = "power-up";
    realtime half      = 10.0;      // half the TCK period, ns
    realtime t_rise    = -1.0;      // last rising TCK
    realtime t_reset   = -1.0;      // last falling RST_N

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", case_name, what);
        end
    endtask

    // {pd, tsel, fs} for a mode
    function automatic logic [2:0] outputs_for(input logic [1:0] mode);
        case (mode)
            2'b00:   return 3'b000;
            2'b01:   return 3'b100;
            2'b10:   return 3'b010;
            default: return 3'b011;
        endcase
    endfunction

    // Reference: the bits received since the last clear, oldest first, at most 18.
    // RST_N low empties it; after its release the first two rising TCK are not received.
    bit         received[$];
    logic [1:0] ref_mode;
    int         edges_since_release;

    function automatic bit key_received();
        for (int i = 0; i < 16; i++)
            if (received[i] != KEY[15 - i]) return 0;
        return 1;
    endfunction

    always @(posedge tck or negedge rst_n)
        if (!rst_n) begin
            received.delete();
            ref_mode = 2'b00;
            edges_since_release = 0;
        end else begin
            edges_since_release++;
            if (edges_since_release >= 3) begin
                received.push_back(tdi);
                if (received.size() > 18) void'(received.pop_front());
                if (received.size() == 18 && key_received()) begin
                    ref_mode = {received[16], received[17]};
                    received.delete();
                end
            end
        end

    // the controller follows the reference after every rising TCK (reported once a case)
    string reported_case = "";
    task automatic check_follows_reference();
        if ({pd, tsel, fs} !== outputs_for(ref_mode) && reported_case != case_name) begin
            reported_case = case_name;
            check(0, $sformatf("at %0.1f ns pd tsel fs read %b%b%b, the reference mode %b wants %b",
                               $realtime, pd, tsel, fs, ref_mode, outputs_for(ref_mode)));
        end
    endtask

    // flip-flop outputs move only on a rising TCK or a falling RST_N
    always @(negedge rst_n) t_reset = $realtime;
    always @(pd, tsel, fs)
        check($realtime == t_rise || $realtime == t_reset,
              $sformatf("pd tsel fs moved to %b%b%b at %0.1f ns, away from a TCK or RST_N edge",
                        pd, tsel, fs, $realtime));

    task automatic check_mode(input logic [1:0] mode);
        check({pd, tsel, fs} === outputs_for(mode),
              $sformatf("pd tsel fs read %b%b%b, mode %b wants %b", pd, tsel, fs, mode, outputs_for(mode)));
        check(ref_mode === mode,
              $sformatf("the reference holds mode %b where the case expects %b", ref_mode, mode));
    endtask

    // TDI changes while TCK is low; the controller takes it on the rising edge
    task automatic send_bit(input bit b);
        tdi = b;
        #(half);
        t_rise = $realtime;
        tck = 1'b1;
        #(half);
        check_follows_reference();
        tck = 1'b0;
    endtask

    // the n low bits of `bits`, MSB first
    task automatic send_bits(input logic [17:0] bits, input int n);
        for (int i = n - 1; i >= 0; i--) send_bit(bits[i]);
    endtask

    task automatic send_key(input logic [1:0] mode);
        send_bits({KEY, mode}, 18);
    endtask

    task automatic send_idle(input int n);
        repeat (n) send_bit(1'b0);
    endtask

    // RST_N low for two TCK periods with TCK stopped low
    task automatic pulse_reset();
        #(half) rst_n = 1'b0;
        #(4.0 * half) rst_n = 1'b1;
        #(half);
    endtask

    // reset, then the two rising TCK that release the synchroniser
    task automatic reset_controller();
        pulse_reset();
        send_bit(1'b1);
        send_bit(1'b1);
    endtask

    // TCK stopped until t ns after the last rising TCK
    task automatic wait_after_rise(input realtime t);
        #(t_rise + t - $realtime);
    endtask

    task automatic check_iout_range();
        check(iout >= 6.5e-6 && iout <= 14.0e-6,
              $sformatf("iout %0.3f uA, outside 6.5 to 14 uA", iout * 1e6));
    endtask

    task automatic check_copy();
        check(iatest >= 0.97 * iout && iatest <= 1.03 * iout,
              $sformatf("iatest %0.3f uA against iout %0.3f uA, beyond 3 %%", iatest * 1e6, iout * 1e6));
    endtask

    task automatic check_dead();
        check(iout >= -I_ZERO && iout <= I_ZERO, $sformatf("iout %0.3g A, not zero", iout));
        check(iatest >= -I_ZERO && iatest <= I_ZERO, $sformatf("iatest %0.3g A, not zero", iatest));
    endtask

    // The controller with the model at 1.2 V, 27 C, TCK 20 ns
    task automatic model_cases();
        real i_restart;

        case_name = "normal after reset";
        half = 10.0;
        reset_controller();
        check_mode(2'b00);
        #30us;
        check_iout_range();
        check(iatest >= -I_ZERO && iatest <= I_ZERO, "iatest on in normal mode");

        case_name = "power-down (01)";
        send_key(2'b01);
        check_mode(2'b01);
        #5us;
        check(iout >= -I_ZERO && iout <= I_ZERO, $sformatf("iout %0.3g A, not zero", iout));
        check(iavdd < 200.0e-9, $sformatf("iavdd %0.1f nA, not under 200 nA", iavdd * 1e9));

        case_name = "normal after power-down (00)";
        send_key(2'b00);
        check_mode(2'b00);
        wait_after_rise(20us);
        check_iout_range();

        case_name = "route (10)";
        send_key(2'b10);
        check_mode(2'b10);
        #5us;
        check_iout_range();
        check_copy();

        case_name = "forced start (11)";
        send_key(2'b11);
        check_mode(2'b11);
        #1us;
        check_dead();
        #30us;                      // TCK stopped: the loop stays dead
        check_mode(2'b11);
        check_dead();

        case_name = "restart on 10 after 11";
        send_key(2'b10);
        check_mode(2'b10);
        wait_after_rise(20us);
        i_restart = iout;
        wait_after_rise(60us);
        check_iout_range();
        check(i_restart >= 0.95 * iout && i_restart <= 1.05 * iout,
              $sformatf("iout %0.3f uA 20 us after the load, settled %0.3f uA: beyond 5 %%",
                        i_restart * 1e6, iout * 1e6));
        check_copy();

        send_key(2'b00);
        check_mode(2'b00);
    endtask

    // The key checks, at one TCK period
    task automatic key_cases(input realtime period);
        string at = $sformatf(", TCK %0.0f ns", period);
        logic [17:0] seq;
        half = period / 2.0;

        case_name = {"each mode", at};
        reset_controller();
        check_mode(2'b00);
        foreach (mode_cycle[i]) begin
            send_idle(3);
            send_key(mode_cycle[i]);
            check_mode(mode_cycle[i]);
        end

        case_name = {"wrong key", at};
        foreach (wrong_bit[i]) begin
            send_bits({KEY ^ (16'h8000 >> wrong_bit[i]), 2'b01}, 18);
            check_mode(2'b00);
        end
        send_key(2'b01);            // straight after wrong keys: the last 18 bits count
        check_mode(2'b01);
        send_key(2'b00);

        // fewer than 18 bits received since a clear never load, whatever the cleared bits hold
        case_name = {"partial key after reset", at};
        reset_controller();
        send_bits({KEY, 2'b01}, 17);            // the first key bit missing
        check_mode(2'b00);
        send_bit(1'b1);
        check_mode(2'b00);
        reset_controller();
        send_bits({KEY, 2'b11}, 14);            // from the run of zeros in the key
        check_mode(2'b00);
        send_key(2'b11);                        // a whole key after the partial one
        check_mode(2'b11);

        case_name = {"partial key after a load", at};
        send_bits({KEY, 2'b10}, 17);            // with the 1 that ended the last load: key + 10
        check_mode(2'b11);
        send_key(2'b01);
        send_bits({KEY, 2'b10}, 10);            // the key's tail alone
        check_mode(2'b01);
        send_key(2'b00);
        check_mode(2'b00);

        case_name = {"key on the third TCK after reset", at};
        reset_controller();
        send_key(2'b11);
        check_mode(2'b11);

        case_name = {"key on the second TCK after reset", at};
        pulse_reset();
        send_bit(1'b1);
        send_key(2'b11);                        // 17 bits received
        check_mode(2'b00);
        send_bit(1'b1);
        check_mode(2'b00);

        case_name = {"key on the first TCK after reset", at};
        pulse_reset();
        send_key(2'b11);                        // 16 bits received
        check_mode(2'b00);
        send_key(2'b10);
        check_mode(2'b10);

        case_name = {"reset inside a key", at};
        send_key(2'b11);
        seq = {KEY, 2'b01};
        send_bits(seq[17:7], 11);
        #(half) rst_n = 1'b0;
        #1 check_mode(2'b00);                   // at once, with TCK stopped
        send_bits(seq[6:4], 3);                 // TCK edges while RST_N is held
        check_mode(2'b00);
        rst_n = 1'b1;
        #(half);
        send_idle(2);                           // the synchroniser's edges
        send_bits(seq[6:0], 7);                 // 11 + 7 would be the key: forgotten
        check_mode(2'b00);
        send_key(2'b10);
        check_mode(2'b10);

        case_name = {"back-to-back loads", at};
        foreach (back_to_back[i]) begin
            send_key(back_to_back[i]);
            check_mode(back_to_back[i]);
        end
    endtask

    initial begin
        tck = 1'b0;
        tdi = 1'b0;
        rst_n = 1'b1;
        temp_c = 27.0;
        avdd = 1.2;
        model_cases();
        key_cases(20.0);
        key_cases(1000.0);
        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #5ms;
        $fatal(1, "the bench did not finish in 5 ms");
    end

endmodule
