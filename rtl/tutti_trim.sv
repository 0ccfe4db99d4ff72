// Bias code select and its row and column decode for the ladder
module tutti_trim (
    input  logic [2:0]  trim,
    input  logic [6:0]  code,
    input  logic        active,
    output logic [6:0]  tcode,
    output logic [7:0]  row,
    output logic [15:0] col
);

    // Pin code 16 trim sits on column 0 of the trim's own row
    always_comb begin
        tcode = active ? code : {trim, 4'd0};
        row = 8'd1 << tcode[6:4];
        col = 16'd1 << tcode[3:0];
    end

endmodule
