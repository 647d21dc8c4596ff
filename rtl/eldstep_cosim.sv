// ---------------------------------------------------------------------------
// eldstep_cosim.sv  Decoder wrapper for ngspice d_cosim
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// The Icarus shim maps the first net of a d_cosim vector to the most
// significant bit, so the SPICE vectors list the bits from the top down.
module eldstep_cosim (
    input  wire [20:0] din,
    output wire [24:0] dout
);

    wire [4:0] en;
    wire [3:0] sh;
    wire [3:0] tg6;
    wire [3:0] tg12;
    wire [3:0] tg18;
    wire [3:0] tg24;

    eldstep_dec decoder (
        .clk    (din[20]),
        .rst_n  (din[19]),
        .code   (din[18:16]),
        .trim6  (din[15:12]),
        .trim12 (din[11:8]),
        .trim18 (din[7:4]),
        .trim24 (din[3:0]),
        .en     (en),
        .sh     (sh),
        .tg6    (tg6),
        .tg12   (tg12),
        .tg18   (tg18),
        .tg24   (tg24)
    );

    assign dout = {en, sh, tg6, tg12, tg18, tg24};

endmodule
