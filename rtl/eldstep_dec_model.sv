// ---------------------------------------------------------------------------
// eldstep_dec_model.sv  Cycle reference model of the step decoder
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// Not synthesisable. The testbench compares the decoder with this model
// cycle by cycle and reads its break flag and its clock prediction.
module eldstep_dec_model (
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
    output logic [3:0] tg24,
    output logic       in_break,
    output int         present,
    output logic       clock_runs
);

    typedef enum {SYNC_FIRST, SYNC_SECOND, STEADY, BREAK} phase_t;

    phase_t phase;

    // Code map and enable tables
    function automatic int path_of(input logic [2:0] value);
        case (value)
            3'd0:    return 0;
            3'd1:    return 1;
            3'd2:    return 2;
            3'd3:    return 3;
            default: return 4;
        endcase
    endfunction

    function automatic logic [4:0] series_table(input int path_number);
        case (path_number)
            0:       return 5'b00001;
            1:       return 5'b00010;
            2:       return 5'b00100;
            3:       return 5'b01000;
            default: return 5'b10000;
        endcase
    endfunction

    function automatic logic [3:0] shunt_table(input int path_number);
        case (path_number)
            0:       return 4'b0000;
            1:       return 4'b0001;
            2:       return 4'b0010;
            3:       return 4'b0100;
            default: return 4'b1000;
        endcase
    endfunction

    // One clock edge of the decoder
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase   <= SYNC_FIRST;
            present <= 4;
            en      <= 5'b10000;
            sh      <= 4'b1111;
        end else begin
            case (phase)
                SYNC_FIRST:  phase <= SYNC_SECOND;
                SYNC_SECOND: phase <= STEADY;
                BREAK: begin
                    phase   <= STEADY;
                    present <= path_of(code);
                    en      <= series_table(path_of(code));
                    sh      <= shunt_table(path_of(code));
                end
                STEADY: begin
                    if (path_of(code) != present) begin
                        phase <= BREAK;
                        en    <= 5'b00000;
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
            STEADY:  clock_runs = path_of(code) != present
                               || en != series_table(present)
                               || sh != shunt_table(present);
            default: clock_runs = 1'b1;
        endcase
    end

    // Trim gates
    assign tg6  = sh[0] ? trim6  : 4'b0000;
    assign tg12 = sh[1] ? trim12 : 4'b0000;
    assign tg18 = sh[2] ? trim18 : 4'b0000;
    assign tg24 = sh[3] ? trim24 : 4'b0000;

endmodule
