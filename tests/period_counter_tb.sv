// Period counter testbench
`timescale 1ns/1ps

module period_counter_tb;

    // half of the shortest ring period, 21 ns at ff_hot
    localparam real HALF_PERIOD = 10.5;
    localparam real SETTLE      = 1.0;

    logic       p0 = 1'b0;
    logic       clear = 1'b0;
    logic [7:0] periods;

    int checks = 0;
    int failures = 0;

    period_counter dut (
        .p0      (p0),
        .clear   (clear),
        .periods (periods)
    );

    task automatic check(input int expected, input string what);
        checks++;
        if (periods !== 8'(expected)) begin
            failures++;
            $display("period_counter_tb: FAIL %s: %0d, expected %0d at %0t", what, periods, expected, $time);
        end
    endtask

    // one ring period from p0 low, checked after each edge
    task automatic ring_period(input int after_rise, input string what);
        #(HALF_PERIOD - SETTLE) p0 = 1'b1;
        #(SETTLE) check(after_rise, {what, ", after a rise"});
        #(HALF_PERIOD - SETTLE) p0 = 1'b0;
        #(SETTLE) check(after_rise, {what, ", after a fall"});
    endtask

    initial begin
        #(SETTLE) clear = 1'b1;
        #(SETTLE) check(0, "held in clear");

        // count 37 periods, each on its rising edge
        $display("period_counter_tb: 37 periods");
        clear = 1'b0;
        for (int rise = 1; rise <= 37; rise++)
            ring_period(rise, $sformatf("period %0d", rise));

        // clear with p0 high and no edge on it
        $display("period_counter_tb: clear while p0 is high");
        #(HALF_PERIOD) p0 = 1'b1;
        #(SETTLE) check(38, "period 38");
        clear = 1'b1;
        #(SETTLE) check(0, "cleared without a p0 edge");

        // no count while clear is high
        $display("period_counter_tb: rises while clear is high");
        #(HALF_PERIOD) p0 = 1'b0;
        for (int rise = 1; rise <= 5; rise++)
            ring_period(0, "clear high");
        #(HALF_PERIOD) p0 = 1'b1;
        #(SETTLE) check(0, "clear high, p0 left high");

        // release with p0 high; its fall must not count
        $display("period_counter_tb: release with p0 high");
        clear = 1'b0;
        #(SETTLE) check(0, "released");
        #(HALF_PERIOD) p0 = 1'b0;
        #(SETTLE) check(0, "fall after release");
        ring_period(1, "first period after release");

        // wrap after 256 periods
        $display("period_counter_tb: 300 more periods");
        for (int rise = 2; rise <= 301; rise++)
            ring_period(rise % 256, $sformatf("period %0d", rise));

        $display("period_counter_tb: %0d checks, %0d failures", checks, failures);
        if (failures == 0) $display("period_counter_tb: PASS");
        else               $display("period_counter_tb: FAIL");
        $finish;
    end

endmodule
