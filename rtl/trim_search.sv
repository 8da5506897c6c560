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

    // The delay is parked at code 3 while the two offset bits are decided. One
    // offset step (about 101 ps) then leaves a residual of codes 3 to 28, which
    // keeps headroom at both ends for the refresh at each wake.
    localparam logic [4:0] PARK = 5'd3;

    logic [2:0] step;
    logic       keep;

    // early means the first feedback edge led, so the last trial advanced it too far
    assign keep = !early;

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
                3'd0:    offset <= {keep, 1'b1};
                3'd1:    begin offset[0] <= keep; trim <= 5'b10000; end
                default: begin
                    trim[3'd6 - step] <= keep;
                    if (step != 3'd6) trim[3'd5 - step] <= 1'b1;
                end
            endcase
        end else if (refresh && step == 3'd7) begin
            if (early && trim != 5'd0)        trim <= trim - 1'b1;
            else if (!early && trim != 5'd31) trim <= trim + 1'b1;
        end

    assign done   = step == 3'd7;
    assign at_end = trim == 5'd0 || trim == 5'd31;

endmodule
