// Conversion sequencer
`timescale 1ns/1ps

module sequencer #(
    parameter int WAKE_CYCLES    = 48,
    parameter int TRACK_CYCLES   = 4,
    parameter int TIMEOUT_CYCLES = 80
) (
    input  logic               clk,       // already gated by en
    input  logic               rst_n,     // synchronized wake
    input  logic               start,
    input  logic               tinp,
    input  logic               tinn,
    input  logic               sign,
    input  logic [11:0]        count,
    output logic               track,
    output logic               ramp_rst,
    output logic               zero,
    output logic               mode_x,
    output logic               mode_s,
    output logic               ring_rst,
    output logic               count_clear,
    output logic signed [12:0] x,
    output logic        [11:0] s,
    output logic        [11:0] z,
    output logic               done,
    output logic               timed_out
);

    typedef enum logic [2:0] {WAKE, TRACK, HOLD, RAMP, READ, IDLE} state_t;
    typedef enum logic [1:0] {CONV_Z, CONV_X, CONV_S} conversion_t;

    state_t      state;
    conversion_t conversion;
    logic [6:0]  cycles;
    logic [1:0]  tinp_sync, tinn_sync;
    logic [2:0]  start_sync;
    logic        both_risen;
    logic        start_pulse;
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

    assign both_risen = tinp_sync[1] & tinn_sync[1];
    assign start_pulse = start_sync[1] & ~start_sync[2];
    assign net_count   = $signed({1'b0, count}) - $signed({1'b0, z_count});

    // step through wake-up and the three conversions
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state      <= WAKE;
            conversion <= CONV_Z;
            cycles     <= '0;
            z_count    <= '0;
            sign_held  <= 1'b0;
            x          <= '0;
            s          <= '0;
            z          <= '0;
            done       <= 1'b0;
            timed_out  <= 1'b0;
        end else begin
            done <= 1'b0;
            case (state)
                WAKE: begin
                    cycles <= cycles + 7'd1;
                    if (cycles == WAKE_CYCLES - 1) begin
                        cycles     <= '0;
                        conversion <= CONV_Z;
                        timed_out  <= 1'b0;
                        state      <= TRACK;
                    end
                end
                TRACK: begin
                    cycles <= cycles + 7'd1;
                    if (cycles == TRACK_CYCLES - 1) begin
                        cycles <= '0;
                        state  <= HOLD;
                    end
                end
                HOLD:
                    state <= RAMP;
                RAMP: begin
                    cycles <= cycles + 7'd1;
                    if (both_risen) begin
                        sign_held <= sign;
                        state     <= READ;
                    end else if (cycles == TIMEOUT_CYCLES - 1) begin
                        sign_held <= sign;
                        timed_out <= 1'b1;
                        state     <= READ;
                    end
                end
                READ: begin
                    cycles <= '0;
                    case (conversion)
                        CONV_Z: begin
                            z_count    <= count;
                            conversion <= CONV_X;
                            state      <= TRACK;
                        end
                        CONV_X: begin
                            x          <= sign_held ? net_count : -net_count;
                            conversion <= CONV_S;
                            state      <= TRACK;
                        end
                        default: begin
                            s     <= net_count[12] ? 12'd0 : net_count[11:0];
                            z     <= z_count;
                            done  <= 1'b1;
                            state <= IDLE;
                        end
                    endcase
                end
                IDLE:
                    if (start_pulse) begin
                        conversion <= CONV_Z;
                        timed_out  <= 1'b0;
                        state      <= TRACK;
                    end
                default:
                    state <= WAKE;
            endcase
        end

    // decode the analog controls
    always_comb begin
        track       = (state == TRACK);
        ramp_rst    = (state != RAMP);
        zero        = (conversion == CONV_Z);
        mode_x      = (conversion == CONV_X) && (state != IDLE);
        mode_s      = (conversion == CONV_S) && (state != IDLE);
        count_clear = (state == TRACK) || (state == WAKE) || (state == IDLE);

        // hold the ring and the time comparator from READ on, so that both
        // are in reset before the comparator outputs fall at the next track
        ring_rst    = count_clear || (state == READ);
    end

endmodule
