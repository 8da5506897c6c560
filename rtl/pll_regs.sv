// ------------------------------------------------------------------------------
// pll_regs.sv    control and status registers on the clk80 bus
// ------------------------------------------------------------------------------

module pll_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    // status
    input  logic [3:0] state,
    input  logic       locked,
    input  logic       lost,
    input  logic       cal_fail,
    input  logic [4:0] band,
    input  logic [4:0] slip,
    input  logic [4:0] trim,

    // controls
    output logic       enable,
    output logic       standby,
    output logic       chan,
    output logic       auto_recal,
    output logic       recal,
    output logic       clear_lost,
    output logic       clear_cal_fail,
    output logic       band_override,
    output logic [4:0] band_value,
    output logic [3:0] step_log2,
    output logic [3:0] near_log2,
    output logic [3:0] window_log2,
    output logic [2:0] windows_needed,
    output logic [3:0] acquire_run_log2,
    output logic [3:0] wake_run_log2,
    output logic       trim_override,
    output logic [4:0] slip_value,
    output logic [4:0] trim_value
);

    // ---------------------------------------------------------------------------
    // Map
    // ---------------------------------------------------------------------------
    localparam logic [3:0] CTRL   = 4'h0;
    localparam logic [3:0] BAND   = 4'h1;
    localparam logic [3:0] SEARCH = 4'h2;
    localparam logic [3:0] LOCK   = 4'h3;
    localparam logic [3:0] RUN    = 4'h4;
    localparam logic [3:0] TRIM   = 4'h5;
    localparam logic [3:0] STATUS = 4'h6;
    localparam logic [3:0] SLIP   = 4'h7;

    // ---------------------------------------------------------------------------
    // Writes
    // ---------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            {auto_recal, chan, standby, enable} <= 4'b0000;
            recal            <= 1'b0;
            clear_lost       <= 1'b0;
            clear_cal_fail   <= 1'b0;
            band_override    <= 1'b0;
            band_value       <= 5'd16;
            step_log2        <= 4'd8;
            near_log2        <= 4'd9;
            window_log2      <= 4'd6;
            windows_needed   <= 3'd4;
            acquire_run_log2 <= 4'd6;
            wake_run_log2    <= 4'd4;
            trim_override    <= 1'b0;
            slip_value       <= 5'd0;
            trim_value       <= 5'd16;
        end else begin
            recal          <= 1'b0;
            clear_lost     <= 1'b0;
            clear_cal_fail <= 1'b0;
            if (we)
                case (addr)
                    CTRL: begin
                        {auto_recal, chan, standby, enable} <= wdata[3:0];
                        recal <= wdata[4];
                    end
                    BAND:   {band_override, band_value} <= {wdata[7], wdata[4:0]};
                    SEARCH: {near_log2, step_log2} <= wdata;
                    LOCK:   {windows_needed, window_log2} <= wdata[6:0];
                    RUN:    {wake_run_log2, acquire_run_log2} <= wdata;
                    TRIM:   {trim_override, trim_value} <= {wdata[7], wdata[4:0]};
                    STATUS: {clear_cal_fail, clear_lost} <= wdata[2:1];
                    SLIP:   slip_value <= wdata[4:0];
                    default: ;
                endcase
        end

    // ---------------------------------------------------------------------------
    // Reads
    // ---------------------------------------------------------------------------
    always_comb
        case (addr)
            CTRL:    rdata = {4'b0000, auto_recal, chan, standby, enable};
            BAND:    rdata = {band_override, 2'b00, band};
            SEARCH:  rdata = {near_log2, step_log2};
            LOCK:    rdata = {1'b0, windows_needed, window_log2};
            RUN:     rdata = {wake_run_log2, acquire_run_log2};
            TRIM:    rdata = {trim_override, 2'b00, trim};
            STATUS:  rdata = {state, 1'b0, cal_fail, lost, locked};
            SLIP:    rdata = {3'b000, slip};
            default: rdata = 8'h00;
        endcase

endmodule
