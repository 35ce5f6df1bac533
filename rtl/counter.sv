// Upper ring counter
`timescale 1ns/1ps

// The count enable and the two-bit ripple prescaler sit beside the ring in
// kit cells (ring_prescaler), so that only a quarter of the ring rate
// reaches this block.
module counter (
    input  logic        prescale1,
    input  logic        prescale0,   // held low by the prescaler until the read
    input  logic        clear,       // asynchronous, from the clk domain
    output logic [11:0] count
);

    logic [9:0] upper;

    // count at a quarter of the ring rate
    always_ff @(negedge prescale1 or posedge clear)
        if (clear) upper <= '0;
        else       upper <= upper + 10'd1;

    assign count = {upper, prescale1, prescale0};

endmodule
