// ---------------------------------------------------------------------------
// eldstep_t_dec.sv  Step decoder of the T variant
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module eldstep_t_dec (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] code,
    input  logic [3:0] trim3,
    input  logic [3:0] trim6,
    input  logic [3:0] trim9,
    input  logic [3:0] trim12,
    input  logic [3:0] trim15,
    input  logic [3:0] trim18,
    input  logic [3:0] trim21,
    output logic [7:0] en,
    output logic [7:0] sh,
    output logic [3:0] tg3,
    output logic [3:0] tg6,
    output logic [3:0] tg9,
    output logic [3:0] tg12,
    output logic [3:0] tg15,
    output logic [3:0] tg18,
    output logic [3:0] tg21
);

    // Path numbers: 0 through, n the 3n dB branch
    localparam logic [2:0] PATH_THROUGH = 3'd0;
    localparam logic [2:0] PATH_21      = 3'd7;

    function automatic logic [7:0] series_of(input logic [2:0] path_number);
        return 8'b0000_0001 << path_number;
    endfunction

    // sh[0] is the through path's M0s, on whenever that path is off. The T
    // branches keep their own shunt on in every state.
    function automatic logic [7:0] shunt_of(input logic [2:0] path_number);
        return {7'b111_1111, path_number != PATH_THROUGH};
    endfunction

    logic       gclk;
    logic       clock_enable;
    logic       reset_meta;
    logic       reset_sync_n;
    logic [2:0] path;
    logic [2:0] path_next;
    logic       breaking;
    logic       breaking_next;
    logic [7:0] en_next;
    logic [7:0] sh_next;

    // Next state
    always_comb begin
        path_next     = path;
        breaking_next = 1'b0;
        en_next       = series_of(path);
        sh_next       = shunt_of(path);
        if (breaking) begin
            path_next = code;
            en_next   = series_of(code);
            sh_next   = shunt_of(code);
        end else if (code != path) begin
            breaking_next = 1'b1;
            en_next       = 8'b0000_0000;
            sh_next       = 8'b1111_1111;
        end
    end

    // Clock gate
    // The enable stays high until reset release has left the synchroniser,
    // because its flops sit behind the gate as well.
    assign clock_enable = !reset_sync_n
                        || {path_next, breaking_next, en_next, sh_next} != {path, breaking, en, sh};

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gclk),
        .CLK  (clk),
        .GATE (clock_enable)
    );

    // Reset synchroniser
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // Path registers
    always_ff @(posedge gclk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            path     <= PATH_21;
            breaking <= 1'b0;
            en       <= series_of(PATH_21);
            sh       <= 8'b1111_1111;
        end else begin
            path     <= path_next;
            breaking <= breaking_next;
            en       <= en_next;
            sh       <= sh_next;
        end
    end

    // Trim gates
    // The branch shunt registers load 1 and reset to 1, so synthesis turns
    // them into tie cells and these gates into buffers of the trim inputs.
    assign tg3  = trim3  & {4{sh[1]}};
    assign tg6  = trim6  & {4{sh[2]}};
    assign tg9  = trim9  & {4{sh[3]}};
    assign tg12 = trim12 & {4{sh[4]}};
    assign tg15 = trim15 & {4{sh[5]}};
    assign tg18 = trim18 & {4{sh[6]}};
    assign tg21 = trim21 & {4{sh[7]}};

endmodule
