// Trim decoder from unknown and floating pins to every code change
`timescale 1ns/1ps

module tutti_trim_reset_tb;

    localparam int CODES = 8;
    localparam int UNTRIMMED = 4;
    localparam int HOLD_STEPS = 3;

    logic [2:0] trim;
    logic [7:0] sel;
    logic driven = 1'b0;
    int samples = 0;
    int unknown = 0;

    tutti_trim dut (
        .trim(trim),
        .sel(sel)
    );

    task automatic count(input string how);
        samples++;
        if ($isunknown(sel)) begin
            unknown++;
            $display("unknown select (%s) at %0.1f ns: trim %b, sel %b", how, $realtime, trim, sel);
        end
    endtask

    // Samples fall halfway between pin changes, which come on whole steps.
    initial begin
        #0.5;
        forever begin
            if (driven)
                count("sample");
            #1;
        end
    end

    // Every settled change of sel is judged too, so an unknown that lasts less than a step shows.
    always @(sel)
        if (driven)
            count("change");

    task automatic report_undriven(input string state);
        $display("trim pins %s: trim %b, sel %b, %s", state, trim, sel,
                 $isunknown(sel) ? "unknown as expected" : "known");
    endtask

    task automatic hold(input logic [2:0] code);
        trim = code;
        repeat (HOLD_STEPS) #1;
    endtask

    task automatic skew(input logic [2:0] code);
        // Pins change one at a time, as from unequal wires.
        for (int bit_index = 0; bit_index < 3; bit_index++) begin
            trim[bit_index] = code[bit_index];
            #1;
        end
    endtask

    initial begin
        // undriven pins
        trim = 3'bxxx;
        #4;
        report_undriven("unknown");
        trim = 3'bzzz;
        #4;
        report_undriven("floating");

        // driven, untrimmed code first
        trim = 3'(UNTRIMMED);
        driven = 1'b1;
        repeat (HOLD_STEPS) #1;

        // codes up and down
        for (int code = 0; code < CODES; code++)
            hold(3'(code));
        for (int code = CODES - 1; code >= 0; code--)
            hold(3'(code));

        // every change from one code to another, at once and pin by pin
        for (int from = 0; from < CODES; from++)
            for (int to = 0; to < CODES; to++) begin
                hold(3'(from));
                hold(3'(to));
                hold(3'(from));
                skew(3'(to));
            end

        hold(3'(UNTRIMMED));
        $display("reset test done: %0d samples after the pins were driven", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
