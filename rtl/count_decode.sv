// Ring phase decoder
`timescale 1ns/1ps

module count_decode (
    input  logic [7:0]  period,
    input  logic [4:0]  phase,
    output logic [11:0] count,
    output logic        valid
);

    logic [3:0] ring_state;
    logic [7:0] whole_periods;
    logic       known;

    // number the ten ring states from the reset state
    always_comb begin
        known = 1'b1;
        case (phase)
            5'b01010: ring_state = 4'd0;
            5'b01011: ring_state = 4'd1;
            5'b01001: ring_state = 4'd2;
            5'b01101: ring_state = 4'd3;
            5'b00101: ring_state = 4'd4;
            5'b10101: ring_state = 4'd5;
            5'b10100: ring_state = 4'd6;
            5'b10110: ring_state = 4'd7;
            5'b10010: ring_state = 4'd8;
            5'b11010: ring_state = 4'd9;
            default: begin
                ring_state = 4'd0;
                known      = 1'b0;
            end
        endcase
    end

    // p0 rises on entering state 1, so from there on the current period is
    // already in the period count and must be taken off once
    assign whole_periods = (ring_state == 4'd0) ? period : period - 8'd1;

    // a rise seen by the taps but missed by the counter is a failed count
    assign valid = known && !(ring_state != 4'd0 && period == 8'd0);

    assign count = {1'b0, whole_periods, 3'b000} + {3'b000, whole_periods, 1'b0} + {8'd0, ring_state};

endmodule
