// ---------------------------------------------------------------------------
// eldstep_t_dec_tb.sv  Self-checking testbench of the T decoder
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module eldstep_t_dec_tb;

    localparam int SHOWN_FAILURES = 40;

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

    logic [7:0] model_en;
    logic [7:0] model_sh;
    logic [3:0] model_tg3;
    logic [3:0] model_tg6;
    logic [3:0] model_tg9;
    logic [3:0] model_tg12;
    logic [3:0] model_tg15;
    logic [3:0] model_tg18;
    logic [3:0] model_tg21;
    logic       model_break;
    int         model_path;
    logic       model_clock;

    int         failures;
    int         checks;
    int         breaks;
    int         gated_edges;
    logic       edge_expected;
    logic       reset_seen;
    logic [7:0] last_en;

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

    eldstep_t_dec_model model (
        .clk        (clk),
        .rst_n      (rst_n),
        .code       (code),
        .trim3      (trim3),
        .trim6      (trim6),
        .trim9      (trim9),
        .trim12     (trim12),
        .trim15     (trim15),
        .trim18     (trim18),
        .trim21     (trim21),
        .en         (model_en),
        .sh         (model_sh),
        .tg3        (model_tg3),
        .tg6        (model_tg6),
        .tg9        (model_tg9),
        .tg12       (model_tg12),
        .tg15       (model_tg15),
        .tg18       (model_tg18),
        .tg21       (model_tg21),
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

    function automatic logic [27:0] trims();
        return {trim3, trim6, trim9, trim12, trim15, trim18, trim21};
    endfunction

    function automatic logic [27:0] trim_gates();
        return {tg3, tg6, tg9, tg12, tg15, tg18, tg21};
    endfunction

    function automatic logic [27:0] model_trim_gates();
        return {model_tg3, model_tg6, model_tg9, model_tg12, model_tg15, model_tg18, model_tg21};
    endfunction

    // Each branch's trim nibble gated by its own shunt enable
    function automatic logic [27:0] expected_trim_gates();
        logic [27:0] gates;
        for (int branch = 1; branch <= 7; branch++)
            gates[4 * (7 - branch) +: 4] = trims() >> (4 * (7 - branch)) & {4{sh[branch]}};
        return gates;
    endfunction

    // Checks taken once a cycle, late in the low phase
    task automatic check;
        checks++;

        // Icarus 13 returns 1 from $isunknown on some known concatenations,
        // so unknown bits are found by a reduction XOR instead.
        if ((^{en, sh, trim_gates()}) === 1'bx)
            fail($sformatf("unknown output en %b sh %b tg %h", en, sh, trim_gates()));

        if ($countones(en) > 1)
            fail($sformatf("more than one series enable, en %b", en));

        if (sh[7:1] !== 7'b111_1111)
            fail($sformatf("a branch shunt is off, sh %b", sh));

        if (en[0] !== 1'b1 && sh[0] !== 1'b1)
            fail($sformatf("M0s off with the through path off, en %b sh %b", en, sh));

        if (model_break) begin
            breaks++;
            if (en !== 8'b0000_0000)
                fail($sformatf("series enable high in the break cycle, en %b", en));
            if (sh[0] !== 1'b1)
                fail($sformatf("M0s off in the break cycle, sh %b", sh));
        end

        // Make-before-break seen on the outputs alone. Reset assertion skips
        // the break by design, because it turns every shunt on with it.
        if (!reset_seen && last_en != 8'b0000_0000 && en != 8'b0000_0000 && en !== last_en)
            fail($sformatf("series enable moved from %b to %b with no break", last_en, en));

        if (trim_gates() !== expected_trim_gates())
            fail($sformatf("trim gates %h against sh %b and trims %h", trim_gates(), sh, trims()));

        if ({en, sh, trim_gates()} !== {model_en, model_sh, model_trim_gates()})
            fail($sformatf("en %b sh %b tg %h, model en %b sh %b tg %h",
                           en, sh, trim_gates(), model_en, model_sh, model_trim_gates()));

        if (!edge_expected && gated_edges != 0)
            fail($sformatf("gated clock ran %0d times with a static code", gated_edges));

        if (edge_expected && gated_edges == 0)
            fail("gated clock stopped in a cycle that moves a register");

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

    // Trim sets, trim3 in the top nibble. Unequal nibbles catch swapped branches.
    task automatic set_trims(input int index);
        case (index)
            0:       {trim3, trim6, trim9, trim12, trim15, trim18, trim21} = 28'h000_0000;
            1:       {trim3, trim6, trim9, trim12, trim15, trim18, trim21} = 28'h888_8888;
            2:       {trim3, trim6, trim9, trim12, trim15, trim18, trim21} = 28'hFFF_FFFF;
            3:       {trim3, trim6, trim9, trim12, trim15, trim18, trim21} = 28'h08F_3C51;
            default: {trim3, trim6, trim9, trim12, trim15, trim18, trim21} = 28'hF10_A87E;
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
        breaks     = 0;
        reset_seen = 1'b1;
        last_en    = 8'b0000_0000;

        // Reset is driven from here, after time zero, so that its falling
        // edge reaches the registers.
        #1;
        clk   = 1'b0;
        code  = 3'd7;
        set_trims(1);
        rst_n = 1'b0;

        // power-up in reset, no clock, every trim set
        repeat (2) pause();
        for (int index = 0; index < 5; index++) begin
            set_trims(index);
            pause();
        end

        // clock running in reset, release with code 7, then the first change
        // as soon as the synchroniser is through
        set_trims(1);
        repeat (3) cycle();
        rst_n = 1'b1;
        repeat (2) cycle();
        code = 3'd0;
        repeat (4) cycle();

        // release with code 7 and a change after 0 to 4 cycles, to every path
        for (int wait_cycles = 0; wait_cycles < 5; wait_cycles++)
            for (int to = 0; to < 7; to++) begin
                code  = 3'd7;
                rst_n = 1'b0;
                repeat (2) cycle();
                rst_n = 1'b1;
                repeat (wait_cycles) cycle();
                settle_at(to);
            end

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
        for (int from = 0; from < 8; from++)
            for (int first = 0; first < 8; first++)
                for (int second = 0; second < 8; second++)
                    if (first != from) begin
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

        // reset asserted in the break, from every path
        for (int from = 0; from < 8; from++) begin
            settle_at(from);
            code = 3'((from + 3) % 8);
            cycle();
            rst_n = 1'b0;
            repeat (2) cycle();
            rst_n = 1'b1;
            repeat (5) cycle();
            settle_at(from);
            code = 3'((from + 5) % 8);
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

        // reset held with no clock from every state, every trim set
        for (int value = 0; value < 8; value++) begin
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

        // A run whose checks never saw a break proves nothing about it.
        if (breaks == 0)
            fail("no break cycle was checked");

        $display("decoder_tb.checks = %0d", checks);
        $display("decoder_tb.failures = %0d", failures);
        $finish;
    end

endmodule
