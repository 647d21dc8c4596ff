// ---------------------------------------------------------------------------
// eldstep_dec.sv  Step decoder with break-before-make
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module eldstep_dec (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] code,
    input  logic [3:0] trim6,
    input  logic [3:0] trim12,
    input  logic [3:0] trim18,
    input  logic [3:0] trim24,
    output logic [4:0] en,
    output logic [3:0] sh,
    output logic [3:0] tg6,
    output logic [3:0] tg12,
    output logic [3:0] tg18,
    output logic [3:0] tg24
);

    // Path numbers: 0 through, 1 to 4 the -6 to -24 dB branches
    localparam logic [2:0] PATH_THROUGH = 3'd0;
    localparam logic [2:0] PATH_24      = 3'd4;

    function automatic logic [4:0] series_of(input logic [2:0] path_number);
        return 5'b00001 << path_number;
    endfunction

    function automatic logic [3:0] shunt_of(input logic [2:0] path_number);
        return (path_number == PATH_THROUGH) ? 4'b0000 : 4'b0001 << (path_number - 3'd1);
    endfunction

    logic       gclk;
    logic       clock_enable;
    logic       reset_meta;
    logic       reset_sync_n;
    logic [2:0] target;
    logic [2:0] path;
    logic [2:0] path_next;
    logic       breaking;
    logic       breaking_next;
    logic [4:0] en_next;
    logic [3:0] sh_next;

    // Code map
    assign target = (code > PATH_24) ? PATH_24 : code;

    // Next state
    always_comb begin
        path_next     = path;
        breaking_next = 1'b0;
        en_next       = series_of(path);
        sh_next       = shunt_of(path);
        if (breaking) begin
            path_next = target;
            en_next   = series_of(target);
            sh_next   = shunt_of(target);
        end else if (target != path) begin
            breaking_next = 1'b1;
            en_next       = 5'b00000;
            sh_next       = sh;
        end
    end

    // Clock gate
    // The enable stays high until reset release has left the synchroniser,
    // because its flops sit behind the gate as well. After that the clock
    // runs only in cycles where some register would change.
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
            path     <= PATH_24;
            breaking <= 1'b0;
            en       <= series_of(PATH_24);
            sh       <= 4'b1111;
        end else begin
            path     <= path_next;
            breaking <= breaking_next;
            en       <= en_next;
            sh       <= sh_next;
        end
    end

    // Trim gates
    // Gated after the register so that a branch holds its trim code in
    // reset with no clock.
    assign tg6  = trim6  & {4{sh[0]}};
    assign tg12 = trim12 & {4{sh[1]}};
    assign tg18 = trim18 & {4{sh[2]}};
    assign tg24 = trim24 & {4{sh[3]}};

endmodule
