// Trim decoder that leaves code 5 unassigned
module tutti_trim (
    input  logic [2:0] trim,
    output logic [7:0] sel
);

    always_comb
        case (trim)
            3'd0: sel = 8'h01;
            3'd1: sel = 8'h02;
            3'd2: sel = 8'h04;
            3'd3: sel = 8'h08;
            3'd4: sel = 8'h10;
            3'd6: sel = 8'h40;
            3'd7: sel = 8'h80;
            default: sel = 'x;
        endcase

endmodule
