// ------------------------------------------------------------------------------
// trim_search.sv    restart offset and delay trim, search and refresh
// ------------------------------------------------------------------------------

module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       trial,
    input  logic       refresh,
    input  logic       early,
    input  logic       override,
    input  logic [1:0] override_offset,
    input  logic [4:0] override_trim,
    output logic [1:0] offset,
    output logic [4:0] trim,
    output logic       done,
    output logic       at_end
);

    // The delay is parked at code 28 while the two offset bits are decided, so
    // the edge is left late by less than one offset step (about 101 ps). The
    // delay then takes codes 3 to 28, which keeps headroom at both ends for the
    // refresh at each wake.
    localparam logic [4:0] PARK = 5'd28;

    logic [2:0] step;
    logic       keep_offset, keep_delay;

    // early means the first feedback edge led: an offset trial advanced it too
    // far, and a delay trial did not delay it enough
    assign keep_offset = !early;
    assign keep_delay  = early;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            step   <= 3'd7;
            offset <= '0;
            trim   <= 5'd16;
        end else if (override) begin
            step   <= 3'd7;
            offset <= override_offset;
            trim   <= override_trim;
        end else if (start) begin
            step   <= '0;
            offset <= 2'b10;
            trim   <= PARK;
        end else if (trial && step != 3'd7) begin
            step <= step + 1'b1;
            case (step)
                3'd0:    offset <= {keep_offset, 1'b1};
                3'd1:    begin offset[0] <= keep_offset; trim <= 5'b10000; end
                default: begin
                    trim[3'd6 - step] <= keep_delay;
                    if (step != 3'd6) trim[3'd5 - step] <= 1'b1;
                end
            endcase
        end else if (refresh && step == 3'd7) begin
            if (early && trim != 5'd31)       trim <= trim + 1'b1;
            else if (!early && trim != 5'd0)  trim <= trim - 1'b1;
        end

    assign done   = step == 3'd7;
    assign at_end = trim == 5'd0 || trim == 5'd31;

endmodule
