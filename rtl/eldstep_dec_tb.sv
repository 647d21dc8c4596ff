// ---------------------------------------------------------------------------
// eldstep_dec_tb.sv  Self-checking testbench of the step decoder
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module eldstep_dec_tb;

    localparam int SHOWN_FAILURES = 40;

    logic       clk;
    logic       rst_n;
    logic [2:0] code;
    logic [3:0] trim6;
    logic [3:0] trim12;
    logic [3:0] trim18;
    logic [3:0] trim24;

    logic [4:0] en;
    logic [3:0] sh;
    logic [3:0] tg6;
    logic [3:0] tg12;
    logic [3:0] tg18;
    logic [3:0] tg24;

    logic [4:0] model_en;
    logic [3:0] model_sh;
    logic [3:0] model_tg6;
    logic [3:0] model_tg12;
    logic [3:0] model_tg18;
    logic [3:0] model_tg24;
    logic       model_break;
    int         model_path;
    logic       model_clock;

    int         failures;
    int         checks;
    int         gated_edges;
    logic       edge_expected;
    logic       reset_seen;
    logic [4:0] last_en;

    eldstep_dec dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .code   (code),
        .trim6  (trim6),
        .trim12 (trim12),
        .trim18 (trim18),
        .trim24 (trim24),
        .en     (en),
        .sh     (sh),
        .tg6    (tg6),
        .tg12   (tg12),
        .tg18   (tg18),
        .tg24   (tg24)
    );

    eldstep_dec_model model (
        .clk        (clk),
        .rst_n      (rst_n),
        .code       (code),
        .trim6      (trim6),
        .trim12     (trim12),
        .trim18     (trim18),
        .trim24     (trim24),
        .en         (model_en),
        .sh         (model_sh),
        .tg6        (model_tg6),
        .tg12       (model_tg12),
        .tg18       (model_tg18),
        .tg24       (model_tg24),
        .in_break   (model_break),
        .present    (model_path),
        .clock_runs (model_clock)
    );

    // Gated clock and reset events
    always @(posedge dut.gclk) gated_edges++;
    always @(negedge rst_n) reset_seen = 1'b1;

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN_FAILURES)
            $display("FAIL %t  code %0d  %s", $realtime, code, what);
    endtask

    function automatic int path_of_series(input logic [4:0] series);
        for (int k = 0; k < 5; k++)
            if (series == 5'b00001 << k)
                return k;
        return -1;
    endfunction

    // Checks taken once a cycle, late in the low phase
    task automatic check;
        int old_path;
        checks++;

        // Icarus 13 returns 1 from $isunknown on some known concatenations,
        // so unknown bits are found by a reduction XOR instead.
        if ((^{en, sh, tg6, tg12, tg18, tg24}) === 1'bx)
            fail($sformatf("unknown output en %b sh %b tg %h %h %h %h",
                           en, sh, tg6, tg12, tg18, tg24));

        if ($countones(en) > 1)
            fail($sformatf("more than one series enable, en %b", en));

        if (model_break && en !== 5'b00000)
            fail($sformatf("series enable high in the break cycle, en %b", en));

        if (model_break && model_path > 0 && sh[model_path - 1] !== 1'b1)
            fail($sformatf("shunt of path %0d dropped in the break, sh %b", model_path, sh));

        // Make-before-break seen on the outputs alone. Reset assertion skips
        // the break by design, because every shunt enable rises with it.
        if (!reset_seen && last_en != 5'b00000 && en != 5'b00000 && en !== last_en)
            fail($sformatf("series enable moved from %b to %b with no break", last_en, en));

        old_path = path_of_series(last_en);
        if (!reset_seen && old_path > 0 && en == 5'b00000 && sh[old_path - 1] !== 1'b1)
            fail($sformatf("break began with the shunt of path %0d low, sh %b", old_path, sh));

        if (tg6 !== (trim6 & {4{sh[0]}}) || tg12 !== (trim12 & {4{sh[1]}})
            || tg18 !== (trim18 & {4{sh[2]}}) || tg24 !== (trim24 & {4{sh[3]}}))
            fail($sformatf("trim gates %h %h %h %h against sh %b and trims %h %h %h %h",
                           tg6, tg12, tg18, tg24, sh, trim6, trim12, trim18, trim24));

        if ({en, sh, tg6, tg12, tg18, tg24}
            !== {model_en, model_sh, model_tg6, model_tg12, model_tg18, model_tg24})
            fail($sformatf("en %b sh %b tg %h%h%h%h, model en %b sh %b tg %h%h%h%h",
                           en, sh, tg6, tg12, tg18, tg24, model_en, model_sh,
                           model_tg6, model_tg12, model_tg18, model_tg24));

        if (!edge_expected && gated_edges != 0)
            fail($sformatf("gated clock ran %0d times with a static code", gated_edges));

        if (gated_edges > 1)
            fail($sformatf("gated clock rose %0d times in one cycle", gated_edges));

        last_en    = en;
        reset_seen = 1'b0;
    endtask

    // ---- clock cycles ----
    // A 20 ns period with its rising edge 2 ns after the inputs move.
    task automatic cycle;
        #2;
        edge_expected = model_clock;
        gated_edges   = 0;
        clk           = 1'b1;
        #10 clk = 1'b0;
        #6 check();
        #2;
    endtask

    task automatic cycle_reset_high;
        #2;
        edge_expected = model_clock;
        gated_edges   = 0;
        clk           = 1'b1;
        #5 rst_n = 1'b0;
        #5 clk = 1'b0;
        #6 check();
        #2;
    endtask

    task automatic pause;
        #2;
        edge_expected = 1'b0;
        gated_edges   = 0;
        #16 check();
        #2;
    endtask

    // Trim sets, trim6 in the top nibble. Unequal nibbles catch swapped branches.
    task automatic set_trims(input int index);
        case (index)
            0:       {trim6, trim12, trim18, trim24} = 16'h0000;
            1:       {trim6, trim12, trim18, trim24} = 16'h8888;
            2:       {trim6, trim12, trim18, trim24} = 16'hFFFF;
            3:       {trim6, trim12, trim18, trim24} = 16'h08F8;
            default: {trim6, trim12, trim18, trim24} = 16'hF08F;
        endcase
    endtask

    task automatic settle_at(input int value);
        code = value[2:0];
        repeat (4) cycle();
    endtask

    // ---- sequence ----
    initial begin
        $timeformat(-9, 1, " ns", 12);
        failures   = 0;
        checks     = 0;
        reset_seen = 1'b1;
        last_en    = 5'b00000;

        // Reset is driven from here, after time zero, so that its falling
        // edge reaches the registers.
        #1;
        clk   = 1'b0;
        code  = 3'd4;
        set_trims(1);
        rst_n = 1'b0;

        // power-up in reset, no clock, every trim set
        repeat (2) pause();
        for (int index = 0; index < 5; index++) begin
            set_trims(index);
            pause();
        end

        // clock running in reset, then release
        set_trims(1);
        repeat (3) cycle();
        rst_n = 1'b1;
        repeat (6) cycle();

        // every code to every code
        for (int from = 0; from < 8; from++)
            for (int to = 0; to < 8; to++) begin
                set_trims((from + to) % 5);
                settle_at(from);
                settle_at(to);
            end

        // trims moving under a static code, clock gated
        for (int value = 0; value < 8; value++) begin
            settle_at(value);
            for (int index = 0; index < 5; index++) begin
                set_trims(index);
                cycle();
            end
        end

        // code changing during the break
        set_trims(3);
        for (int from = 0; from < 5; from++)
            for (int first = 0; first < 8; first++)
                for (int second = 0; second < 8; second++)
                    if ((first > 4 ? 4 : first) != from) begin
                        settle_at(from);
                        code = first[2:0];
                        cycle();
                        settle_at(second);
                    end

        // reset asserted in every state, in both clock phases
        for (int value = 0; value < 8; value++) begin
            set_trims(value % 5);
            settle_at(value);
            rst_n = 1'b0;
            repeat (3) cycle();
            rst_n = 1'b1;
            repeat (5) cycle();
            cycle_reset_high();
            repeat (2) cycle();
            rst_n = 1'b1;
            repeat (5) cycle();
        end

        // reset asserted in the break
        for (int from = 0; from < 5; from++) begin
            settle_at(from);
            code = 3'((from + 2) % 5);
            cycle();
            rst_n = 1'b0;
            repeat (2) cycle();
            rst_n = 1'b1;
            repeat (5) cycle();
            settle_at(from);
            code = 3'((from + 3) % 5);
            cycle_reset_high();
            cycle();
            rst_n = 1'b1;
            repeat (5) cycle();
        end

        // reset asserted again inside the release synchroniser
        settle_at(1);
        rst_n = 1'b0;
        cycle();
        rst_n = 1'b1;
        cycle();
        rst_n = 1'b0;
        cycle();
        rst_n = 1'b1;
        repeat (6) cycle();

        // reset held with no clock from every state, trims 0, 8 and 15
        for (int value = 0; value < 5; value++) begin
            settle_at(value);
            pause();
            rst_n = 1'b0;
            pause();
            for (int index = 0; index < 5; index++) begin
                set_trims(index);
                pause();
            end
            repeat (2) cycle();
            rst_n = 1'b1;
            repeat (5) cycle();
        end

        // reset released with the clock stopped
        rst_n = 1'b0;
        cycle();
        pause();
        rst_n = 1'b1;
        repeat (2) pause();
        code = 3'd0;
        repeat (6) cycle();

        $display("decoder_tb.checks = %0d", checks);
        $display("decoder_tb.failures = %0d", failures);
        $finish;
    end

endmodule
