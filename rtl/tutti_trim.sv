// Bias code select and its row and column decode for the ladder
module tutti_trim (
    input  logic [2:0]  trim,
    input  logic [6:0]  code,
    input  logic        active,
    output logic [6:0]  tcode,
    output logic [11:0] row,
    output logic [7:0]  col
);

    // Pin code 8 trim + 16 sits on column 0 of rows 2 to 9
    always_comb begin
        tcode = active ? code : {trim + 4'd2, 3'd0};
        row = 12'd1 << tcode[6:3];
        col = 8'd1 << tcode[2:0];
    end

endmodule
