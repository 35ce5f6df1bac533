// Model reading at code 64
`timescale 1ns/1ps

module model_reading_tb;

    localparam real CLK_PERIOD     = 250.0;
    localparam int  READING_CYCLES = 2000;

    logic        clk = 1'b0;
    logic        en = 1'b0;
    logic        start = 1'b0;
    logic [6:0]  trim_in = 7'd64;
    logic        cal = 1'b0;
    logic [15:0] expected = 16'd0;
    logic [4:0]  phase;
    logic        tinp, tinn, sign;

    logic signed [12:0] x;
    logic [11:0] s, z;
    logic [6:0]  trim;
    logic done, cal_done, timed_out, pd, track, ramp_rst, zero, mode_x, mode_s, ring_rst;

    begonia_logic dut (.*);

    begonia_model model (
        .pd       (pd),
        .track    (track),
        .ramp_rst (ramp_rst),
        .zero     (zero),
        .mode_x   (mode_x),
        .mode_s   (mode_s),
        .ring_rst (ring_rst),
        .trim     (trim),
        .tinp     (tinp),
        .tinn     (tinn),
        .sign     (sign),
        .phase    (phase)
    );

    always #(CLK_PERIOD / 2) clk = ~clk;

    initial begin
        real temp_c;
        if (!$value$plusargs("temp_c=%f", temp_c))
            $fatal(1, "model_reading_tb: +temp_c is needed");
        model.temp_c = temp_c;

        // wake once and wait for done
        repeat (4) @(negedge clk);
        en = 1'b1;
        fork
            @(posedge done);
            begin
                repeat (READING_CYCLES) @(posedge clk);
                $fatal(1, "model_reading_tb: no done at %.1f C", temp_c);
            end
        join_any
        disable fork;
        @(negedge clk);

        $display("model_reading_tb: %.1f C, code %0d, Z %0d X %0d S %0d, timed_out %b",
                 temp_c, trim, z, x, s, timed_out);
        $display("model_z = %0d", z);
        $display("model_x = %0d", x);
        $display("model_s = %0d", s);
        $display("model_timed_out = %0d", timed_out);
        $finish;
    end

endmodule
