// Ring counter with ripple prescaler
`timescale 1ns/1ps

module counter (
    input  logic        ring_clk,
    input  logic        window,      // ctoi enable, asynchronous to ring_clk
    input  logic        clear,       // asynchronous, from the clk domain
    output logic        count_en,    // also keeps the ring running
    output logic [11:0] count
);

    logic prescale0, prescale1;
    logic [9:0] upper;

    // register the window on the ring clock
    always_ff @(posedge ring_clk or posedge clear)
        if (clear) count_en <= 1'b0;
        else       count_en <= window;

    // toggle the first prescaler bit on counted edges
    always_ff @(posedge ring_clk or posedge clear)
        if (clear)         prescale0 <= 1'b0;
        else if (count_en) prescale0 <= ~prescale0;

    // ripple the second bit off the first
    always_ff @(negedge prescale0 or posedge clear)
        if (clear) prescale1 <= 1'b0;
        else       prescale1 <= ~prescale1;

    // count the upper bits at a quarter of the ring rate
    always_ff @(negedge prescale1 or posedge clear)
        if (clear) upper <= '0;
        else       upper <= upper + 10'd1;

    assign count = {upper, prescale1, prescale0};

endmodule
