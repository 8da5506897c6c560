// ------------------------------------------------------------------------------
// wake_order.sv    pll_seq controls through standby and wake
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module wake_order;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic standby = 1'b0;
    logic lock = 1'b1;
    integer cycle = 0;

    logic [3:0] state;
    logic search_start, acquire, wake, track, trim_start, trim_trial, trim_refresh;
    logic n0, locked, lost, cal_fail;
    logic en_bias, en_vco, en_div, en_cp, en_out, hold, precharge, restart_req;

    // calibration is skipped with trim_override, and lock is held low from the first
    // standby so that WAKE runs its whole order
    pll_seq sequencer (
        .clk            (clk),
        .rst_n          (rst_n),
        .enable         (1'b1),
        .standby        (standby),
        .chan           (1'b1),
        .auto_recal     (1'b0),
        .recal          (1'b0),
        .clear_lost     (1'b0),
        .clear_cal_fail (1'b0),
        .trim_override  (1'b1),
        .search_done    (1'b1),
        .lock           (lock),
        .loss           (1'b0),
        .trim_done      (1'b0),
        .trim_at_end    (1'b0),
        .state          (state),
        .search_start   (search_start),
        .acquire        (acquire),
        .wake           (wake),
        .track          (track),
        .trim_start     (trim_start),
        .trim_trial     (trim_trial),
        .trim_refresh   (trim_refresh),
        .n0             (n0),
        .locked         (locked),
        .lost           (lost),
        .cal_fail       (cal_fail),
        .en_bias        (en_bias),
        .en_vco         (en_vco),
        .en_div         (en_div),
        .en_cp          (en_cp),
        .en_out         (en_out),
        .hold           (hold),
        .precharge      (precharge),
        .restart_req    (restart_req)
    );

    // clk80
    always #6.25 clk = ~clk;

    // controls after each rising edge, with the standby input that edge sampled
    logic sampled;
    always @(posedge clk) begin
        sampled = standby;
        #1 $display("cycle %0d standby %b locked %b en_bias %b en_vco %b en_div %b en_cp %b en_out %b hold %b precharge %b restart_req %b",
                    cycle, sampled, locked, en_bias, en_vco, en_div, en_cp, en_out, hold, precharge, restart_req);
        cycle = cycle + 1;
    end

    // locked, standby, wake, locked and standby again
    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        wait (locked === 1'b1);
        repeat (8) @(negedge clk);
        standby = 1'b1;
        lock = 1'b0;
        repeat (16) @(negedge clk);
        standby = 1'b0;
        repeat (40) @(negedge clk);
        lock = 1'b1;
        wait (locked === 1'b1);
        repeat (8) @(negedge clk);
        standby = 1'b1;
        repeat (16) @(negedge clk);
        $display("done");
        $finish;
    end

    initial begin
        #20000;
        $display("timeout");
        $finish;
    end

endmodule
