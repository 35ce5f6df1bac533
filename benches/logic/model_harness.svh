// Logic and real-number model, with the host's pins and clk

logic        clk = 1'b0;
logic        en = 1'b0;
logic        start = 1'b0;
logic [6:0]  trim_in = 7'd64;
logic        cal = 1'b0;
logic [15:0] expected = 16'd0;
logic [4:0]  phase;
logic        tinp, tinn, sign;

logic signed [12:0] x;
logic [11:0] s, z;
logic [6:0]  trim;
logic done, cal_done, timed_out, pd, track, ramp_rst, zero, mode_x, mode_s, ring_rst;

begonia_logic dut (.*);

begonia_model model (
    .pd       (pd),
    .track    (track),
    .ramp_rst (ramp_rst),
    .zero     (zero),
    .mode_x   (mode_x),
    .mode_s   (mode_s),
    .ring_rst (ring_rst),
    .trim     (trim),
    .tinp     (tinp),
    .tinn     (tinn),
    .sign     (sign),
    .phase    (phase)
);

always #(CLK_PERIOD / 2) clk = ~clk;
