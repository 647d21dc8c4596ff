// ---------------------------------------------------------------------------
// eldstep_t_dec_model.sv  Cycle reference model of the T decoder
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// Not synthesisable. The testbench compares the decoder with this model
// cycle by cycle and reads its break flag and its clock prediction.
module eldstep_t_dec_model (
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
    output logic [3:0] tg21,
    output logic       in_break,
    output int         present,
    output logic       clock_runs
);

    typedef enum {SYNC_FIRST, SYNC_SECOND, STEADY, BREAK} phase_t;

    localparam int RESET_PATH = 7;

    phase_t phase;

    // Enable tables
    // Code n selects path n, 3n dB. Series enable n belongs to path n. Shunt
    // bit 0 is the through path's M0s, and bits 1 to 7 are the T branches'
    // shunts, which stay on in every state.
    function automatic logic [7:0] series_table(input int path_number);
        logic [7:0] series;
        series = 8'b0000_0000;
        series[path_number] = 1'b1;
        return series;
    endfunction

    function automatic logic [7:0] shunt_table(input int path_number);
        return (path_number == 0) ? 8'b1111_1110 : 8'b1111_1111;
    endfunction

    localparam logic [7:0] BREAK_SERIES = 8'b0000_0000;
    localparam logic [7:0] BREAK_SHUNT  = 8'b1111_1111;

    // One clock edge of the decoder
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase   <= SYNC_FIRST;
            present <= RESET_PATH;
            en      <= series_table(RESET_PATH);
            sh      <= BREAK_SHUNT;
        end else begin
            case (phase)
                SYNC_FIRST:  phase <= SYNC_SECOND;
                SYNC_SECOND: phase <= STEADY;
                BREAK: begin
                    phase   <= STEADY;
                    present <= int'(code);
                    en      <= series_table(int'(code));
                    sh      <= shunt_table(int'(code));
                end
                STEADY: begin
                    if (int'(code) != present) begin
                        phase <= BREAK;
                        en    <= BREAK_SERIES;
                        sh    <= BREAK_SHUNT;
                    end else begin
                        en <= series_table(present);
                        sh <= shunt_table(present);
                    end
                end
            endcase
        end
    end

    assign in_break = (phase == BREAK);

    // Whether the next edge must reach the registers
    always_comb begin
        case (phase)
            STEADY:  clock_runs = int'(code) != present
                               || en != series_table(present)
                               || sh != shunt_table(present);
            default: clock_runs = 1'b1;
        endcase
    end

    // Trim gates
    assign tg3  = sh[1] ? trim3  : 4'b0000;
    assign tg6  = sh[2] ? trim6  : 4'b0000;
    assign tg9  = sh[3] ? trim9  : 4'b0000;
    assign tg12 = sh[4] ? trim12 : 4'b0000;
    assign tg15 = sh[5] ? trim15 : 4'b0000;
    assign tg18 = sh[6] ? trim18 : 4'b0000;
    assign tg21 = sh[7] ? trim21 : 4'b0000;

endmodule
