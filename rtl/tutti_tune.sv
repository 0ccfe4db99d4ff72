// Tuning logic of the bias code against the reference clock
//
// A prescaler divides refclk by 128 into the calibration period, and the rest of the logic runs on
// refclk too, moving at the period's counts. Each frame of an integrate and a read period yields one
// decision of the correlator (fast, slow or hold), by which the code is searched from the pin code
// in halving steps from 32 and then tracked one step after two equal decisions, with a settling wait
// after every change. When tune_en falls, the code walks back to the pin code one step at a time
// and the logic returns to reset.
module tutti_tune #(
    parameter int SETTLE = 3
) (
    input  logic       refclk,
    input  logic       tune_en,
    input  logic       alive,
    input  logic [2:0] trim,
    input  logic       fast,
    input  logic       slow,
    input  logic       room,
    output logic       cal,
    output logic       win,
    output logic       rst,
    output logic       strobe,
    output logic [6:0] code,
    output logic       active,
    output logic       locked
);

    localparam logic [6:0] TOP_CODE = 7'd127;
    localparam logic [5:0] FIRST_STEP = 6'd32;
    localparam int STROBE_COUNTS = 16;
    localparam int SETTLE_BITS = $clog2(SETTLE + 1);
    localparam logic [SETTLE_BITS-1:0] SETTLE_PERIODS = SETTLE_BITS'(SETTLE);

    typedef enum logic [2:0] {IDLE, SETTLING, INTEGRATE, READ, WALK} state_t;

    // Reset release, synchronised
    // engaged follows active a clock late and is cleared by alive alone. It holds the reset off
    // during a walk back, and lets the code reach the pins a clock before it is cleared.
    logic       engaged;
    logic       reset_request_n;
    logic [1:0] reset_sync;
    logic       reset_n;

    assign reset_request_n = alive & (tune_en | engaged);

    always_ff @(posedge refclk or negedge alive)
        if (!alive)
            engaged <= 1'b0;
        else
            engaged <= active;

    always_ff @(posedge refclk or negedge reset_request_n)
        if (!reset_request_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Input synchronisers
    logic [1:0] enable_sync;
    logic [1:0] room_sync;
    logic       enabled;
    logic       room_left;

    always_ff @(posedge refclk or negedge reset_n)
        if (!reset_n) begin
            enable_sync <= 2'b00;
            room_sync <= 2'b00;
        end else begin
            enable_sync <= {enable_sync[0], tune_en};
            room_sync <= {room_sync[0], room};
        end

    assign enabled = enable_sync[1];
    assign room_left = room_sync[1];

    // State
    // Yosys would recode the state one-hot, which costs about 40 cells here.
    (* fsm_encoding = "none" *)
    state_t                 state;
    state_t                 state_next;
    logic [6:0]             count;
    logic [SETTLE_BITS-1:0] settle, settle_next;
    logic [5:0]             step, step_next;
    logic                   acquiring, acquiring_next;
    logic                   last_fast, last_fast_next;
    logic                   last_slow, last_slow_next;
    logic [2:0]             holds, holds_next;
    logic [6:0]             code_next;
    logic                   active_next;
    logic                   locked_next;

    // code +- step for a one-hot step, a carry or borrow run from the step's bit, with the borrow out
    function automatic logic [7:0] offset(input logic [6:0] value, input logic [5:0] amount,
                                          input logic down);
        logic       carry;
        logic [6:0] start;
        logic [7:0] result;

        start = {1'b0, amount};
        carry = 1'b0;
        for (int i = 0; i < 7; i++) begin
            carry = carry | start[i];
            result[i] = value[i] ^ carry;
            carry = carry & (value[i] ^ down);
        end
        result[7] = carry;
        offset = result;
    endfunction

    // Code arithmetic
    logic [6:0] pin_code;
    logic       at_pin;
    logic       lower;
    logic [7:0] sum;
    logic [6:0] moved_code;
    logic       can_move;
    logic       period_end;
    logic       decide;

    always_comb begin
        pin_code = {trim, 4'd0};
        at_pin = code == pin_code;

        // A fast filter lowers the code, a slow one raises it, and the walk heads for the pin code.
        lower = state == WALK ? code > pin_code : fast;
        sum = offset(code, step, lower);

        // Clamp on a borrow or carry out
        if (sum[7])
            moved_code = lower ? 7'd0 : TOP_CODE;
        else
            moved_code = sum[6:0];
        can_move = lower ? code != 7'd0 : room_left && code != TOP_CODE;

        period_end = &count;
        decide = state == READ && count == 7'(STROBE_COUNTS - 1);
    end

    // Next state
    always_comb begin
        state_next = state;
        settle_next = settle;
        step_next = step;
        acquiring_next = acquiring;
        last_fast_next = last_fast;
        last_slow_next = last_slow;
        holds_next = holds;
        code_next = code;
        active_next = active;
        locked_next = locked;

        case (state)
            IDLE:
                if (enabled) begin
                    code_next = pin_code;
                    active_next = 1'b1;
                    acquiring_next = 1'b1;
                    step_next = FIRST_STEP;
                    settle_next = SETTLE_PERIODS;
                    state_next = SETTLING;
                end

            SETTLING, INTEGRATE, READ:
                if (!enabled) begin
                    locked_next = 1'b0;
                    step_next = 6'd1;
                    settle_next = SETTLE_PERIODS;
                    state_next = WALK;
                end else if (decide && (fast || slow)) begin
                    holds_next = 3'd0;
                    if (acquiring || (fast && last_fast) || (slow && last_slow)) begin
                        last_fast_next = 1'b0;
                        last_slow_next = 1'b0;
                        if (can_move) begin
                            code_next = moved_code;
                            settle_next = SETTLE_PERIODS;
                            state_next = SETTLING;
                        end
                    end else begin
                        last_fast_next = fast;
                        last_slow_next = slow;
                    end
                    if (step == 6'd1)
                        acquiring_next = 1'b0;
                    else
                        step_next = step >> 1;
                end else if (decide) begin
                    acquiring_next = 1'b0;
                    step_next = 6'd1;
                    last_fast_next = 1'b0;
                    last_slow_next = 1'b0;
                    holds_next = holds + 3'd1;
                    if (holds == 3'd7)
                        locked_next = 1'b1;
                end else if (period_end) begin
                    if (state == INTEGRATE)
                        state_next = READ;
                    else if (state == READ || settle == '0)
                        state_next = INTEGRATE;
                    else
                        settle_next = settle - 1'b1;
                end

            WALK:
                // Active is raised again because it can already have fallen at the pin code when
                // tune_en returns inside the synchroniser's delay, which also holds the reset off.
                if (enabled) begin
                    active_next = 1'b1;
                    acquiring_next = 1'b1;
                    step_next = FIRST_STEP;
                    holds_next = 3'd0;
                    last_fast_next = 1'b0;
                    last_slow_next = 1'b0;
                    settle_next = SETTLE_PERIODS;
                    state_next = SETTLING;
                end else if (at_pin) begin
                    // The pins take the bias back, and the reset request follows.
                    active_next = 1'b0;
                end else if (period_end) begin
                    if (settle == '0) begin
                        code_next = moved_code;
                        settle_next = SETTLE_PERIODS - 1'b1;
                    end else begin
                        settle_next = settle - 1'b1;
                    end
                end

            // An unknown state stays unknown in simulation, so a missing reset shows.
            default:
                state_next = state_t'('x);
        endcase
    end

    // Registers, outputs included so that none can glitch
    always_ff @(posedge refclk or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            count <= '0;
            settle <= '0;
            step <= '0;
            acquiring <= 1'b0;
            last_fast <= 1'b0;
            last_slow <= 1'b0;
            holds <= '0;
            code <= '0;
            active <= 1'b0;
            locked <= 1'b0;
            cal <= 1'b0;
            win <= 1'b0;
            rst <= 1'b0;
            strobe <= 1'b0;
        end else begin
            state <= state_next;
            count <= count + 7'd1;
            settle <= settle_next;
            step <= step_next;
            acquiring <= acquiring_next;
            last_fast <= last_fast_next;
            last_slow <= last_slow_next;
            holds <= holds_next;
            code <= code_next;
            active <= active_next;
            locked <= locked_next;
            cal <= (state_next == SETTLING || state_next == INTEGRATE || state_next == READ)
                   && !(count[6] ^ &count[5:0]);
            win <= state_next == INTEGRATE && !(count[6] ^ &count[5:0]);
            rst <= state_next == SETTLING || state_next == WALK
                   || (state_next == READ && count >= 7'(STROBE_COUNTS - 1) && !period_end);
            strobe <= state_next == READ && (count < 7'(STROBE_COUNTS - 1) || period_end);
        end

endmodule
