// ---------------------------------------------------------------------------
// flow_clock_paths.v  Clock ports with known cells ahead of a gate
// ---------------------------------------------------------------------------
// clk_direct reaches its gate with no cell, clk_buffered through three, and
// clk_data only reaches a gate's GATE pin through a flip-flop.

module flow_clock_paths (clk_direct, clk_buffered, clk_data, enable, reset_n,
                         gclk_direct, gclk_buffered, gclk_data);
    input  clk_direct, clk_buffered, clk_data, enable, reset_n;
    output gclk_direct, gclk_buffered, gclk_data;
    wire   root, middle, leaf, sampled;

    sg13g2_lgcp_1 gate_direct (.CLK(clk_direct), .GATE(enable), .GCLK(gclk_direct));

    sg13g2_buf_4   root_buffer   (.A(clk_buffered), .X(root));
    sg13g2_inv_1   first_invert  (.A(root), .Y(middle));
    sg13g2_inv_1   second_invert (.A(middle), .Y(leaf));
    sg13g2_lgcp_1  gate_buffered (.CLK(leaf), .GATE(enable), .GCLK(gclk_buffered));

    sg13g2_dfrbpq_1 sampler   (.CLK(clk_data), .D(enable), .RESET_B(reset_n), .Q(sampled));
    sg13g2_lgcp_1   gate_data (.CLK(clk_direct), .GATE(sampled), .GCLK(gclk_data));
endmodule
