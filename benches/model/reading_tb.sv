// Model reading at code 64
`timescale 1ns/1ps

module model_reading_tb;

    localparam real CLK_PERIOD     = 250.0;
    localparam int  READING_CYCLES = 2000;

    `include "model_harness.svh"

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
