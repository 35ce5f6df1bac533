// Capture and decode testbench
`timescale 1ns/1ps

module count_decode_tb;

    localparam real CLK_PERIOD   = 250.0;
    localparam int  LAST_COUNT   = 2000;
    localparam real TAU          = 2.0;
    localparam real TCOM         = 15.0;
    localparam real TAP_DELAY    = 2.0;
    localparam int  DONE_CYCLES  = 2000;
    localparam int  MAX_FAILURES = 20;

    localparam logic [4:0] RESET_PHASE = 5'b01010;

    logic               clk = 1'b0;
    logic               en;
    logic               start = 1'b0;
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

    begonia_logic dut (
        .clk       (clk),
        .en        (en),
        .start     (start),
        .trim_in   (7'd64),
        .cal       (1'b0),
        .expected  (16'd0),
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
        .ring_rst  (ring_rst)
    );

    always #(CLK_PERIOD / 2) clk = ~clk;

    // plan of the next reading, one entry a conversion (Z, X, S)
    int         plan_count    [3];
    bit         plan_positive [3];
    bit         plan_fires    [3];
    bit         plan_forced   [3];
    logic [4:0] plan_phase    [3];
    real        plan_delay;

    // ring and time comparator stand-in
    logic [4:0] taps = RESET_PHASE;
    logic       window = 1'b0;
    logic       decision = 1'b0;

    int checks = 0;
    int failures = 0;
    int readings = 0;

    // Step the ring one stage delay. The stage whose node equals its driver
    // is the one about to switch.
    task automatic ring_step(inout logic [4:0] nodes);
        for (int stage = 0; stage < 5; stage++)
            if (nodes[stage] == nodes[(stage + 4) % 5]) begin
                nodes[stage] = ~nodes[stage];
                return;
            end
    endtask

    // ring state after every count and the counts at which p0 moves
    logic [4:0] phase_after [LAST_COUNT + 1];
    int         p0_steps    [LAST_COUNT + 1];
    int         p0_moves = 0;

    initial begin
        logic [4:0] nodes;
        nodes = RESET_PHASE;
        for (int transitions = 0; transitions <= LAST_COUNT; transitions++) begin
            phase_after[transitions] = nodes;
            if (transitions > 0 && nodes[0] != phase_after[transitions - 1][0]) begin
                p0_steps[p0_moves] = transitions;
                p0_moves++;
            end
            ring_step(nodes);
        end
    end

    // hold the ring and the decision in reset with ring_rst
    always @(posedge ring_rst) begin
        taps     = RESET_PHASE;
        decision = 1'b0;
    end

    // comparators fall when tracking starts
    always @(posedge track) begin
        tinp = 1'b0;
        tinn = 1'b0;
    end

    assign phase = taps;
    assign sign  = ring_rst ? 1'b0 : decision;

    // Run one conversion each time the ramp is released. Only p0 moves while
    // the window is open, and the held taps resolve once it has closed.
    initial forever begin
        int  index;
        int  transitions;
        int  last;
        real second_edge;

        @(negedge ring_rst);
        index = zero ? 0 : mode_x ? 1 : 2;
        if (plan_fires[index]) begin
            transitions = plan_count[index];
            second_edge = transitions * TAU - TCOM;
            if (second_edge < 3.0 + index)
                second_edge = 3.0 + index;
            #(plan_delay);
            window = 1'b1;
            if (plan_positive[index]) tinp = 1'b1;
            else                      tinn = 1'b1;
            fork
                begin
                    #(second_edge);
                    tinp = 1'b1;
                    tinn = 1'b1;
                    decision = plan_positive[index];
                end
                begin
                    last = 0;
                    for (int toggle = 0; toggle < p0_moves && p0_steps[toggle] <= transitions; toggle++) begin
                        #((p0_steps[toggle] - last) * TAU);
                        taps[0] = phase_after[p0_steps[toggle]][0];
                        last = p0_steps[toggle];
                    end
                    #((transitions - last) * TAU);
                end
            join
            window = 1'b0;
            #(TAP_DELAY);
            taps = plan_forced[index] ? plan_phase[index] : phase_after[transitions];
        end
    end

    task automatic finish_bench;
        $display("count_decode_tb: %0d readings, %0d checks, %0d failures", readings, checks, failures);
        if (failures == 0) $display("count_decode_tb: PASS");
        else               $display("count_decode_tb: FAIL");
        $finish;
    endtask

    // Stop at the twentieth failure, because a planted fault would otherwise
    // run the whole sweep.
    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("count_decode_tb: FAIL %s at %0t", what, $time);
            if (failures >= MAX_FAILURES)
                finish_bench();
        end
    endtask

    // sequencing rules checked on every edge
    always @(posedge clk) if (en) begin
        check(ring_rst === ramp_rst, "ring_rst differs from ramp_rst");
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
                finish_bench();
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
        nodes = RESET_PHASE;
        for (int state = 0; state < 10; state++) begin
            if (nodes == pattern)
                return 1'b1;
            ring_step(nodes);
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

        // Sweep every count through the counter and the decoder. Each count
        // goes to Z, X and S in turn, and the other two take short counts,
        // because every ring period costs the bench two p0 events.
        $display("count_decode_tb: sweeping counts 0 to %0d", LAST_COUNT);
        for (int count = 0; count <= LAST_COUNT; count++) begin
            z_count  = count % 11;
            x_count  = (count * 7) % 97;
            s_count  = 40 + (count * 13) % 101;
            case (count % 3)
                0:       z_count = count;
                1:       x_count = count;
                default: s_count = count;
            endcase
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
                take_reading(1'b0);
                check(timed_out === 1'b1, $sformatf("tap pattern %05b not flagged", pattern));
            end
        check(invalid == 22, $sformatf("%0d invalid patterns, expected 22", invalid));

        // Flag a state past k with no period counted. Setting a state with p0
        // high would clock the counter, so only states 6 to 9 can show it.
        $display("count_decode_tb: missed period count");
        for (int transitions = 6; transitions < 10; transitions++) begin
            plan_conversion(2, 0, 1'b1);
            plan_forced[2] = 1'b1;
            plan_phase[2]  = phase_after[transitions];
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

        finish_bench();
    end

endmodule
