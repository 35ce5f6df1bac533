* Host clock for the benches with the logic in d_cosim

* clk 4 MHz from 0.5 us, 5 ns edges through 1 kohm into the pin and its wire
* The logic takes clk through one bridge, so a kit buffer here would only add
* its own internal edges to every cycle.
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 120n 250n)
rclk clk_src clk 1k
cclk clk 0 20f
