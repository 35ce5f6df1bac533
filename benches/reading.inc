* One reading from enable

* cal low, and the host holds expected[15:0] low
xmacro clk en lo trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0
+ s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0
+ z11 z10 z9 z8 z7 z6 z5 z4 z3 z2 z1 z0
+ done tr6 tr5 tr4 tr3 tr2 tr1 tr0 cal_done timed_out vdd 0 begonia_macro

.control
save v(vdd) v(done) v(timed_out) v(xmacro.xana.xtime.tinp) v(xmacro.xana.xtime.tinn) v(xmacro.xana.ramp_rst_b)
+ v(xmacro.xana.xtime.window) v(xmacro.p0)
+ v(x12) v(x11) v(x10) v(x9) v(x8) v(x7) v(x6) v(x5) v(x4) v(x3) v(x2) v(x1) v(x0)
+ v(s11) v(s10) v(s9) v(s8) v(s7) v(s6) v(s5) v(s4) v(s3) v(s2) v(s1) v(s0)
+ v(z11) v(z10) v(z9) v(z8) v(z7) v(z6) v(z5) v(z4) v(z3) v(z2) v(z1) v(z0)
echo "reading: one reading from enable"

* run to done, then one clk cycle more so that the result pins have settled
* Start from rest (uic), because every source is at 0 V at t = 0.
stop when v(done) > 0.8
tran 50n 60u uic
let n = length(time) - 1
let t_stop = time[n] + 250n
delete all
stop when time > $&t_stop
resume
let n = length(time) - 1
let half = v(vdd)[n] / 2

* done is a one-cycle pulse; the result pins hold until en falls
meas tran t_done find time when v(done)=half rise=1
let done_seen = t_done gt 0
let done_us = t_done * 1e6
let z_count = 0
let s_count = 0
let x_raw = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let z_count = z_count + 2 ^ $k * (v(z$k)[n] gt half)
  let s_count = s_count + 2 ^ $k * (v(s$k)[n] gt half)
  let x_raw = x_raw + 2 ^ $k * (v(x$k)[n] gt half)
end
let x_count = x_raw - 4096 * (v(x12)[n] gt half)
let timeout_seen = v(timed_out)[n] gt half

* S crossing: third ramp release to third tinp rise
meas tran t_release find time when v(xmacro.xana.ramp_rst_b)=half fall=3
meas tran t_cross find time when v(xmacro.xana.xtime.tinp)=half rise=3
let s_cross_us = (t_cross - t_release) * 1e6

* mean stage delay from 50 periods of p0 in the S window
let s_open = -1
let s_p0_a = -1
let s_p0_b = -1
meas tran s_open when v(xmacro.xana.xtime.window)=half rise=1 from=$&t_release
meas tran s_p0_a when v(xmacro.p0)=half rise=2 from=$&s_open
meas tran s_p0_b when v(xmacro.p0)=half rise=52 from=$&s_open
let tau = (s_p0_b - s_p0_a) / 500
let tau_ns = tau * 1e9

* window of each conversion in stage delays
* Falling comparator outputs pulse the window at every track, so each search
* starts at that conversion's ramp release.
let failures = (s_open lt t_release) + (s_p0_b le s_p0_a)
foreach conv 1 2 3
  let w_release = -1
  let w_open = -1
  let w_close = -1
  let w_first = -1
  let w_tinp = -1
  let w_tinn = -1
  meas tran w_release when v(xmacro.xana.ramp_rst_b)=half fall=$conv
  meas tran w_open when v(xmacro.xana.xtime.window)=half rise=1 from=$&w_release
  meas tran w_close when v(xmacro.xana.xtime.window)=half fall=1 from=$&w_open
  meas tran w_first when v(xmacro.p0)=half rise=1 from=$&w_open
  meas tran w_tinp when v(xmacro.xana.xtime.tinp)=half rise=1 from=$&w_release
  meas tran w_tinn when v(xmacro.xana.xtime.tinn)=half rise=1 from=$&w_release
  let failures = failures + (w_release lt 0) + (w_open lt w_release) + (w_close lt w_open)
  let failures = failures + (w_first lt w_open) + (w_tinp lt w_release) + (w_tinn lt w_release)
  let width_$conv = (w_close - w_open) / tau
  let first_$conv = (w_first - w_open) / tau
  let late_p_$conv = w_tinp gt w_tinn
end

* offset injection N and the unrounded counts of X and S
* X is positive when vp lies above vn, so its comparator fires last.
let n_offset = 1 + width_1 - first_1
let x_sign = 2 * late_p_2 - 1
echo "window_z_lsb = $&width_1"
echo "window_x_lsb = $&width_2"
echo "window_s_lsb = $&width_3"
echo "first_edge_z_lsb = $&first_1"
let x_unrounded = x_sign * (width_2 - width_1)
let s_unrounded = width_3 - width_1

echo "done_seen = $&done_seen"
echo "timeout_seen = $&timeout_seen"
echo "done_us = $&done_us"
echo "z_count = $&z_count"
echo "x_count = $&x_count"
echo "s_count = $&s_count"
echo "s_cross_us = $&s_cross_us"
echo "tau_ns = $&tau_ns"
echo "n_offset = $&n_offset"
echo "x_unrounded = $&x_unrounded"
echo "s_unrounded = $&s_unrounded"
echo "window_failures = $&failures"
rusage all
.endc
.end
