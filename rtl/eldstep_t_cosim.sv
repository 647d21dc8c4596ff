// ---------------------------------------------------------------------------
// eldstep_t_cosim.sv  T decoder wrapper for ngspice d_cosim
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// The Icarus shim holds each port's value in one 32-bit word and maps the
// first net of a port to its most significant bit. The 33 inputs and 44
// outputs are therefore split into two ports each, no wider than 32 bits,
// and the SPICE vectors list the ports in order and their bits from the top
// down. A port wider than 32 bits hangs ngspice on the first output change.
module eldstep_t_cosim (
    input  wire [4:0]  din_control,
    input  wire [27:0] din_trim,
    output wire [15:0] dout_path,
    output wire [27:0] dout_trim
);

    wire [7:0] en;
    wire [7:0] sh;
    wire [3:0] tg3;
    wire [3:0] tg6;
    wire [3:0] tg9;
    wire [3:0] tg12;
    wire [3:0] tg15;
    wire [3:0] tg18;
    wire [3:0] tg21;

    eldstep_t_dec decoder (
        .clk    (din_control[4]),
        .rst_n  (din_control[3]),
        .code   (din_control[2:0]),
        .trim3  (din_trim[27:24]),
        .trim6  (din_trim[23:20]),
        .trim9  (din_trim[19:16]),
        .trim12 (din_trim[15:12]),
        .trim15 (din_trim[11:8]),
        .trim18 (din_trim[7:4]),
        .trim21 (din_trim[3:0]),
        .en     (en),
        .sh     (sh),
        .tg3    (tg3),
        .tg6    (tg6),
        .tg9    (tg9),
        .tg12   (tg12),
        .tg15   (tg15),
        .tg18   (tg18),
        .tg21   (tg21)
    );

    assign dout_path = {en, sh};
    assign dout_trim = {tg3, tg6, tg9, tg12, tg15, tg18, tg21};

endmodule
