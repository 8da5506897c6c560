// ------------------------------------------------------------------------------
// clock_gate.sv    latch-based clock gate
// ------------------------------------------------------------------------------

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

    logic enable_latched;

    // The latch is open while clk is low, so an enable that settles in the low
    // phase reaches the AND before the next rising edge and never clips a pulse.
    always_latch
        if (!clk) enable_latched = enable;

    assign gated = clk & enable_latched;

endmodule
