// ------------------------------------------------------------------------------
// band_counter.sv    fbclk edge count, Gray-coded into clk80
// ------------------------------------------------------------------------------

module band_counter #(
    parameter int WIDTH = 14
) (
    input  logic             fbclk,
    input  logic             fb_rst_n,
    input  logic             clk80,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count
);

    // ---------------------------------------------------------------------------
    // fbclk domain
    // ---------------------------------------------------------------------------
    logic [WIDTH-1:0] binary, binary_next, gray;

    assign binary_next = binary + 1'b1;

    // gray must come straight from a flop, so only one bit moves per fbclk edge
    always_ff @(posedge fbclk or negedge fb_rst_n)
        if (!fb_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end

    // ---------------------------------------------------------------------------
    // clk80 domain
    // ---------------------------------------------------------------------------
    logic [WIDTH-1:0] gray_meta, gray_sync, decoded;

    for (genvar i = 0; i < WIDTH; i++) begin : gray_to_binary
        assign decoded[i] = ^(gray_sync >> i);
    end

    always_ff @(posedge clk80 or negedge rst_n)
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            count     <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
            count     <= decoded;
        end

endmodule
