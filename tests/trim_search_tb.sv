// Trim search testbench
`timescale 1ns/1ps

module trim_search_tb;

    localparam real CLK_PERIOD   = 250.0;
    localparam int  READ_CYCLES  = 30;
    localparam int  S_COUNT      = 4000;
    localparam real MU_AT_64     = 0.4512;
    localparam real STEP         = 0.00105;
    localparam int  MAX_FAILURES = 20;

    // bit weights of the DAC in mean steps, as frontend_tb gives them at tt
    real weights [7] = '{0.992, 2.011, 4.105, 7.997, 15.994, 31.983, 63.937};

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               cal = 1'b0;
    logic [15:0]        expected = '0;
    logic [6:0]         trim_in = 7'd64;
    logic               idle = 1'b0;
    logic               done = 1'b0;
    logic signed [12:0] x = '0;
    logic        [11:0] s = '0;
    logic               read_request;
    logic [6:0]         trim;
    logic               cal_done;

    trim_search dut (.*);

    always #(CLK_PERIOD / 2) clk = ~clk;

    int checks = 0;
    int failures = 0;
    int searches = 0;
    int search_readings = 0;
    int host_readings = 0;
    bit host_start = 1'b0;

    task automatic finish_bench;
        $display("trim_search_tb: %0d searches, %0d checks, %0d failures", searches, checks, failures);
        if (failures == 0) $display("trim_search_tb: PASS");
        else               $display("trim_search_tb: FAIL");
        $finish;
    endtask

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("trim_search_tb: FAIL %s at %0t", what, $time);
            if (failures >= MAX_FAILURES)
                finish_bench();
        end
    endtask

    // behavioural reading source: mu rises with a, and a with the code
    function automatic real weight_sum(input int code);
        real total;
        total = 0.0;
        for (int bit_index = 0; bit_index < 7; bit_index++)
            if (code[bit_index]) total += weights[bit_index];
        return total;
    endfunction

    function automatic real mu_of(input int code);
        real a_ratio;
        a_ratio = 1.0 + STEP * (weight_sum(code) - weight_sum(64));
        return a_ratio * MU_AT_64 / (1.0 - MU_AT_64 + a_ratio * MU_AT_64);
    endfunction

    function automatic int x_of(input int code);
        return $rtoi($floor(S_COUNT * (2.0 * mu_of(code) - 1.0) + 0.5));
    endfunction

    // Find the answer by scanning every code: the largest code whose four
    // readings do not sum above the expected mu, or 0 if there is none.
    function automatic int answer_of(input int expected_mu);
        longint error_sum;
        int answer;
        answer = 0;
        for (int code = 0; code < 128; code++) begin
            error_sum = 4 * ((longint'(S_COUNT + x_of(code)) <<< 16) - 2 * longint'(S_COUNT) * expected_mu);
            if (error_sum <= 0) answer = code;
        end
        return answer;
    endfunction

    // stand-in sequencer: a request or a host start takes one reading
    int trial_codes [$];
    initial forever begin
        logic [6:0] code_in_use;
        @(posedge clk);
        if (!rst_n) begin
            idle <= 1'b0;
        end else if (idle && (read_request || host_start)) begin
            if (read_request) begin
                trial_codes.push_back(trim);
                search_readings++;
            end else begin
                host_readings++;
            end
            code_in_use = trim;
            idle <= 1'b0;
            // a reset ends the reading with no result, as in the sequencer
            for (int cycle = 0; cycle < READ_CYCLES && rst_n; cycle++) begin
                @(posedge clk);
                if (rst_n)
                    check(trim == code_in_use, $sformatf("trim moved from %0d to %0d during a reading", code_in_use, trim));
            end
            if (rst_n) begin
                x    <= 13'(x_of(trim));
                s    <= 12'(S_COUNT);
                done <= 1'b1;
                idle <= 1'b1;
                @(posedge clk);
                done <= 1'b0;
            end else begin
                idle <= 1'b0;
            end
        end else if (!idle && rst_n) begin
            idle <= 1'b1;
        end
    end

    function automatic logic [15:0] expected_of(input real mu);
        return 16'($rtoi($floor(mu * 65536.0 + 0.5)));
    endfunction

    task automatic run_search(input real mu, input int known, input bit in_reading = 1'b0);
        int answer;
        expected = expected_of(mu);
        answer   = answer_of(expected);
        trial_codes.delete();
        search_readings = 0;
        @(negedge clk);

        // start a host reading first, so that the code must wait for it
        if (in_reading) begin
            host_start = 1'b1;
            wait (idle === 1'b0);
            @(negedge clk);
            host_start = 1'b0;
        end
        cal = 1'b1;
        repeat (3) @(negedge clk);
        cal = 1'b0;
        fork
            begin
                wait (cal_done === 1'b0);
                wait (cal_done === 1'b1);
            end
            begin
                repeat (5000) @(posedge clk);
                check(1'b0, "no cal_done");
                finish_bench();
            end
        join_any
        disable fork;
        searches++;
        $display("trim_search_tb: expected mu %.5f, code %0d, scanned answer %0d, known answer %0d, %0d readings, first trial %0d",
                 mu, trim, answer, known, search_readings, trial_codes[0]);
        check(trial_codes[0] == 64, $sformatf("first trial %0d", trial_codes[0]));
        check(search_readings == 28, $sformatf("%0d search readings", search_readings));
        check(trim == 7'(answer), $sformatf("code %0d, scanned answer %0d", trim, answer));
        check(known < 0 || trim == 7'(known), $sformatf("code %0d, known answer %0d", trim, known));
    endtask

    // take host readings and watch trim and cal_done hold
    task automatic check_hold(input int code, input int cycles);
        int readings_before;
        readings_before = host_readings;
        repeat (3) begin
            @(negedge clk);
            host_start = 1'b1;
            wait (idle === 1'b0);
            @(negedge clk);
            host_start = 1'b0;
            wait (done === 1'b1);
        end
        repeat (cycles) begin
            @(negedge clk);
            check(trim == 7'(code) && cal_done === 1'b1,
                  $sformatf("trim %0d, cal_done %b, held %0d", trim, cal_done, code));
        end
        check(host_readings == readings_before + 3, "host readings not taken");
    endtask

    initial begin
        int held;

        // no search: the host code passes
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (20) @(negedge clk);
        check(trim == trim_in && cal_done === 1'b0, "host code not used readings_before a search");
        trim_in = 7'd23;
        @(negedge clk);
        check(trim == 7'd23, "host code not followed");

        // mid-step targets below and above code 64, then the ends
        $display("trim_search_tb: searches below and above code 64");
        run_search(0.5 * (mu_of(40) + mu_of(41)), 40);
        check_hold(40, 200);
        run_search(0.5 * (mu_of(100) + mu_of(101)), 100);
        check_hold(100, 200);
        run_search(0.5 * (mu_of(63) + mu_of(64)), 63, 1'b1);
        run_search(0.5 * (mu_of(64) + mu_of(65)), 64);
        run_search(mu_of(127) + 0.01, 127);
        run_search(mu_of(0) - 0.01, 0);
        for (int code = 1; code < 127; code += 9)
            run_search(0.5 * (mu_of(code) + mu_of(code + 1)), code);
        run_search(0.4607, -1);
        held = trim;
        check_hold(held, 100);

        // a new search drops cal_done until it ends
        $display("trim_search_tb: restart and reset");
        expected = expected_of(mu_of(10));
        @(negedge clk);
        cal = 1'b1;
        repeat (3) @(negedge clk);
        cal = 1'b0;
        repeat (3) @(negedge clk);
        check(cal_done === 1'b0, "cal_done high during a search");

        // reset in the middle of the search returns the host code
        repeat (200) @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        check(cal_done === 1'b0 && trim == trim_in, "search held through reset");
        rst_n = 1'b1;
        repeat (2000) @(negedge clk);
        check(cal_done === 1'b0 && trim == trim_in, "search resumed after reset");

        // reset after a search returns the host code
        run_search(0.5 * (mu_of(77) + mu_of(78)), 77);
        check_hold(77, 50);
        rst_n = 1'b0;
        @(negedge clk);
        check(cal_done === 1'b0 && trim == trim_in, "code held through reset");
        finish_bench();
    end

endmodule
