// Conversion sequencer and trim search
`timescale 1ns/1ps

module sequencer #(
    parameter int WAKE_CYCLES    = 48,
    parameter int TRACK_CYCLES   = 4,
    parameter int TIMEOUT_CYCLES = 80
) (
    input  logic               clk,       // already gated by en
    input  logic               rst_n,     // synchronized wake
    input  logic               start,
    input  logic               read_request,
    input  logic               tinp,
    input  logic               tinn,
    input  logic               sign,
    input  logic [11:0]        decoded_count,
    input  logic               decoded_valid,
    output logic               track,
    output logic               ramp_rst,
    output logic               zero,
    output logic               mode_x,
    output logic               mode_s,
    output logic               ring_rst,
    output logic signed [12:0] x,
    output logic        [11:0] s,
    output logic        [11:0] z,
    output logic               done,
    output logic               timed_out,
    output logic               idle
);

    typedef enum logic [2:0] {WAKE, TRACK, HOLD, RAMP, READ, IDLE} state_t;
    typedef enum logic [1:0] {CONV_Z, CONV_X, CONV_S} conversion_t;

    state_t      state, next_state;
    conversion_t conversion, next_conversion;
    logic [6:0]  cycles;
    logic [1:0]  tinp_sync, tinn_sync;
    logic [2:0]  start_sync;
    logic        both_risen;
    logic        timeout;
    logic        capture;
    logic        start_pulse;
    logic [11:0] count;
    logic [11:0] z_count;
    logic        sign_held;
    logic signed [12:0] net_count;

    // synchronize the comparator outputs and start
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            tinp_sync  <= '0;
            tinn_sync  <= '0;
            start_sync <= '0;
        end else begin
            tinp_sync  <= {tinp_sync[0], tinp};
            tinn_sync  <= {tinn_sync[0], tinn};
            start_sync <= {start_sync[1:0], start};
        end

    assign both_risen  = tinp_sync[1] & tinn_sync[1];
    assign start_pulse = start_sync[1] & ~start_sync[2];
    assign timeout     = (cycles == TIMEOUT_CYCLES - 1);
    assign capture     = (state == RAMP) && (both_risen || timeout);
    assign net_count   = $signed({1'b0, count}) - $signed({1'b0, z_count});
    assign idle        = (state == IDLE);

    // step through wake-up and the three conversions
    always_comb begin
        next_state      = state;
        next_conversion = conversion;
        case (state)
            WAKE:
                if (cycles == WAKE_CYCLES - 1) begin
                    next_state      = TRACK;
                    next_conversion = CONV_Z;
                end
            TRACK:
                if (cycles == TRACK_CYCLES - 1)
                    next_state = HOLD;
            HOLD:
                next_state = RAMP;
            RAMP:
                if (capture)
                    next_state = READ;
            READ:
                case (conversion)
                    CONV_Z: begin
                        next_state      = TRACK;
                        next_conversion = CONV_X;
                    end
                    CONV_X: begin
                        next_state      = TRACK;
                        next_conversion = CONV_S;
                    end
                    default:
                        next_state = IDLE;
                endcase
            IDLE:
                if (start_pulse || read_request) begin
                    next_state      = TRACK;
                    next_conversion = CONV_Z;
                end
            default:
                next_state = WAKE;
        endcase
    end

    // Register the analog controls from the next state. A decode of the state
    // would glitch as the state bits change, and each glitch would reach a
    // reset or switch in the analog path.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state      <= WAKE;
            conversion <= CONV_Z;
            track      <= 1'b0;
            ramp_rst   <= 1'b1;
            zero       <= 1'b1;
            mode_x     <= 1'b0;
            mode_s     <= 1'b0;
        end else begin
            state      <= next_state;
            conversion <= next_conversion;
            track      <= (next_state == TRACK);
            ramp_rst   <= (next_state != RAMP);
            zero       <= (next_conversion == CONV_Z);
            mode_x     <= (next_conversion == CONV_X) && (next_state != IDLE);
            mode_s     <= (next_conversion == CONV_S) && (next_state != IDLE);
        end

    // Hold the ring, its counter and the time comparator in reset outside
    // RAMP, so that they are in reset before the comparator outputs fall at
    // the next track and the ring sits on its keepers until the window opens.
    assign ring_rst = ramp_rst;

    // capture the count and the sign before the ring is reset
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            count     <= '0;
            sign_held <= 1'b0;
        end else if (capture) begin
            count     <= decoded_count;
            sign_held <= sign;
        end

    // count cycles and flag failed conversions
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cycles    <= '0;
            timed_out <= 1'b0;
        end else begin
            if (next_state != state)
                cycles <= '0;
            else if (state == WAKE || state == TRACK || state == RAMP)
                cycles <= cycles + 7'd1;

            if ((state == WAKE || state == IDLE) && next_state == TRACK)
                timed_out <= 1'b0;
            else if (capture && !(both_risen && decoded_valid))
                timed_out <= 1'b1;
        end

    // form the results
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            z_count <= '0;
            x       <= '0;
            s       <= '0;
            z       <= '0;
            done    <= 1'b0;
        end else begin
            done <= 1'b0;
            if (state == READ)
                case (conversion)
                    CONV_Z:
                        z_count <= count;
                    CONV_X:
                        x <= sign_held ? net_count : -net_count;
                    default: begin
                        s    <= net_count[12] ? 12'd0 : net_count[11:0];
                        z    <= z_count;
                        done <= 1'b1;
                    end
                endcase
        end

endmodule

// Successive approximation of the trim code. Each bit from the top is tried
// with four readings, and it is cleared when their mean mu lies above the
// expected mu, because a higher code raises a and with it the reading.
module trim_search #(
    parameter int SETTLE_CYCLES = 16
) (
    input  logic               clk,       // already gated by en
    input  logic               rst_n,     // synchronized wake
    input  logic               cal,
    input  logic [15:0]        expected,  // mu x 2^16
    input  logic [6:0]         trim_in,
    input  logic               idle,
    input  logic               done,
    input  logic signed [12:0] x,
    input  logic        [11:0] s,
    output logic               read_request,
    output logic [6:0]         trim,
    output logic               cal_done
);

    typedef enum logic [2:0] {OFF, ARM, SETTLE, REQUEST, MEASURE, WEIGH, DECIDE} search_t;

    search_t            state;
    logic [2:0]         cal_sync;
    logic               cal_pulse;
    logic [6:0]         code;
    logic [2:0]         bit_index;
    logic [1:0]         readings;
    logic [4:0]         cycles;
    logic               use_code;
    logic signed [31:0] balance;
    logic        [14:0] sum_s;

    // synchronize cal
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) cal_sync <= '0;
        else        cal_sync <= {cal_sync[1:0], cal};

    assign cal_pulse = cal_sync[1] & ~cal_sync[2];

    assign read_request = (state == REQUEST) && idle;
    assign trim         = use_code ? code : trim_in;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= OFF;
            code      <= '0;
            bit_index <= '0;
            readings  <= '0;
            cycles    <= '0;
            use_code  <= 1'b0;
            cal_done  <= 1'b0;
            balance   <= '0;
            sum_s     <= '0;
        end else if (cal_pulse) begin
            state    <= ARM;
            cal_done <= 1'b0;
        end else
            case (state)
                // wait for a running reading to end before the code moves
                ARM:
                    if (idle) begin
                        state     <= SETTLE;
                        code      <= 7'd64;
                        bit_index <= 3'd6;
                        readings  <= '0;
                        cycles    <= '0;
                        use_code  <= 1'b1;
                        balance   <= '0;
                        sum_s     <= '0;
                    end

                // let the front end settle on the trial code
                SETTLE:
                    if (cycles == SETTLE_CYCLES - 1)
                        state <= REQUEST;
                    else
                        cycles <= cycles + 5'd1;

                REQUEST:
                    if (idle)
                        state <= MEASURE;

                // add up the window's readings
                MEASURE:
                    if (done) begin
                        balance  <= balance + 32'(x) + $signed({20'd0, s});
                        sum_s    <= sum_s + 15'(s);
                        readings <= readings + 2'd1;
                        cycles   <= '0;
                        if (readings == 2'd3) state <= WEIGH;
                        else                  state <= REQUEST;
                    end

                // Form 2^15 sum(S + X) - expected x sum(S) one bit of sum(S)
                // a cycle, from the top, to avoid a multiplier in the logic.
                WEIGH: begin
                    balance <= (balance <<< 1) - (sum_s[14] ? $signed({16'd0, expected}) : 32'sd0);
                    sum_s   <= sum_s << 1;
                    cycles  <= cycles + 5'd1;
                    if (cycles == 5'd14)
                        state <= DECIDE;
                end

                // keep or clear the bit, then try the next one
                DECIDE: begin
                    if (balance > 0)
                        code[bit_index] <= 1'b0;
                    if (bit_index == 3'd0) begin
                        state    <= OFF;
                        cal_done <= 1'b1;
                    end else begin
                        code[bit_index - 3'd1] <= 1'b1;
                        bit_index <= bit_index - 3'd1;
                        readings  <= '0;
                        cycles    <= '0;
                        balance   <= '0;
                        sum_s     <= '0;
                        state     <= SETTLE;
                    end
                end

                default:
                    state <= OFF;
            endcase

endmodule
