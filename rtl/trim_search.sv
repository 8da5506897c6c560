// ------------------------------------------------------------------------------
// trim_search.sv    restart slip and delay trim, search and refresh
// ------------------------------------------------------------------------------

module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       trial,
    input  logic       refresh,
    input  logic       early,
    input  logic       wake,
    input  logic       wide,
    input  logic       override,
    input  logic [4:0] override_slip,
    input  logic [4:0] override_trim,
    output logic [4:0] slip,
    output logic [4:0] trim,
    output logic       done,
    output logic       at_end
);

    // The arbiter wraps half a reference period from ref. With the error at slip
    // 0 between about -0.6 and -2.1 ns and the delay parked at code 24, the error
    // is monotonic over slips 12 to 27, and the slip found leaves the edge late by
    // less than one VCO period (about 16 codes). The delay then ends between codes
    // 8 and 24, which keeps headroom at both ends for the refresh at each wake.
    localparam logic [4:0] PARK      = 5'd24;
    localparam logic [4:0] SLIP_LOW  = 5'd12;
    localparam logic [4:0] DELAY_MID = 5'd16;
    localparam logic [4:0] CARRY     = 5'd16;
    localparam logic [3:0] SLIP_LAST = 4'd3;
    localparam logic [3:0] DONE      = 4'd9;

    logic [3:0] step, choice, choice_next;
    logic [2:0] delay_bit;
    logic       keep_slip, keep_delay;

    // early means the fb edge led: a slip trial advanced it too far, and a delay
    // trial did not delay it enough
    assign keep_slip  = !early;
    assign keep_delay = early;

    // ---------------------------------------------------------------------------
    // Trial codes
    // ---------------------------------------------------------------------------
    assign choice    = 4'(slip - SLIP_LOW);
    assign delay_bit = 3'(4'd8 - step);

    always_comb begin
        choice_next = choice;
        choice_next[2'd3 - step[1:0]] = keep_slip;
        if (step != SLIP_LAST) choice_next[2'd2 - step[1:0]] = 1'b1;
    end

    // ---------------------------------------------------------------------------
    // Whole slip at a wake
    // ---------------------------------------------------------------------------
    // A first edge a whole VCO period off holds wide over several comparisons
    // while the loop pulls it in, but an error just past the flag's threshold
    // clears within one clk80 cycle. Only wide in two cycles in a row therefore
    // takes a whole slip, so that a step of 30 ps is still followed code by code.
    logic       wide_before, whole, slip_whole;
    logic [1:0] whole_slips;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)     {wide_before, whole} <= 2'b00;
        else if (!wake) {wide_before, whole} <= 2'b00;
        else begin
            wide_before <= wide;
            if (wide && wide_before) whole <= 1'b1;
        end

    assign slip_whole = whole && whole_slips != 2'b11 && (early ? slip != 5'd0 : slip != 5'd31);

    // ---------------------------------------------------------------------------
    // Search and refresh
    // ---------------------------------------------------------------------------
    // A carry moves the slip by one VCO period, so the delay moves 16 codes back
    // from the end it reached. A whole slip keeps the delay. After two whole slips
    // in a row the next wide wake steps the delay instead, so that an error near
    // half a period cannot swing from side to side at every wake.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            step        <= DONE;
            slip        <= '0;
            trim        <= DELAY_MID;
            whole_slips <= '0;
        end else if (override) begin
            step        <= DONE;
            slip        <= override_slip;
            trim        <= override_trim;
            whole_slips <= '0;
        end else if (start) begin
            step        <= '0;
            slip        <= SLIP_LOW + 5'd8;
            trim        <= PARK;
            whole_slips <= '0;
        end else if (trial && !done) begin
            step <= step + 1'b1;
            if (step <= SLIP_LAST) begin
                slip <= SLIP_LOW + {1'b0, choice_next};
                if (step == SLIP_LAST) trim <= DELAY_MID;
            end else begin
                trim[delay_bit] <= keep_delay;
                if (delay_bit != 3'd0) trim[delay_bit - 1'b1] <= 1'b1;
            end
        end else if (refresh && done) begin
            whole_slips <= {whole_slips[0], slip_whole};
            if (slip_whole)
                slip <= early ? slip - 1'b1 : slip + 1'b1;
            else if (early) begin
                if (trim != 5'd31)     trim <= trim + 1'b1;
                else if (slip != 5'd0) begin slip <= slip - 1'b1; trim <= 5'd31 - CARRY; end
            end else begin
                if (trim != 5'd0)       trim <= trim - 1'b1;
                else if (slip != 5'd31) begin slip <= slip + 1'b1; trim <= CARRY; end
            end
        end

    assign done   = step == DONE;
    assign at_end = (trim == 5'd31 && slip == 5'd0) || (trim == 5'd0 && slip == 5'd31);

endmodule
