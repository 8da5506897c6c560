// ------------------------------------------------------------------------------
// mod_offset.sv    first-cycle modulus offset of the 2/3 chain
// ------------------------------------------------------------------------------

module mod_offset (
    input  logic       divclk,
    input  logic       div_rst,
    input  logic       n0,
    input  logic [1:0] offset,
    output logic [3:0] p
);

    // chain code p3..p0 divides by 16 + p
    logic       first;
    logic [3:0] p_run, p_first;

    assign p_run   = 4'd14 + {3'b000, n0};
    assign p_first = p_run - {2'b00, offset};

    // The chain reads p late in each output cycle, so dropping first on the
    // rising output edge shortens exactly one cycle. Both mux inputs are static,
    // so each bit of p moves at most once.
    always_ff @(posedge divclk or posedge div_rst)
        if (div_rst) first <= 1'b1;
        else         first <= 1'b0;

    assign p = first ? p_first : p_run;

endmodule
