// Ring period counter
`timescale 1ns/1ps

module period_counter (
    input  logic       p0,
    input  logic       clear,
    output logic [7:0] periods
);

    // count rises of p0, held at zero while clear is high
    always_ff @(posedge p0 or posedge clear)
        if (clear) periods <= '0;
        else       periods <= periods + 8'd1;

endmodule
