// Capture and decode testbench
`timescale 1ns/1ps

module count_decode_tb;

    localparam real CLK_PERIOD  = 250.0;
    localparam int  LAST_COUNT  = 2000;
    localparam real TCOM        = 15.0;
    localparam real GATE_DELAY  = 2.0;
    localparam int  DONE_CYCLES = 2000;

    localparam logic [4:0] RESET_PHASE = 5'b01010;

    logic               clk = 1'b0;
    logic               en;
    logic               start = 1'b0;
    logic [7:0]         period;
    logic [4:0]         phase;
    logic               tinp = 1'b0;
    logic               tinn = 1'b0;
    logic               sign;
    logic signed [12:0] x;
    logic        [11:0] s;
    logic        [11:0] z;
    logic               done;
    logic [6:0]         trim;
    logic               cal_done;
    logic               timed_out;
    logic               pd;
    logic               track;
    logic               ramp_rst;
    logic               zero;
    logic               mode_x;
    logic               mode_s;
    logic               ring_rst;
    logic               read;

    begonia_logic dut (
        .clk       (clk),
        .en        (en),
        .start     (start),
        .trim_in   (7'd64),
        .cal       (1'b0),
        .expected  (16'd0),
        .period    (period),
        .phase     (phase),
        .tinp      (tinp),
        .tinn      (tinn),
        .sign      (sign),
        .x         (x),
        .s         (s),
        .z         (z),
        .done      (done),
        .trim      (trim),
        .cal_done  (cal_done),
        .timed_out (timed_out),
        .pd        (pd),
        .track     (track),
        .ramp_rst  (ramp_rst),
        .zero      (zero),
        .mode_x    (mode_x),
        .mode_s    (mode_s),
        .ring_rst  (ring_rst),
        .read      (read)
    );

    always #(CLK_PERIOD / 2) clk = ~clk;

    // plan of the next reading, one entry a conversion (Z, X, S)
    int         plan_count    [3];
    bit         plan_positive [3];
    bit         plan_fires    [3];
    bit         plan_forced   [3];
    logic [4:0] plan_phase    [3];
    logic [7:0] plan_period   [3];
    real        plan_delay;

    // ring, counter and time comparator stand-in
    logic [4:0] taps = RESET_PHASE;
    logic [7:0] rises = '0;
    logic       window = 1'b0;
    logic       decision = 1'b0;

    int checks = 0;
    int failures = 0;
    int readings = 0;

    // Step the ring one stage delay. The stage whose node equals its driver
    // is the one about to switch, and p0 rising advances the period count.
    task automatic ring_step(inout logic [4:0] nodes, inout logic [7:0] count);
        for (int stage = 0; stage < 5; stage++)
            if (nodes[stage] == nodes[(stage + 4) % 5]) begin
                if (stage == 0 && !nodes[0])
                    count = count + 8'd1;
                nodes[stage] = ~nodes[stage];
                return;
            end
    endtask

    // ring state after every count, stepped once from reset
    logic [4:0] phase_after  [LAST_COUNT + 1];
    logic [7:0] period_after [LAST_COUNT + 1];

    initial begin
        logic [4:0] nodes;
        logic [7:0] count;
        nodes = RESET_PHASE;
        count = '0;
        for (int transitions = 0; transitions <= LAST_COUNT; transitions++) begin
            phase_after[transitions]  = nodes;
            period_after[transitions] = count;
            ring_step(nodes, count);
        end
    end

    // hold the ring and the decision in reset with ring_rst
    always @(posedge ring_rst) begin
        taps     = RESET_PHASE;
        rises    = '0;
        decision = 1'b0;
    end

    // comparators fall when tracking starts
    always @(posedge track) begin
        tinp = 1'b0;
        tinn = 1'b0;
    end

    // tap gates beside the ring
    assign #(GATE_DELAY) period = (read && !window) ? rises : '0;
    assign #(GATE_DELAY) phase  = (read && !window) ? taps  : '0;
    assign sign = ring_rst ? 1'b0 : decision;

    // run one conversion each time the ramp is released
    initial forever begin
        int         index;
        logic [4:0] nodes;
        logic [7:0] count;

        @(negedge ring_rst);
        index = zero ? 0 : mode_x ? 1 : 2;
        if (plan_fires[index]) begin
            #(plan_delay);
            window = 1'b1;
            if (plan_positive[index]) tinp = 1'b1;
            else                      tinn = 1'b1;
            #(3.0 + index);
            tinp = 1'b1;
            tinn = 1'b1;
            decision = plan_positive[index];
            #(TCOM);
            if (plan_forced[index]) begin
                nodes = plan_phase[index];
                count = plan_period[index];
            end else begin
                nodes = phase_after[plan_count[index]];
                count = period_after[plan_count[index]];
            end
            taps   = nodes;
            rises  = count;
            window = 1'b0;
        end
    end

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            if (failures <= 20)
                $display("count_decode_tb: FAIL %s at %0t", what, $time);
        end
    endtask

    // sequencing rules checked on every edge
    always @(posedge clk) if (en) begin
        check(ring_rst === ramp_rst, "ring_rst differs from ramp_rst");
        check(!(read && ring_rst), "read high while the ring is reset");
    end

    logic done_last = 1'b0;
    always @(posedge clk) begin
        if (done_last && done)
            check(1'b0, "done high for two cycles");
        done_last <= done;
    end

    task automatic plan_conversion(input int index, input int count, input bit positive);
        plan_count[index]    = count;
        plan_positive[index] = positive;
        plan_fires[index]    = 1'b1;
        plan_forced[index]   = 1'b0;
    endtask

    task automatic take_reading(input bit wake);
        fork
            begin
                // en starts unknown, so its first fall resets the logic
                if (wake) begin
                    en = 1'b0;
                    repeat (2) @(posedge clk);
                    en = 1'b1;
                end else begin
                    @(negedge clk);
                    start = 1'b1;
                    repeat (3) @(negedge clk);
                    start = 1'b0;
                end
                @(posedge done);
                @(negedge clk);
            end
            begin
                repeat (DONE_CYCLES) @(posedge clk);
                check(1'b0, "no done");
                $display("count_decode_tb: %0d readings, %0d checks, %0d failures", readings, checks, failures);
                $display("count_decode_tb: FAIL");
                $finish;
            end
        join_any
        disable fork;
        readings++;
    endtask

    task automatic check_reading(input int z_count, input int x_count, input int s_count, input bit positive);
        int net;
        net = positive ? x_count - z_count : z_count - x_count;
        check(z == 12'(z_count), $sformatf("z %0d, expected %0d", z, z_count));
        check(x == 13'(net), $sformatf("x %0d, expected %0d", x, net));
        check(s == 12'((s_count >= z_count) ? s_count - z_count : 0),
              $sformatf("s %0d from S count %0d and Z count %0d", s, s_count, z_count));
        check(timed_out === 1'b0, $sformatf("timed_out at Z count %0d", z_count));
    endtask

    function automatic bit phase_known(input logic [4:0] pattern);
        logic [4:0] nodes;
        logic [7:0] count;
        nodes = RESET_PHASE;
        count = '0;
        for (int state = 0; state < 10; state++) begin
            if (nodes == pattern)
                return 1'b1;
            ring_step(nodes, count);
        end
        return 1'b0;
    endfunction

    initial begin
        int z_count;
        int x_count;
        int s_count;
        int invalid;
        bit positive;

        plan_delay = 400.0;
        for (int index = 0; index < 3; index++)
            plan_conversion(index, 4, 1'b1);

        // sweep every count through Z, X and S
        $display("count_decode_tb: sweeping counts 0 to %0d", LAST_COUNT);
        for (int count = 0; count <= LAST_COUNT; count++) begin
            z_count  = count;
            x_count  = (count * 37 + 11) % (LAST_COUNT + 1);
            s_count  = LAST_COUNT - count;
            positive = count[0];
            plan_conversion(0, z_count, count[1]);
            plan_conversion(1, x_count, positive);
            plan_conversion(2, s_count, !positive);
            plan_delay = 300.0 + (count % 23) * 11.3;
            take_reading(count == 0);
            check_reading(z_count, x_count, s_count, positive);
            if (count % 500 == 0)
                $display("count_decode_tb: count %0d done, %0d failures", count, failures);
        end

        // flag every tap pattern that is not a ring state
        $display("count_decode_tb: invalid tap patterns");
        invalid = 0;
        for (int pattern = 0; pattern < 32; pattern++)
            if (!phase_known(5'(pattern))) begin
                invalid++;
                plan_conversion(2, 900, 1'b1);
                plan_forced[2] = 1'b1;
                plan_phase[2]  = 5'(pattern);
                plan_period[2] = 8'(pattern * 7 + 90);
                take_reading(1'b0);
                check(timed_out === 1'b1, $sformatf("tap pattern %05b not flagged", pattern));
            end
        check(invalid == 22, $sformatf("%0d invalid patterns, expected 22", invalid));

        // flag a state past k with no period counted
        $display("count_decode_tb: missed period count");
        for (int transitions = 1; transitions < 10; transitions++) begin
            plan_conversion(2, 900, 1'b1);
            plan_forced[2] = 1'b1;
            plan_phase[2]  = phase_after[transitions];
            plan_period[2] = '0;
            take_reading(1'b0);
            check(timed_out === 1'b1, $sformatf("state %0d with no period not flagged", transitions));
        end

        // clear the flag at the next good reading
        plan_conversion(2, 1000, 1'b1);
        take_reading(1'b0);
        check_reading(plan_count[0], plan_count[1], 1000, plan_positive[1]);

        // time out when the comparators never fire
        $display("count_decode_tb: time-out");
        plan_fires[1] = 1'b0;
        take_reading(1'b0);
        check(timed_out === 1'b1, "time-out not flagged");
        plan_fires[1] = 1'b1;

        $display("count_decode_tb: %0d readings, %0d checks, %0d failures", readings, checks, failures);
        if (failures == 0) $display("count_decode_tb: PASS");
        else               $display("count_decode_tb: FAIL");
        $finish;
    end

endmodule
