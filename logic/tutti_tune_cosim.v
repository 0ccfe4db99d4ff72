// tutti_tune as one input and one output vector for d_cosim, whose Verilator build reorders ports
module tutti_tune_cosim (
    input  logic [8:0]  pins_in,
    output logic [12:0] pins_out
);

    tutti_tune tune (
        .refclk(pins_in[0]),
        .tune_en(pins_in[1]),
        .alive(pins_in[2]),
        .trim(pins_in[5:3]),
        .fast(pins_in[6]),
        .slow(pins_in[7]),
        .room(pins_in[8]),
        .cal(pins_out[0]),
        .win(pins_out[1]),
        .rst(pins_out[2]),
        .strobe(pins_out[3]),
        .code(pins_out[10:4]),
        .active(pins_out[11]),
        .locked(pins_out[12])
    );

endmodule
