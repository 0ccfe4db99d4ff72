// tutti_trim as one input and one output vector for d_cosim
module tutti_trim_cosim (
    input  logic [10:0] pins_in,
    output logic [30:0] pins_out
);

    tutti_trim trim (
        .trim(pins_in[2:0]),
        .code(pins_in[9:3]),
        .active(pins_in[10]),
        .tcode(pins_out[6:0]),
        .row(pins_out[14:7]),
        .col(pins_out[30:15])
    );

endmodule
