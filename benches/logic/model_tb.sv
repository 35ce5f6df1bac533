// Logic testbench around the real-number model
`timescale 1ns/1ps

module logic_model_tb;

    localparam real CLK_PERIOD     = 250.0;
    localparam int  READING_CYCLES = 2000;
    localparam int  SEARCH_CYCLES  = 60000;
    localparam int  MAX_FAILURES   = 50;

    `include "model_harness.svh"

    real a_c, b_c;
    int  checks = 0;
    int  failures = 0;
    int  readings = 0;
    int  searches = 0;
    int  done_pulses = 0;

    task automatic finish_bench;
        $display("logic_model_tb: %0d readings, %0d searches, %0d checks, %0d failures",
                 readings, searches, checks, failures);
        if (failures == 0) $display("logic_model_tb: PASS");
        else               $display("logic_model_tb: FAIL");
        $finish;
    endtask

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("logic_model_tb: FAIL %s at %0t", what, $time);
            if (failures >= MAX_FAILURES)
                finish_bench();
        end
    endtask

    // every output of the logic and the model, sampled between clk edges
    wire [61:0] outputs = {x, s, z, done, trim, cal_done, timed_out, pd, track, ramp_rst, zero,
                           mode_x, mode_s, ring_rst, tinp, tinn, sign, phase};
    always @(negedge clk)
        if ($isunknown(outputs))
            check(1'b0, $sformatf("unknown output bits %b", outputs));

    always @(posedge clk) if (done) done_pulses++;

    // trim and cal_done must hold from the end of a search
    bit         holding = 1'b0;
    logic [6:0] held_code;
    always @(negedge clk)
        if (holding)
            check(trim == held_code && cal_done === 1'b1,
                  $sformatf("trim %0d, cal_done %b while holding %0d", trim, cal_done, held_code));

    task automatic wait_done(input string what);
        fork
            @(posedge done);
            begin
                repeat (READING_CYCLES) @(posedge clk);
                check(1'b0, $sformatf("no done for %s", what));
                finish_bench();
            end
        join_any
        disable fork;
        @(negedge clk);
        readings++;
    endtask

    task automatic wake;
        en = 1'b0;
        repeat (4) @(negedge clk);
        en = 1'b1;
        wait_done("the wake-up reading");
    endtask

    task automatic start_reading;
        @(negedge clk);
        start = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b0;
        wait_done("a start reading");
    endtask

    function automatic real temperature_of(input int x_count, input int s_count);
        if (s_count <= 0) return -1000.0;
        return a_c * (s_count + x_count) / (2.0 * s_count) + b_c;
    endfunction

    // compare the logic's counts with the model's own times
    task automatic check_reading(input string label, input int code);
        int  z_model, x_model, s_model;
        real x_unrounded, s_unrounded;
        model.predict(model.temp_c, code, z_model, x_model, s_model, x_unrounded, s_unrounded);
        $display("logic_model_tb: %s, %.0f C, code %0d: Z %0d X %0d S %0d, model Z %0d X %0d S %0d (%.2f, %.2f), reading %.2f C",
                 label, model.temp_c, code, z, x, s, z_model, x_model, s_model, x_unrounded, s_unrounded,
                 temperature_of(x, s));
        check(trim == 7'(code), $sformatf("trim %0d in use, expected %0d", trim, code));
        check(timed_out === 1'b0, "timed_out on a good reading");
        check(z >= z_model - 1 && z <= z_model + 1, $sformatf("Z %0d against %0d", z, z_model));
        check(x >= x_model - 1 && x <= x_model + 1, $sformatf("X %0d against %0d", x, x_model));
        check(s >= s_model - 1 && s <= s_model + 1, $sformatf("S %0d against %0d", s, s_model));
    endtask

    // code whose reading, by the model, lies nearest the expected mu
    function automatic int nearest_code(input real mu_expected);
        int  z_model, x_model, s_model, best;
        real x_unrounded, s_unrounded, mu, distance, best_distance;
        best = 0;
        best_distance = 1.0e9;
        for (int code = 0; code < 128; code++) begin
            model.predict(model.temp_c, code, z_model, x_model, s_model, x_unrounded, s_unrounded);
            mu = (s_model + x_model) / (2.0 * s_model);
            distance = (mu > mu_expected) ? mu - mu_expected : mu_expected - mu;
            if (distance < best_distance) begin
                best_distance = distance;
                best = code;
            end
        end
        return best;
    endfunction

    task automatic search(input real mu_expected);
        int  nearest;
        real started;
        expected = 16'($rtoi($floor(mu_expected * 65536.0 + 0.5)));
        nearest  = nearest_code(mu_expected);
        holding  = 1'b0;
        @(negedge clk);
        cal = 1'b1;
        repeat (3) @(negedge clk);
        cal = 1'b0;
        started = $realtime;
        check(cal_done === 1'b0, "cal_done high as a search starts");
        fork
            @(posedge cal_done);
            begin
                repeat (SEARCH_CYCLES) @(posedge clk);
                check(1'b0, "no cal_done");
                finish_bench();
            end
        join_any
        disable fork;
        @(negedge clk);
        searches++;
        $display("logic_model_tb: search at %.0f C for mu %.5f (expected %0d) gave code %0d in %.0f us, nearest code %0d",
                 model.temp_c, mu_expected, expected, trim, ($realtime - started) / 1000.0, nearest);
        check(trim >= nearest - 1 && trim <= nearest + 1,
              $sformatf("search gave code %0d, nearest %0d", trim, nearest));
        held_code = trim;
        holding   = 1'b1;
    endtask

    initial begin
        int code;
        if (!$value$plusargs("a_c=%f", a_c) || !$value$plusargs("b_c=%f", b_c))
            $fatal(1, "logic_model_tb: +a_c and +b_c are needed");

        // wake at each temperature at code 64
        $display("logic_model_tb: readings at code 64");
        repeat (10) @(negedge clk);
        model.temp_c = -40.0;
        wake;
        check_reading("wake", 64);
        check(cal_done === 1'b0, "cal_done high without a search");
        model.temp_c = 125.0;
        wake;
        check_reading("wake", 64);
        model.temp_c = 27.0;
        wake;
        check_reading("wake", 64);

        // readings on start pulses
        $display("logic_model_tb: start pulses");
        repeat (2) begin
            start_reading;
            check_reading("start", 64);
        end
        trim_in = 7'd40;
        start_reading;
        check_reading("start", 40);
        trim_in = 7'd64;

        // trim search to the ideal reading at 27 C, then readings on the held code
        $display("logic_model_tb: trim search at 27 C");
        search((27.0 - b_c) / a_c);
        code = held_code;
        repeat (3) begin
            start_reading;
            check_reading("held", code);
        end
        repeat (400) @(negedge clk);

        // a second search far below, which must drop cal_done while it runs
        search(0.4400);
        code = held_code;
        start_reading;
        check_reading("held", code);

        // en falling in the S conversion resets the logic and the search
        $display("logic_model_tb: en falling mid-reading");
        @(negedge clk);
        start = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b0;
        @(posedge mode_s);
        @(negedge ramp_rst);
        #(1000.0);
        done_pulses = 0;
        holding = 1'b0;
        en = 1'b0;
        #(1.0);
        check(pd === 1'b1 && ring_rst === 1'b1 && ramp_rst === 1'b1, "analog not reset as en falls");
        repeat (20) @(negedge clk);
        check(done_pulses == 0, "done after en fell");
        check(x == 0 && s == 0 && z == 0, "results kept after en fell");
        check(cal_done === 1'b0 && trim == trim_in, "search kept after en fell");
        wake;
        check_reading("wake after en fell", 64);

        // a comparator that never fires times out, and the next reading clears the flag
        $display("logic_model_tb: time-out");
        model.stuck = 2'b01;
        start_reading;
        check(timed_out === 1'b1, "tinp never fired and no time-out");
        model.stuck = 2'b10;
        start_reading;
        check(timed_out === 1'b1, "tinn never fired and no time-out");
        model.stuck = 2'b00;
        start_reading;
        check_reading("after time-out", 64);

        finish_bench();
    end

endmodule
