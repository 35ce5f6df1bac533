// Reset test of the logic
`timescale 1ns/1ps

module logic_reset_tb;

    // Inputs start low by declaration, which gives no edge at time zero, as
    // the co-simulation's bridges do.
    logic        clk = 1'b0;
    logic        en = 1'b0;
    logic        start = 1'b0;
    logic [6:0]  trim_in = 7'd64;
    logic        cal = 1'b0;
    logic [15:0] expected = 16'd0;
    logic [4:0]  phase = 5'd0;
    logic        tinp = 1'b0;
    logic        tinn = 1'b0;
    logic        sign = 1'b0;

    logic signed [12:0] x;
    logic [11:0] s, z;
    logic [6:0]  trim;
    logic done, cal_done, timed_out, pd, track, ramp_rst, zero, mode_x, mode_s, ring_rst;

    begonia_logic dut (.*);

    // every output as one vector, in port order
    wire [53:0] outputs = {x, s, z, done, trim, cal_done, timed_out, pd, track, ramp_rst, zero,
                           mode_x, mode_s, ring_rst};
    logic [53:0] unknown = '0;
    int samples = 0;
    int pd_low_while_off = 0;

    always #125 clk = ~clk;

    // sample each output between clk edges
    always @(negedge clk) begin
        samples++;
        for (int bit_index = 0; bit_index < 54; bit_index++)
            if ($isunknown(outputs[bit_index])) unknown[bit_index] = 1'b1;
        if (!en && pd !== 1'b1) pd_low_while_off++;
    end

    // power up low, wake twice, once on a clk edge and once between edges
    initial begin
        #(10 * 250);
        en = 1'b1;
        #(120 * 250 + 60);
        en = 1'b0;
        #(10 * 250 + 37);
        en = 1'b1;
        #(120 * 250);
        $display("logic_reset_tb: %0d samples, %0d unknown output bits, %0d samples with pd low while en was low",
                 samples, $countones(unknown), pd_low_while_off);
        for (int bit_index = 53; bit_index >= 0; bit_index--)
            if (unknown[bit_index]) $display("logic_reset_tb: unknown output bit %0d", bit_index);
        $finish;
    end

endmodule
