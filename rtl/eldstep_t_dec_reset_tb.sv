// ---------------------------------------------------------------------------
// eldstep_t_dec_reset_tb.sv  Reset test of the T decoder
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module eldstep_t_dec_reset_tb;

    logic       clk;
    logic       rst_n;
    logic [2:0] code;
    logic [3:0] trim3;
    logic [3:0] trim6;
    logic [3:0] trim9;
    logic [3:0] trim12;
    logic [3:0] trim15;
    logic [3:0] trim18;
    logic [3:0] trim21;

    logic [7:0] en;
    logic [7:0] sh;
    logic [3:0] tg3;
    logic [3:0] tg6;
    logic [3:0] tg9;
    logic [3:0] tg12;
    logic [3:0] tg15;
    logic [3:0] tg18;
    logic [3:0] tg21;

    int         checks;
    int         unknowns;
    logic       counting;

    eldstep_t_dec dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .code   (code),
        .trim3  (trim3),
        .trim6  (trim6),
        .trim9  (trim9),
        .trim12 (trim12),
        .trim15 (trim15),
        .trim18 (trim18),
        .trim21 (trim21),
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

    // Unknown and floating output bits, counted from a reset assertion on
    task automatic check;
        logic [43:0] outputs;
        int          bad;
        if (!counting)
            return;
        checks++;
        outputs = {en, sh, tg3, tg6, tg9, tg12, tg15, tg18, tg21};
        bad     = 0;
        for (int k = 0; k < 44; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                bad++;
        if (bad > 0)
            $display("UNKNOWN %t  en %b sh %b tg %b %b %b %b %b %b %b",
                     $realtime, en, sh, tg3, tg6, tg9, tg12, tg15, tg18, tg21);
        unknowns += bad;
    endtask

    task automatic cycle;
        #2 clk = 1'b1;
        #10 clk = 1'b0;
        #6 check();
        #2;
    endtask

    task automatic cycle_reset_high;
        #2 clk = 1'b1;
        #5 rst_n = 1'b0;
        counting = 1'b1;
        #5 clk = 1'b0;
        #6 check();
        #2;
    endtask

    task automatic pause;
        #18 check();
        #2;
    endtask

    task automatic assert_reset;
        rst_n    = 1'b0;
        counting = 1'b1;
    endtask

    // Every register unknown, as at power-up, with reset released. The code
    // alone cannot do it, because an unknown condition takes the else branch.
    // The synchroniser goes last: its step to x is a falling edge that loads
    // the path registers from the next-state logic, which must be x by then.
    task automatic corrupt;
        counting         = 1'b0;
        code             = 3'bxxx;
        rst_n            = 1'b1;
        #1;
        dut.path         = 3'bxxx;
        dut.breaking     = 1'bx;
        dut.en           = 8'hxx;
        dut.sh           = 8'hxx;
        #1;
        dut.reset_meta   = 1'bx;
        dut.reset_sync_n = 1'bx;
        cycle();
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 12);
        checks   = 0;
        unknowns = 0;
        counting = 1'b0;

        // Reset is driven from here, after time zero, so that its falling
        // edge reaches the registers.
        #1;
        clk    = 1'b0;
        code   = 3'bxxx;
        trim3  = 4'd0;
        trim6  = 4'd8;
        trim9  = 4'd15;
        trim12 = 4'd8;
        trim15 = 4'd3;
        trim18 = 4'd12;
        trim21 = 4'd8;

        // power-up in reset with no clock and the code unknown
        assert_reset();
        repeat (3) pause();

        // clock in reset, release with code 7, then a change
        repeat (3) cycle();
        code  = 3'd7;
        rst_n = 1'b1;
        repeat (2) cycle();
        code = 3'd2;
        repeat (6) cycle();

        // registers unknown, reset asserted with the clock low
        corrupt();
        assert_reset();
        repeat (3) cycle();
        code  = 3'd0;
        rst_n = 1'b1;
        repeat (6) cycle();

        // registers unknown, reset asserted with the clock high
        corrupt();
        cycle_reset_high();
        repeat (2) cycle();
        code  = 3'd5;
        rst_n = 1'b1;
        repeat (6) cycle();

        // registers unknown, clock stopped, then reset
        corrupt();
        pause();
        assert_reset();
        repeat (3) pause();
        code = 3'd3;
        repeat (2) cycle();
        rst_n = 1'b1;
        repeat (6) cycle();

        // release with the clock stopped
        assert_reset();
        cycle();
        rst_n = 1'b1;
        repeat (2) pause();
        code = 3'd1;
        repeat (6) cycle();

        $display("decoder_tb.reset_checks = %0d", checks);
        $display("decoder_tb.reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
