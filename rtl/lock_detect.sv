// ------------------------------------------------------------------------------
// lock_detect.sv    lock and loss-of-lock detection
// ------------------------------------------------------------------------------

module lock_detect #(
    parameter int WIDTH = 14
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             acquire,
    input  logic             wake,
    input  logic             track,
    input  logic [WIDTH-1:0] count,
    input  logic             vi_low,
    input  logic             vi_high,
    input  logic             wide,
    input  logic             flag_test,
    input  logic [3:0]       window_log2,
    input  logic [2:0]       windows_needed,
    input  logic [3:0]       acquire_run_log2,
    input  logic [3:0]       wake_run_log2,
    output logic             lock,
    output logic             loss
);

    logic vi_inside;
    assign vi_inside = !vi_low && !vi_high;

    // ---------------------------------------------------------------------------
    // Count windows in ACQUIRE and WAKE
    // ---------------------------------------------------------------------------
    // A phase flag stuck low must not give lock on its own, so WAKE also needs one
    // window of the clean run's length with the fbclk count within one of it. WAKE
    // can pass straight to ACQUIRE, so a change of state restarts the window.
    logic [3:0]       window_clamped;
    logic [10:0]      window_timer, window_last;
    logic [WIDTH-1:0] window_start, window_count, window_length;
    logic [2:0]       good_windows;
    logic             window_good, window_wake;

    always_comb begin
        window_clamped = acquire ? window_log2 : wake_run_log2;
        if (window_clamped < 4'd4)  window_clamped = 4'd4;
        if (window_clamped > 4'd10) window_clamped = 4'd10;
    end

    assign window_last   = (11'd1 << window_clamped) - 11'd1;
    assign window_length = WIDTH'(1) << window_clamped;
    assign window_count  = count - window_start;
    assign window_good   = window_count + 1'b1 >= window_length &&
                           window_count <= window_length + 1'b1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            window_timer <= '0;
            window_start <= '0;
            good_windows <= '0;
            window_wake  <= 1'b0;
        end else if (!(acquire || wake) || wake != window_wake) begin
            window_timer <= '0;
            window_start <= count;
            good_windows <= '0;
            window_wake  <= wake;
        end else begin
            window_timer <= window_timer + 1'b1;
            if (window_timer == window_last) begin
                window_timer <= '0;
                window_start <= count;
                if (!window_good)                good_windows <= '0;
                else if (good_windows != 3'd7)   good_windows <= good_windows + 1'b1;
            end
        end

    // ---------------------------------------------------------------------------
    // Run of clean reference cycles
    // ---------------------------------------------------------------------------
    logic [10:0] clean_run, run_needed;
    logic [3:0]  run_log2;

    assign run_log2   = acquire ? acquire_run_log2 : wake_run_log2;
    assign run_needed = run_log2 > 4'd10 ? 11'd1024 : 11'd1 << run_log2;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                           clean_run <= '0;
        else if (!(acquire || wake) || wide)  clean_run <= '0;
        else if (clean_run != 11'd2047)       clean_run <= clean_run + 1'b1;

    // ---------------------------------------------------------------------------
    // Flag self-test
    // ---------------------------------------------------------------------------
    // wide_s answers a test about three cycles after flag_test, through the
    // cell's flip-flop and the synchroniser, so before detection starts in WAKE.
    // A later wide also shows that the flag can rise, and it restarts the clean
    // run anyway.
    logic test_seen;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)         test_seen <= 1'b0;
        else if (flag_test) test_seen <= 1'b0;
        else if (wide)      test_seen <= 1'b1;

    // ---------------------------------------------------------------------------
    // Lock
    // ---------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) lock <= 1'b0;
        else        lock <= vi_inside && !wide && test_seen && clean_run >= run_needed &&
                            ((wake && good_windows != '0) || (acquire && good_windows >= windows_needed));

    // ---------------------------------------------------------------------------
    // Running sum of count - W since lock
    // ---------------------------------------------------------------------------
    logic             tracking;
    logic [WIDTH-1:0] track_start, elapsed, slip;

    // fbclk edges since lock less clk80 cycles since lock, taken modulo 2^WIDTH
    assign slip = count - track_start - elapsed;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            tracking    <= 1'b0;
            track_start <= '0;
            elapsed     <= '0;
            loss        <= 1'b0;
        end else begin
            tracking <= track;
            loss     <= 1'b0;
            if (track && !tracking) begin
                track_start <= count;
                elapsed     <= WIDTH'(1);
            end else if (track) begin
                elapsed <= elapsed + 1'b1;
                loss    <= !vi_inside || (slip != '0 && slip != WIDTH'(1) && slip != '1);
            end
        end

endmodule
