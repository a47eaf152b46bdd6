module dowref_tmode (
    input  logic tck,
    input  logic tdi,
    input  logic rst_n,
    output logic pd,
    output logic tsel,
    output logic fs
);

    localparam logic [15:0] KEY   = 16'hD07E;
    localparam int          NBITS = 18;        // key + mode

    // reset synchroniser: asynchronous assert, release after two rising TCK
    logic [1:0] rst_sync;
    always_ff @(posedge tck or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    logic rst_core_n;
    assign rst_core_n = rst_sync[1];

    logic [NBITS-2:0] sr;      // the 17 bits before this edge's, newest in sr[0]
    logic [4:0]       cnt;     // bits since the last clear, saturates at 18

    // this edge's shift, and the count after it
    logic [NBITS-1:0] sr_nxt;
    logic [4:0]       cnt_nxt;
    logic             load;
    assign sr_nxt  = {sr, tdi};
    assign cnt_nxt = (cnt == 5'(NBITS)) ? cnt : cnt + 5'd1;
    // the counter gates the compare, so a key with leading zeros still needs all 18 bits
    assign load    = (cnt_nxt == 5'(NBITS)) && (sr_nxt[NBITS-1:2] == KEY);

    always_ff @(posedge tck or negedge rst_core_n)
        if (!rst_core_n) begin
            sr   <= '0;
            cnt  <= '0;
            pd   <= 1'b0;
            tsel <= 1'b0;
            fs   <= 1'b0;
        end else if (load) begin
            sr   <= '0;
            cnt  <= '0;
            pd   <= (sr_nxt[1:0] == 2'b01);
            tsel <=  sr_nxt[1];                 // modes 10 and 11
            fs   <= (sr_nxt[1:0] == 2'b11);
        end else begin
            sr   <= sr_nxt[NBITS-2:0];
            cnt  <= cnt_nxt;
        end

endmodule
