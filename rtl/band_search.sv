// ------------------------------------------------------------------------------
// band_search.sv    binary band search with a nearest-of-two choice
// ------------------------------------------------------------------------------

module band_search #(
    parameter int WIDTH  = 14,
    parameter int SETTLE = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             override,
    input  logic [4:0]       override_band,
    input  logic [3:0]       step_log2,
    input  logic [3:0]       near_log2,
    input  logic [WIDTH-1:0] count,
    output logic [4:0]       band,
    output logic             done
);

    typedef enum logic [1:0] {IDLE, WAIT, MEASURE, FINISHED} phase_t;

    phase_t           phase;
    logic [11:0]      timer;
    logic [WIDTH-1:0] window_start;
    logic [2:0]       bit_index;
    logic             near, second;
    logic [3:0]       step_shift, near_shift;
    logic [WIDTH-1:0] first_error;

    // ---------------------------------------------------------------------------
    // Window lengths, latched at start
    // ---------------------------------------------------------------------------
    logic [3:0] step_clamped, near_clamped;

    always_comb begin
        step_clamped = step_log2;
        if (step_clamped < 4'd6)  step_clamped = 4'd6;
        if (step_clamped > 4'd11) step_clamped = 4'd11;
        near_clamped = near_log2;
        if (near_clamped < 4'd6)  near_clamped = 4'd6;
        if (near_clamped > 4'd11) near_clamped = 4'd11;
    end

    logic [11:0] window_last;
    assign window_last = (12'd1 << (near ? near_shift : step_shift)) - 12'd1;

    // ---------------------------------------------------------------------------
    // Decisions
    // ---------------------------------------------------------------------------
    logic [WIDTH-1:0] measured, step_window, near_window, near_error;
    logic             fast;
    logic [4:0]       kept;

    assign measured    = count - window_start;
    assign step_window = WIDTH'(1) << step_shift;
    assign near_window = WIDTH'(1) << near_shift;
    assign near_error  = measured > near_window ? measured - near_window : near_window - measured;

    // a higher code switches in more capacitance, so a fast count keeps the bit
    assign fast = measured > step_window;
    assign kept = fast ? band : band & ~(5'd1 << bit_index);

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase        <= IDLE;
            timer        <= '0;
            window_start <= '0;
            bit_index    <= '0;
            near         <= 1'b0;
            second       <= 1'b0;
            step_shift   <= 4'd8;
            near_shift   <= 4'd9;
            first_error  <= '0;
            band         <= 5'd16;
        end else if (start) begin
            timer      <= '0;
            bit_index  <= 3'd4;
            near       <= 1'b0;
            second     <= 1'b0;
            step_shift <= step_clamped;
            near_shift <= near_clamped;
            band       <= override ? override_band : 5'd16;
            if (override) phase <= FINISHED;
            else          phase <= WAIT;
        end else begin
            case (phase)
                WAIT: begin
                    timer <= timer + 1'b1;
                    if (timer == 12'(SETTLE - 1)) begin
                        window_start <= count;
                        timer        <= '0;
                        phase        <= MEASURE;
                    end
                end

                MEASURE: begin
                    timer <= timer + 1'b1;
                    if (timer == window_last) begin
                        timer <= '0;
                        phase <= WAIT;
                        if (second) begin
                            // nearest of the two, the first measured on a tie
                            if (!(near_error < first_error)) band <= band - 1'b1;
                            phase <= FINISHED;
                        end else if (near) begin
                            first_error <= near_error;
                            second      <= 1'b1;
                            band        <= band + 1'b1;
                        end else if (bit_index != 3'd0) begin
                            bit_index <= bit_index - 1'b1;
                            band      <= kept | (5'd1 << (bit_index - 1'b1));
                        end else begin
                            // the channel lies between codes kept and kept + 1
                            band <= kept;
                            near <= 1'b1;
                            if (kept == 5'd31) phase <= FINISHED;
                        end
                    end
                end

                default: ;
            endcase
        end

    assign done = phase == FINISHED;

endmodule
