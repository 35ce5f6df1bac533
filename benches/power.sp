begonia-therm standby current and energy a reading

.param t_enable=10u
.include $ROOT/benches/options.inc
.include $ROOT/spice/control_buffers.sp
.include $ROOT/spice/time_path.sp
.include $ROOT/spice/sensor_analog.sp
.include $ROOT/spice/begonia_macro.sp
.include $ROOT/build/logic/begonia_logic.spice
.include $ROOT/benches/host.inc

* clk through a kit buffer, because the mapped logic's clk gate draws crowbar
* current on a slow edge and that current is part of the standby figure
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 124n 250n)
xbclk clk_src 0 0 host host clk sky130_fd_sc_hd__buf_2
.include $ROOT/benches/code64.inc

xmacro clk en lo trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 lo
+ x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0
+ s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0
+ z11 z10 z9 z8 z7 z6 z5 z4 z3 z2 z1 z0
+ done tr6 tr5 tr4 tr3 tr2 tr1 tr0 cal_done timed_out vdd 0 begonia_macro

.control
save v(vdd) i(vsup) v(done) v(timed_out)
echo "power: standby with clk running, then one reading"
stop when v(done) > 1.5
tran 50n 80u
let n = length(time) - 1
let half = v(vdd)[n] / 2
meas tran t_done find time when v(done)=half rise=1
let done_seen = t_done gt 0
let timeout_seen = v(timed_out)[n] gt half

* standby after the supply has settled, clk toggling
meas tran standby_a avg i(vsup) from=5u to=9.5u
let standby_na = -standby_a * 1e9

* energy from the enable edge to done
let power_w = -v(vdd) * i(vsup)
meas tran energy_j integ power_w from=10u
let energy_nj = energy_j * 1e9
let reading_us = time[n] * 1e6 - 10

echo "done_seen = $&done_seen"
echo "timeout_seen = $&timeout_seen"
echo "reading_us = $&reading_us"
* figures only from a reading that completed
if done_seen > 0.5
  echo "standby_na = $&standby_na"
  echo "energy_nj = $&energy_nj"
else
  echo "power: the reading did not complete"
end
.endc
.end
