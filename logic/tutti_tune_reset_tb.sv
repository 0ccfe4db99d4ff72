// Tuning logic from unknown and floating pins through start, lock, walk back and power-down
`timescale 1ns/1ps

module tutti_tune_reset_tb;

    localparam real HALF_PERIOD = 26.0;
    localparam int PERIOD_CLOCKS = 128;
    localparam int TRIM = 5;
    localparam int PIN_CODE = 16 * TRIM;
    localparam int TARGET = 45;
    localparam int LOCK_PERIODS = 160;
    localparam int WALK_PERIODS = 200;

    logic       refclk;
    logic       tune_en;
    logic       alive;
    logic [2:0] trim;
    logic       fast_pin;
    logic       slow_pin;
    wire        fast;
    wire        slow;
    logic       room;
    logic       cal;
    logic       win;
    logic       rst;
    logic       strobe;
    logic [6:0] code;
    logic       active;
    logic       locked;

    logic       clock_running = 1'b0;
    logic       driven = 1'b0;
    logic       correlator = 1'b0;
    int         samples = 0;
    int         unknown = 0;

    tutti_tune dut (
        .refclk(refclk),
        .tune_en(tune_en),
        .alive(alive),
        .trim(trim),
        .fast(fast),
        .slow(slow),
        .room(room),
        .cal(cal),
        .win(win),
        .rst(rst),
        .strobe(strobe),
        .code(code),
        .active(active),
        .locked(locked)
    );

    wire [12:0] outputs = {cal, win, rst, strobe, code, active, locked};

    always #(HALF_PERIOD)
        if (clock_running)
            refclk = ~refclk;

    // Correlator stand-in, fast above TARGET and slow below it while strobe is high
    assign fast = correlator ? strobe && code > 7'(TARGET) : fast_pin;
    assign slow = correlator ? strobe && code < 7'(TARGET) : slow_pin;

    // Samples fall between clock edges and go on while the clock is stopped.
    initial begin
        #(HALF_PERIOD / 2);
        forever begin
            if (driven) begin
                samples++;
                if ($isunknown(outputs)) begin
                    unknown++;
                    $display("unknown output at %0.1f ns: cal %b win %b rst %b strobe %b code %b active %b locked %b",
                             $realtime, cal, win, rst, strobe, code, active, locked);
                end
            end
            #(HALF_PERIOD);
        end
    end

    task automatic report_undriven(input string state);
        $display("pins %s: outputs %b, %s", state, outputs,
                 $isunknown(outputs) ? "unknown as expected" : "known");
    endtask

    task automatic clocks(input int count);
        repeat (count) @(posedge refclk);
    endtask

    task automatic wait_for_lock(input string from);
        int periods;
        periods = 0;
        while (locked !== 1'b1 && periods < LOCK_PERIODS) begin
            clocks(PERIOD_CLOCKS);
            periods++;
        end
        if (locked !== 1'b1)
            $display("missed: no lock within %0d periods %s", LOCK_PERIODS, from);
        else if (code !== 7'(TARGET))
            $display("missed: locked at code %0d %s, not at %0d", code, from, TARGET);
        else if (active !== 1'b1)
            $display("missed: locked with active low %s", from);
        else
            $display("locked at code %0d within %0d periods %s", code, periods, from);
    endtask

    // Levels are read on the falling edge, after the rising edge's updates.
    task automatic wait_for_walk();
        int count;
        count = 0;
        while (active !== 1'b0 && count < WALK_PERIODS * PERIOD_CLOCKS) begin
            @(negedge refclk);
            count++;
        end
        if (active !== 1'b0)
            $display("missed: still at code %0d after %0d periods of walk", code, WALK_PERIODS);
        else if (code !== 7'(PIN_CODE))
            $display("missed: active fell at code %0d, not at the pin code %0d", code, PIN_CODE);
        else
            $display("walked back to the pin code within %0d periods", count / PERIOD_CLOCKS + 1);
        clocks(5);
        expect_reset("after the walk back");
    endtask

    task automatic expect_reset(input string when);
        if ({cal, win, rst, strobe, code, active, locked} !== '0)
            $display("missed: outputs %b %s, not in reset", outputs, when);
    endtask

    initial begin
        // undriven pins
        {refclk, tune_en, alive, trim, fast_pin, slow_pin, room} = 'x;
        #200;
        report_undriven("unknown");
        {refclk, tune_en, alive, trim, fast_pin, slow_pin, room} = 'z;
        #200;
        report_undriven("floating");

        // driven, in reset with the clock running
        refclk = 1'b0;
        tune_en = 1'b0;
        alive = 1'b0;
        trim = 3'(TRIM);
        room = 1'b1;
        correlator = 1'b1;
        clock_running = 1'b1;
        clocks(2);
        driven = 1'b1;
        clocks(20);
        expect_reset("while alive is low");
        alive = 1'b1;
        clocks(20);
        expect_reset("while tune_en is low");

        // tune from the pin code, then walk back
        tune_en = 1'b1;
        wait_for_lock("from the pin code");
        tune_en = 1'b0;
        wait_for_walk();
        clocks(20);

        // tune_en tied high through power-up, and the bias lost while tuning
        tune_en = 1'b1;
        alive = 1'b0;
        clocks(20);
        alive = 1'b1;
        clocks(20 * PERIOD_CLOCKS);
        alive = 1'b0;
        #1;
        expect_reset("while alive is low");
        clocks(5);
        alive = 1'b1;
        wait_for_lock("after the bias returned");

        // clock stopped mid-walk, tune_en back high, clock restarted
        tune_en = 1'b0;
        clocks(10 * PERIOD_CLOCKS);
        clock_running = 1'b0;
        #5000;
        tune_en = 1'b1;
        #5000;
        clock_running = 1'b1;
        wait_for_lock("after the clock restarted");

        // tune_en back high just as the walk reaches the pin code
        tune_en = 1'b0;
        for (int count = 0; count < WALK_PERIODS * PERIOD_CLOCKS && code !== 7'(PIN_CODE); count++)
            @(negedge refclk);
        tune_en = 1'b1;
        wait_for_lock("with tune_en back high at the end of the walk");

        tune_en = 1'b0;
        wait_for_walk();
        clocks(20);

        $display("reset test done: %0d samples after the pins were driven", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
