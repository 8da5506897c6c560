// ------------------------------------------------------------------------------
// pll_seq.sv    start-up, calibration and standby sequencer
// ------------------------------------------------------------------------------

module pll_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       standby,
    input  logic       chan,
    input  logic       auto_recal,
    input  logic       recal,
    input  logic       clear_lost,
    input  logic       clear_cal_fail,
    input  logic       trim_override,
    input  logic       search_done,
    input  logic       lock,
    input  logic       loss,
    input  logic       trim_done,
    input  logic       trim_at_end,

    output logic [3:0] state,
    output logic       search_start,
    output logic       acquire,
    output logic       wake,
    output logic       track,
    output logic       trim_start,
    output logic       trim_trial,
    output logic       trim_refresh,
    output logic       clock_run,

    output logic       n0,
    output logic       locked,
    output logic       lost,
    output logic       cal_fail,
    output logic       en_bias,
    output logic       en_vco,
    output logic       en_div,
    output logic       en_cp,
    output logic       en_out,
    output logic       hold,
    output logic       precharge,
    output logic       restart_req,
    output logic       flag_test
);

    // ---------------------------------------------------------------------------
    // States and timing, in clk80 cycles
    // ---------------------------------------------------------------------------
    localparam logic [3:0] OFF     = 4'd0;
    localparam logic [3:0] BIAS    = 4'd1;
    localparam logic [3:0] START   = 4'd2;
    localparam logic [3:0] SEARCH  = 4'd3;
    localparam logic [3:0] ACQUIRE = 4'd4;
    localparam logic [3:0] TRIM    = 4'd5;
    localparam logic [3:0] LOCKED  = 4'd6;
    localparam logic [3:0] STANDBY = 4'd7;
    localparam logic [3:0] WAKE    = 4'd8;
    localparam logic [3:0] FAIL    = 4'd9;

    // With slip 31 the first comparison comes 37 reference cycles after
    // restart_req rises, and early then takes up to three clk80 cycles through its
    // synchroniser. A trial waits for it with a cycle to spare, since earlier it
    // would take the early of the previous release. The refresh also needs wide
    // from the flag's flip-flop over two cycles, so it waits one cycle longer.
    localparam logic [9:0] BIAS_LAST     = 10'd399;   // 5 us
    localparam logic [9:0] START_LAST    = 10'd7;
    localparam logic [9:0] ACQUIRE_LAST  = 10'd799;   // 10 us
    localparam logic [9:0] SLEEP_LAST    = 10'd3;
    localparam logic [9:0] TRIAL_LAST    = 10'd19;
    localparam logic [9:0] HOLD_OPEN_AT  = 10'd1;
    localparam logic [9:0] RESTART_AT    = 10'd2;
    localparam logic [9:0] DETECT_FROM   = 10'd6;
    localparam logic [9:0] REFRESH_AT    = 10'd16;
    localparam logic [9:0] WAKE_LAST     = 10'd399;
    localparam logic [9:0] GATE_AFTER    = 10'd2;

    logic [9:0] timer, timer_next;
    logic [3:0] state_next;
    logic       need_trim;
    logic       set_lost, set_cal_fail;

    // ---------------------------------------------------------------------------
    // Next state
    // ---------------------------------------------------------------------------
    always_comb begin
        state_next   = state;
        timer_next   = timer == 10'h3ff ? timer : timer + 1'b1;
        search_start = 1'b0;
        trim_start   = 1'b0;
        trim_trial   = 1'b0;
        trim_refresh = 1'b0;
        set_lost     = 1'b0;
        set_cal_fail = 1'b0;

        case (state)
            OFF:
                if (enable) state_next = BIAS;

            BIAS:
                if (timer == BIAS_LAST) state_next = START;

            START:
                if (timer == START_LAST) begin
                    state_next   = SEARCH;
                    search_start = 1'b1;
                end

            SEARCH:
                if (search_done) state_next = ACQUIRE;

            ACQUIRE:
                if (lock) begin
                    state_next = need_trim && !trim_override ? TRIM : LOCKED;
                    trim_start = need_trim && !trim_override;
                end else if (timer == ACQUIRE_LAST) begin
                    state_next   = FAIL;
                    set_cal_fail = 1'b1;
                end

            TRIM:
                if (timer == SLEEP_LAST && trim_done) begin
                    state_next = WAKE;
                end else if (timer == TRIAL_LAST) begin
                    trim_trial = 1'b1;
                    timer_next = '0;
                end

            LOCKED:
                if (loss) begin
                    set_lost   = 1'b1;
                    state_next = auto_recal ? START : ACQUIRE;
                end else if (standby) begin
                    state_next = STANDBY;
                end

            STANDBY:
                if (!standby && timer != '0) state_next = WAKE;

            WAKE: begin
                trim_refresh = timer == REFRESH_AT && !trim_override;
                if (standby)                 state_next = STANDBY;
                else if (lock)               state_next = LOCKED;
                else if (timer == WAKE_LAST) state_next = ACQUIRE;
            end

            default: ;
        endcase

        // a new channel or a requested calibration restarts from the oscillator
        if (state != OFF && state != BIAS && state != STANDBY && (chan != n0 || recal)) begin
            state_next   = START;
            search_start = 1'b0;
            trim_start   = 1'b0;
        end

        if (!enable) begin
            state_next   = OFF;
            search_start = 1'b0;
            trim_start   = 1'b0;
        end

        if (state_next != state) timer_next = '0;

        // a trim at either end of its range cannot follow drift
        if (trim_done && !trim_override && trim_at_end && (state == WAKE || state == LOCKED))
            set_cal_fail = 1'b1;
    end

    // ---------------------------------------------------------------------------
    // Analogue controls, decoded from the next state
    // ---------------------------------------------------------------------------
    logic [7:0] controls;

    // The pumps come on at wake entry so that they match and their dump nodes
    // track before the first comparison, about 37 ns later. Entering STANDBY or
    // TRIM, hold is set one cycle before the pumps and the oscillator stop.
    always_comb begin
        controls = 8'b0;
        case (state_next)
            BIAS:    controls = 8'b1000_0010;
            START:   controls = {1'b1, timer_next >= 10'd2, timer_next >= 10'd2, 3'b000, 1'b1,
                                 timer_next >= 10'd4};
            SEARCH:  controls = 8'b1110_0011;
            ACQUIRE: controls = 8'b1111_0001;
            TRIM:    controls = {1'b1, {2{timer_next == '0 || timer_next >= 10'd4}}, state != TRIM, 1'b0,
                                 1'b1, 1'b0, timer_next == '0 || timer_next >= 10'd6};
            LOCKED:  controls = 8'b1111_1001;
            STANDBY: controls = {1'b1, {4{timer_next == '0}}, 1'b1, 1'b0, timer_next == '0};
            WAKE:    controls = {5'b11111, timer_next < HOLD_OPEN_AT, 1'b0, timer_next >= RESTART_AT};
            FAIL:    controls = 8'b1000_0000;
            default: ;
        endcase
    end

    // ---------------------------------------------------------------------------
    // Registers
    // ---------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= OFF;
            timer     <= '0;
            need_trim <= 1'b0;
            n0        <= 1'b0;
            locked    <= 1'b0;
            lost      <= 1'b0;
            cal_fail  <= 1'b0;
            {en_bias, en_vco, en_div, en_cp, en_out, hold, precharge, restart_req} <= 8'b0;
            flag_test <= 1'b0;
        end else begin
            state  <= state_next;
            timer  <= timer_next;
            locked <= state_next == LOCKED;
            {en_bias, en_vco, en_div, en_cp, en_out, hold, precharge, restart_req} <= controls;

            // A flag stuck low must be seen before lock, so the first cycle of
            // WAKE and of ACQUIRE sets the flag latch through its test input.
            flag_test <= state_next != state && (state_next == WAKE || state_next == ACQUIRE);

            if (state_next == START && state != START) begin
                n0        <= chan;
                need_trim <= 1'b1;
            end else if (trim_start) begin
                need_trim <= 1'b0;
            end

            if (set_lost)                                   lost <= 1'b1;
            else if (clear_lost || state_next == BIAS)      lost <= 1'b0;

            if (set_cal_fail)                               cal_fail <= 1'b1;
            else if (clear_cal_fail || state_next == START) cal_fail <= 1'b0;
        end

    assign acquire = state == ACQUIRE;
    assign wake    = state == WAKE && timer >= DETECT_FROM;
    assign track   = state == LOCKED;

    // blocks idle in standby keep two clocks there, so they see their idle inputs
    assign clock_run = !(state == STANDBY && timer >= GATE_AFTER);

endmodule
