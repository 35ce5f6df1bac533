// Real-number model of the analog chain
`timescale 1ns/1ps

module begonia_model (
    input  logic       pd,
    input  logic       track,
    input  logic       ramp_rst,
    input  logic       zero,
    input  logic       mode_x,
    input  logic       mode_s,
    input  logic       ring_rst,
    input  logic [6:0] trim,
    output logic       tinp,
    output logic       tinn,
    output logic       sign,
    output logic [4:0] phase
);

    localparam int  MAX_TEMPS = 8;
    localparam int  FIGURES   = 22;
    localparam real NEVER     = 1.0e9;
    localparam real TAP_DELAY = 1.0;
    localparam real SIGN_DELAY = 0.5;

    // figure numbers in the parameter file
    localparam int VBE_X_MV = 0, DVBE_MV = 1, A_X_64 = 2, A_S_64 = 3, VBE_S_64 = 4,
                   VBE_S_127 = 5, A_S_127 = 6, A_X_127 = 7, DAC_STEP_PCT = 8, DAC_BIT0 = 9,
                   SLOPE = 16, TRIP_MV = 17, TAU_NS = 18, N_OFFSET = 19, START_NS = 20, TCOM_NS = 21;

    // ring states d0 to d9 as p[4:0], from the reset state
    function automatic logic [4:0] ring_state(input int transitions);
        case (transitions % 10)
            0: return 5'b01010;
            1: return 5'b01011;
            2: return 5'b01001;
            3: return 5'b01101;
            4: return 5'b00101;
            5: return 5'b10101;
            6: return 5'b10100;
            7: return 5'b10110;
            8: return 5'b10010;
            default: return 5'b11010;
        endcase
    endfunction

    // set by the testbench: die temperature and comparators that never fire
    real      temp_c = 27.0;
    logic [1:0] stuck = 2'b00;

    real temps [MAX_TEMPS];
    real table_values [FIGURES][MAX_TEMPS];
    bit  table_known [FIGURES][MAX_TEMPS];
    int  temp_count = 0;

    // comparator inputs held at the end of tracking
    real held_vp, held_vn;
    bit  held_zero = 1'b1;
    int  conversion_id = 0;

    logic       decision = 1'b0;
    logic [4:0] taps = 5'b01010;

    assign phase = taps;
    assign sign  = decision;

    function automatic string figure_name(input int figure);
        case (figure)
            VBE_X_MV: return "vbe_x_mv";
            DVBE_MV: return "dvbe_mv";
            A_X_64: return "a_x_code64";
            A_S_64: return "a_s_code64";
            VBE_S_64: return "vbe_s_mv_code64";
            VBE_S_127: return "vbe_s_mv_code127";
            A_S_127: return "a_s_code127";
            A_X_127: return "a_x_code127";
            DAC_STEP_PCT: return "dac_step_pct";
            DAC_BIT0: return "dac_steps_bit0";
            DAC_BIT0 + 1: return "dac_steps_bit1";
            DAC_BIT0 + 2: return "dac_steps_bit2";
            DAC_BIT0 + 3: return "dac_steps_bit3";
            DAC_BIT0 + 4: return "dac_steps_bit4";
            DAC_BIT0 + 5: return "dac_steps_bit5";
            DAC_BIT0 + 6: return "dac_steps_bit6";
            SLOPE: return "slope_v_per_us";
            TRIP_MV: return "trip_overdrive_mv";
            TAU_NS: return "tau_ns";
            N_OFFSET: return "n_offset";
            START_NS: return "start_ns";
            TCOM_NS: return "tcom_ns";
            default: return "";
        endcase
    endfunction

    function automatic int figure_number(input string name);
        for (int figure = 0; figure < FIGURES; figure++)
            if (figure_name(figure) == name) return figure;
        return -1;
    endfunction

    // Read lines of "name temperature value". Stop the run on anything
    // missing, so that a model with a hole in its parameters never runs.
    initial begin
        string path, name;
        int    handle, fields, figure, slot;
        real   temp, value;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "begonia_model: no +model_params file");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "begonia_model: cannot open %s", path);
        while (!$feof(handle)) begin
            fields = $fscanf(handle, "%s %f %f\n", name, temp, value);
            if (fields != 3)
                $fatal(1, "begonia_model: garbled line in %s", path);
            figure = figure_number(name);
            if (figure < 0)
                $fatal(1, "begonia_model: unknown figure %s", name);
            slot = -1;
            for (int index = 0; index < temp_count; index++)
                if (temps[index] == temp) slot = index;
            if (slot < 0) begin
                if (temp_count == MAX_TEMPS)
                    $fatal(1, "begonia_model: more than %0d temperatures", MAX_TEMPS);
                slot = temp_count;
                temps[slot] = temp;
                temp_count++;
            end
            table_values[figure][slot] = value;
            table_known[figure][slot]  = 1'b1;
        end
        $fclose(handle);
        if (temp_count == 0)
            $fatal(1, "begonia_model: %s holds no figures", path);
        for (int figure_index = 0; figure_index < FIGURES; figure_index++)
            for (int index = 0; index < temp_count; index++)
                if (!table_known[figure_index][index])
                    $fatal(1, "begonia_model: figure %0d missing at %.1f C", figure_index, temps[index]);
        $display("begonia_model: %0d figures at %0d temperatures from %s", FIGURES, temp_count, path);
    end

    // interpolate a figure through every temperature of the file (Lagrange)
    function automatic real figure_at(input int figure, input real temp);
        real total, weight;
        total = 0.0;
        for (int index = 0; index < temp_count; index++) begin
            weight = 1.0;
            for (int other = 0; other < temp_count; other++)
                if (other != index)
                    weight = weight * (temp - temps[other]) / (temps[index] - temps[other]);
            total += weight * table_values[figure][index];
        end
        return total;
    endfunction

    // DAC code in mean steps
    function automatic real dac_steps(input int code, input real temp);
        real total;
        total = 0.0;
        for (int bit_index = 0; bit_index < 7; bit_index++)
            if (code[bit_index]) total += figure_at(DAC_BIT0 + bit_index, temp);
        return total;
    endfunction

    // gain a = (I_D / I_P)(R2 / R1) in X mode
    function automatic real a_x(input int code, input real temp);
        real step;
        step = figure_at(DAC_STEP_PCT, temp) / 100.0;
        return figure_at(A_X_64, temp) * (1.0 + step * (dac_steps(code, temp) - dac_steps(64, temp)));
    endfunction

    // S mode moves with the same DAC
    function automatic real a_s(input int code, input real temp);
        return figure_at(A_S_64, temp) * a_x(code, temp) / figure_at(A_X_64, temp);
    endfunction

    // VBE in S mode follows a, from codes 64 and 127
    function automatic real vbe_s_mv(input int code, input real temp);
        real a_64, a_127;
        a_64  = figure_at(A_S_64, temp);
        a_127 = figure_at(A_S_127, temp);
        return figure_at(VBE_S_64, temp)
             + (figure_at(VBE_S_127, temp) - figure_at(VBE_S_64, temp)) * (a_s(code, temp) - a_64) / (a_127 - a_64);
    endfunction

    // comparator inputs of each conversion in mV: X and S, Z has both at ground
    function automatic real input_p_mv(input bit is_x, input bit is_s, input int code, input real temp);
        if (is_x) return a_x(code, temp) * figure_at(DVBE_MV, temp);
        if (is_s) return vbe_s_mv(code, temp) + a_s(code, temp) * figure_at(DVBE_MV, temp);
        return 0.0;
    endfunction

    function automatic real input_n_mv(input bit is_x, input bit is_s, input int code, input real temp);
        if (is_x) return figure_at(VBE_X_MV, temp);
        return 0.0;
    endfunction

    // crossing of the ramp from its release, in ns
    function automatic real crossing_ns(input real input_mv, input real temp);
        return (input_mv + figure_at(TRIP_MV, temp)) / figure_at(SLOPE, temp);
    endfunction

    // stage transitions in a window, as the ring's decode gives them
    function automatic int ring_count(input real width_ns, input real temp);
        real start, tau;
        start = figure_at(START_NS, temp);
        tau   = figure_at(TAU_NS, temp);
        if (width_ns <= start) return 0;
        return $rtoi($floor((width_ns - start) / tau)) + 1;
    endfunction

    // Expected unrounded X and S and the counts of one reading, from the
    // model's own times. The testbench checks the logic against these.
    task automatic predict(input real temp, input int code, output int z_count, output int x_count,
                           output int s_count, output real x_unrounded, output real s_unrounded);
        real tcom, tau, dt_x, dt_s;
        tcom = figure_at(TCOM_NS, temp);
        tau  = figure_at(TAU_NS, temp);
        dt_x = crossing_ns(input_p_mv(1, 0, code, temp), temp) - crossing_ns(input_n_mv(1, 0, code, temp), temp);
        dt_s = crossing_ns(input_p_mv(0, 1, code, temp), temp) - crossing_ns(input_n_mv(0, 1, code, temp), temp);
        z_count = ring_count(tcom, temp);
        x_count = ring_count((dt_x < 0.0 ? -dt_x : dt_x) + tcom, temp) - z_count;
        if (dt_x < 0.0) x_count = -x_count;
        s_count = ring_count(dt_s + tcom, temp) - z_count;
        x_unrounded = dt_x / tau;
        s_unrounded = dt_s / tau;
    endtask

    // sample the comparator inputs as tracking ends
    always @(negedge track) if (!pd) begin
        held_zero = zero;
        held_vp   = input_p_mv(mode_x, mode_s, trim, temp_c);
        held_vn   = input_n_mv(mode_x, mode_s, trim, temp_c);
    end

    // comparator outputs fall as tracking starts and stay low in power-down
    always @(posedge track or posedge pd) begin
        tinp = 1'b0;
        tinn = 1'b0;
    end

    initial begin
        tinp = 1'b0;
        tinn = 1'b0;
    end

    // hold the ring and the time comparator in reset, and end any conversion
    always @(posedge ring_rst or posedge ramp_rst or posedge pd) begin
        conversion_id++;
        taps     = ring_state(0);
        decision = 1'b0;
    end

    // One conversion from the ramp's release. The window opens at the first
    // comparator edge (tinn alone in Z) and closes Tcom after the second.
    task automatic run_conversion(input int id);
        real time_p, time_n, opens, closes, tau, released;
        int  transitions;
        logic [4:0] state;
        released = $realtime;
        time_p   = stuck[0] ? NEVER : crossing_ns(held_vp, temp_c);
        time_n   = stuck[1] ? NEVER : crossing_ns(held_vn, temp_c);
        tau      = figure_at(TAU_NS, temp_c);
        if (held_zero) begin
            opens  = time_n;
            closes = (time_n < NEVER) ? time_n + figure_at(TCOM_NS, temp_c) : NEVER;
        end else begin
            opens  = (time_p < time_n) ? time_p : time_n;
            closes = (time_p < NEVER && time_n < NEVER)
                   ? ((time_p > time_n) ? time_p : time_n) + figure_at(TCOM_NS, temp_c) : NEVER;
        end

        fork
            begin
                if (time_p < NEVER) begin
                    #(time_p);
                    if (id == conversion_id) tinp = 1'b1;
                end
            end
            begin
                if (time_n < NEVER) begin
                    #(time_n);
                    if (id == conversion_id) tinn = 1'b1;
                end
            end

            // the time comparator keeps the first edge, tinn first giving 1
            begin
                if (opens < NEVER) begin
                    #(opens + SIGN_DELAY);
                    if (id == conversion_id) decision = (time_n < time_p);
                end
            end

            // Run the ring while the window is open. Only p0 moves, and the
            // held taps show the stopped state once the window has closed.
            begin
                if (opens < NEVER) begin
                    #(opens + figure_at(START_NS, temp_c));
                    transitions = 0;
                    while (id == conversion_id && $realtime < released + closes) begin
                        transitions++;
                        state   = ring_state(transitions);
                        taps[0] = state[0];
                        #(tau);
                    end
                    if (id == conversion_id) begin
                        if (released + closes + TAP_DELAY > $realtime)
                            #(released + closes + TAP_DELAY - $realtime);
                        if (id == conversion_id) taps = ring_state(transitions);
                    end
                end
            end
        join
    endtask

    always @(negedge ramp_rst) if (!pd) begin
        conversion_id++;
        fork
            run_conversion(conversion_id);
        join_none
    end

endmodule
