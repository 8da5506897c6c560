// ------------------------------------------------------------------------------
// pll_ctrl.sv    synthesizer control logic, top level
// ------------------------------------------------------------------------------

module pll_ctrl (
    input  logic       clk80,
    input  logic       fbclk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       standby,
    input  logic       chan,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    output logic       locked,
    output logic       lost,
    output logic       cal_fail,

    output logic [4:0] band,
    output logic       n0,
    output logic [4:0] slip,
    output logic       en_bias,
    output logic       en_vco,
    output logic       en_div,
    output logic       en_cp,
    output logic       en_out,
    output logic       hold,
    output logic       precharge,
    output logic       restart_req,
    output logic       flag_test,
    output logic [4:0] trim,

    input  logic       early,
    input  logic       vi_low,
    input  logic       vi_high,
    input  logic       wide
);

    localparam int WIDTH = 14;

    // ---------------------------------------------------------------------------
    // Resets and synchronisers
    // ---------------------------------------------------------------------------
    logic rst_n_80, rst_n_fb;
    logic early_s, vi_low_s, vi_high_s, wide_s;

    reset_sync reset_80 (.clk(clk80), .rst_n(rst_n), .rst_n_sync(rst_n_80));
    reset_sync reset_fb (.clk(fbclk), .rst_n(rst_n), .rst_n_sync(rst_n_fb));

    // early is 1 when the first compared fb edge after the release reached the
    // PFD before ref_pfd (the feedback edge led)
    sync_bit sync_early   (.clk(clk80), .rst_n(rst_n_80), .d(early),   .q(early_s));
    sync_bit sync_vi_low  (.clk(clk80), .rst_n(rst_n_80), .d(vi_low),  .q(vi_low_s));
    sync_bit sync_vi_high (.clk(clk80), .rst_n(rst_n_80), .d(vi_high), .q(vi_high_s));
    sync_bit sync_wide    (.clk(clk80), .rst_n(rst_n_80), .d(wide),    .q(wide_s));

    // ---------------------------------------------------------------------------
    // Clock of the blocks idle in standby
    // ---------------------------------------------------------------------------
    logic clock_run, clk80_gated;

    clock_gate gate_idle (.clk(clk80), .enable(clock_run), .gated(clk80_gated));

    // ---------------------------------------------------------------------------
    // Registers
    // ---------------------------------------------------------------------------
    logic [3:0] state;
    logic       reg_enable, reg_standby, reg_chan, auto_recal, recal;
    logic       clear_lost, clear_cal_fail;
    logic       band_override, trim_override;
    logic [4:0] band_value, slip_value, trim_value;
    logic [3:0] step_log2, near_log2, window_log2, acquire_run_log2, wake_run_log2;
    logic [2:0] windows_needed;

    pll_regs regs (
        .clk              (clk80),
        .rst_n            (rst_n_80),
        .addr             (addr),
        .wdata            (wdata),
        .we               (we),
        .rdata            (rdata),
        .state            (state),
        .locked           (locked),
        .lost             (lost),
        .cal_fail         (cal_fail),
        .band             (band),
        .slip             (slip),
        .trim             (trim),
        .enable           (reg_enable),
        .standby          (reg_standby),
        .chan             (reg_chan),
        .auto_recal       (auto_recal),
        .recal            (recal),
        .clear_lost       (clear_lost),
        .clear_cal_fail   (clear_cal_fail),
        .band_override    (band_override),
        .band_value       (band_value),
        .step_log2        (step_log2),
        .near_log2        (near_log2),
        .window_log2      (window_log2),
        .windows_needed   (windows_needed),
        .acquire_run_log2 (acquire_run_log2),
        .wake_run_log2    (wake_run_log2),
        .trim_override    (trim_override),
        .slip_value       (slip_value),
        .trim_value       (trim_value)
    );

    // ---------------------------------------------------------------------------
    // Band count and search
    // ---------------------------------------------------------------------------
    logic [WIDTH-1:0] count;
    logic             search_start, search_done;

    band_counter #(.WIDTH(WIDTH)) counter (
        .fbclk    (fbclk),
        .fb_rst_n (rst_n_fb),
        .clk80    (clk80_gated),
        .rst_n    (rst_n_80),
        .count    (count)
    );

    band_search #(.WIDTH(WIDTH)) search (
        .clk           (clk80_gated),
        .rst_n         (rst_n_80),
        .start         (search_start),
        .override      (band_override),
        .override_band (band_value),
        .step_log2     (step_log2),
        .near_log2     (near_log2),
        .count         (count),
        .band          (band),
        .done          (search_done)
    );

    // ---------------------------------------------------------------------------
    // Lock detection
    // ---------------------------------------------------------------------------
    logic acquire, wake, track, lock, loss;

    lock_detect #(.WIDTH(WIDTH)) detect (
        .clk              (clk80_gated),
        .rst_n            (rst_n_80),
        .acquire          (acquire),
        .wake             (wake),
        .track            (track),
        .count            (count),
        .vi_low           (vi_low_s),
        .vi_high          (vi_high_s),
        .wide             (wide_s),
        .flag_test        (flag_test),
        .window_log2      (window_log2),
        .windows_needed   (windows_needed),
        .acquire_run_log2 (acquire_run_log2),
        .wake_run_log2    (wake_run_log2),
        .lock             (lock),
        .loss             (loss)
    );

    // ---------------------------------------------------------------------------
    // Restart trim
    // ---------------------------------------------------------------------------
    logic trim_start, trim_trial, trim_refresh, trim_done, trim_at_end;

    trim_search restart_trim (
        .clk           (clk80),
        .rst_n         (rst_n_80),
        .start         (trim_start),
        .trial         (trim_trial),
        .refresh       (trim_refresh),
        .early         (early_s),
        .wake          (wake),
        .wide          (wide_s),
        .override      (trim_override),
        .override_slip (slip_value),
        .override_trim (trim_value),
        .slip          (slip),
        .trim          (trim),
        .done          (trim_done),
        .at_end        (trim_at_end)
    );

    // ---------------------------------------------------------------------------
    // Sequencer
    // ---------------------------------------------------------------------------
    // en, standby and chan come from clk80 logic and are ORed with their CTRL bits
    pll_seq sequencer (
        .clk            (clk80),
        .rst_n          (rst_n_80),
        .enable         (en || reg_enable),
        .standby        (standby || reg_standby),
        .chan           (chan || reg_chan),
        .auto_recal     (auto_recal),
        .recal          (recal),
        .clear_lost     (clear_lost),
        .clear_cal_fail (clear_cal_fail),
        .trim_override  (trim_override),
        .search_done    (search_done),
        .lock           (lock),
        .loss           (loss),
        .trim_done      (trim_done),
        .trim_at_end    (trim_at_end),
        .state          (state),
        .search_start   (search_start),
        .acquire        (acquire),
        .wake           (wake),
        .track          (track),
        .trim_start     (trim_start),
        .trim_trial     (trim_trial),
        .trim_refresh   (trim_refresh),
        .clock_run      (clock_run),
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
        .restart_req    (restart_req),
        .flag_test      (flag_test)
    );

endmodule
