// begonia-therm logic top
`timescale 1ns/1ps

module begonia_logic (
    input  logic               clk,
    input  logic               en,
    input  logic               start,
    input  logic [6:0]         trim_in,
    input  logic               cal,
    input  logic [15:0]        expected,
    input  logic [4:0]         phase,
    input  logic               tinp,
    input  logic               tinn,
    input  logic               sign,
    output logic signed [12:0] x,
    output logic        [11:0] s,
    output logic        [11:0] z,
    output logic               done,
    output logic [6:0]         trim,
    output logic               cal_done,
    output logic               timed_out,
    output logic               pd,
    output logic               track,
    output logic               ramp_rst,
    output logic               zero,
    output logic               mode_x,
    output logic               mode_s,
    output logic               ring_rst
);

    logic        gated_clk;
    logic [1:0]  wake_sync;
    logic        rst_n;
    logic [7:0]  periods;
    logic [11:0] decoded_count;
    logic        decoded_valid;
    logic        read_request;
    logic        idle;

    // gate clk with en so that no flop toggles while powered down
    assign gated_clk = clk & en;

    // Form the resets in always_comb, which runs once at time zero. An en that
    // starts low gives no edge, and the flops must still see their reset.
    logic en_low;
    always_comb en_low = ~en;

    // release reset through two flops
    always_ff @(posedge gated_clk or posedge en_low)
        if (en_low) wake_sync <= 2'b00;
        else        wake_sync <= {wake_sync[0], 1'b1};

    // qualify with en so that reset holds from power-up, before any edge
    always_comb rst_n = en & wake_sync[1];
    assign pd = ~rst_n;

    // Count p0 rises on the tap itself. The counter is read only after the
    // window has closed and the ring has stopped, so it needs no synchronizer.
    period_counter period_counter (
        .p0      (phase[0]),
        .clear   (ring_rst),
        .periods (periods)
    );

    // decode the taps and the period count
    count_decode count_decode (
        .period (periods),
        .phase  (phase),
        .count  (decoded_count),
        .valid  (decoded_valid)
    );

    sequencer sequencer (
        .clk           (gated_clk),
        .rst_n         (rst_n),
        .start         (start),
        .read_request  (read_request),
        .tinp          (tinp),
        .tinn          (tinn),
        .sign          (sign),
        .decoded_count (decoded_count),
        .decoded_valid (decoded_valid),
        .track         (track),
        .ramp_rst      (ramp_rst),
        .zero          (zero),
        .mode_x        (mode_x),
        .mode_s        (mode_s),
        .ring_rst      (ring_rst),
        .x             (x),
        .s             (s),
        .z             (z),
        .done          (done),
        .timed_out     (timed_out),
        .idle          (idle)
    );

    // The searched code holds, with cal_done high, until en falls or the
    // next search starts. Without a search the host code is used.
    trim_search trim_search (
        .clk          (gated_clk),
        .rst_n        (rst_n),
        .cal          (cal),
        .expected     (expected),
        .trim_in      (trim_in),
        .idle         (idle),
        .done         (done),
        .x            (x),
        .s            (s),
        .read_request (read_request),
        .trim         (trim),
        .cal_done     (cal_done)
    );

endmodule
