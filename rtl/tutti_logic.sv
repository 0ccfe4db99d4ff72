// Tuning logic and ladder decoder under one top, for the OpenROAD flow
module tutti_logic (
    input  logic        refclk,
    input  logic        tune_en,
    input  logic        alive,
    input  logic [2:0]  trim,
    input  logic        fast,
    input  logic        slow,
    input  logic        room,
    output logic        cal,
    output logic        win,
    output logic        rst,
    output logic        strobe,
    output logic        locked,
    output logic [6:0]  tcode,
    output logic [7:0]  row,
    output logic [15:0] col
);

    logic [6:0] code;
    logic       active;

    tutti_tune tune (
        .refclk  (refclk),
        .tune_en (tune_en),
        .alive   (alive),
        .trim    (trim),
        .fast    (fast),
        .slow    (slow),
        .room    (room),
        .cal     (cal),
        .win     (win),
        .rst     (rst),
        .strobe  (strobe),
        .code    (code),
        .active  (active),
        .locked  (locked)
    );

    tutti_trim decoder (
        .trim   (trim),
        .code   (code),
        .active (active),
        .tcode  (tcode),
        .row    (row),
        .col    (col)
    );

endmodule
