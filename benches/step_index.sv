// Steps bench: index of the input step
`timescale 1ns/1ps

module step_index (
    input  logic       done,
    output logic [5:0] index
);

    initial index = 6'd0;

    // advance one step at the end of every reading
    always @(posedge done)
        index <= index + 6'd1;

endmodule
