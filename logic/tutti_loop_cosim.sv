// tutti_tune and tutti_trim for d_cosim in Icarus, with refclk running inside
`timescale 1ns/1ps

module tutti_loop_cosim (
    input  logic [7:0]  pins_in,
    output logic [12:0] pins_out
);

    // 19.2 MHz to the picosecond. The clock never reaches ngspice, which then steps at the pace
    // of the filter and not of refclk.
    localparam real HALF_PERIOD = 26.042;

    logic        refclk = 1'b0;
    logic [6:0]  code;
    logic        active;
    logic [6:0]  tcode;
    logic [7:0]  row;
    logic [15:0] col;

    always #(HALF_PERIOD) refclk = ~refclk;

    tutti_tune tune (
        .refclk(refclk),
        .tune_en(pins_in[0]),
        .alive(pins_in[1]),
        .trim(pins_in[4:2]),
        .fast(pins_in[5]),
        .slow(pins_in[6]),
        .room(pins_in[7]),
        .cal(pins_out[0]),
        .win(pins_out[1]),
        .rst(pins_out[2]),
        .strobe(pins_out[3]),
        .code(code),
        .active(active),
        .locked(pins_out[12])
    );

    tutti_trim select (
        .trim(pins_in[4:2]),
        .code(code),
        .active(active),
        .tcode(tcode),
        .row(row),
        .col(col)
    );

    assign pins_out[10:4] = tcode;
    assign pins_out[11] = active;

endmodule
