begonia-therm first reading against a reading 200 us later

.param t_enable=2u
.include $ROOT/benches/options.inc
.include $ROOT/benches/macro_rtl.inc
.include $ROOT/benches/code64.inc

vsup vsrc 0 pwl(0 0 0.5u {vdd})
rsup vsrc vdd 1
csup vdd 0 100p

* the host stops clk while it waits, then pulses start 200 us after the first reading
vhost host 0 pwl(0 0 0.5u {vdd})
vclk clk_run 0 pulse(0 {vdd} 0.5u 5n 5n 120n 250n)
vclkon clk_on 0 pwl(0 0 60u 0 60.001u 1 225u 1 225.001u 0)
bclk clk_src 0 v = v(clk_run) * (1 - v(clk_on))
rclk clk_src clk 1k
cclk clk 0 20f
ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {vdd})
vstart start_src 0 pwl(0 0 230u 0 230.001u {vdd} 231u {vdd} 231.001u 0)
xben en_src 0 0 host host en sky130_fd_sc_hd__buf_2
xbst start_src 0 0 host host start sky130_fd_sc_hd__buf_2
xblo 0 0 0 host host lo sky130_fd_sc_hd__buf_1

* cal low, and the host holds expected[15:0] low
xmacro clk en start trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0
+ s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0
+ z11 z10 z9 z8 z7 z6 z5 z4 z3 z2 z1 z0
+ done tr6 tr5 tr4 tr3 tr2 tr1 tr0 cal_done timed_out vdd 0 begonia_macro

.control
save v(vdd) v(done) v(timed_out)
+ v(x12) v(x11) v(x10) v(x9) v(x8) v(x7) v(x6) v(x5) v(x4) v(x3) v(x2) v(x1) v(x0)
+ v(s11) v(s10) v(s9) v(s8) v(s7) v(s6) v(s5) v(s4) v(s3) v(s2) v(s1) v(s0)
echo "first: first reading, wait 200 us, second reading"

* first reading, read one clk cycle after done
stop when v(done) > 0.8
tran 50n 300u
let n = length(time) - 1
let t_first = time[n]
let t_hold = t_first + 250n
delete all
stop when time > $&t_hold
resume
let n = length(time) - 1
let half = v(vdd)[n] / 2
let time_us = (t_first - 2u) * 1e6
let x_first = 0
let s_first = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let x_first = x_first + 2 ^ $k * (v(x$k)[n] gt half)
  let s_first = s_first + 2 ^ $k * (v(s$k)[n] gt half)
end
let x_first = x_first - 4096 * (v(x12)[n] gt half)
let timeout_first = v(timed_out)[n] gt half

* settled reading after the start pulse at 230 us
delete all
stop when time > 232u
resume
delete all
stop when v(done) > 0.8
resume
let n = length(time) - 1
let t_late = time[n]
let t_hold = t_late + 250n
delete all
stop when time > $&t_hold
resume
let n = length(time) - 1
let x_late = 0
let s_late = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let x_late = x_late + 2 ^ $k * (v(x$k)[n] gt half)
  let s_late = s_late + 2 ^ $k * (v(s$k)[n] gt half)
end
let x_late = x_late - 4096 * (v(x12)[n] gt half)
let done_late = (t_late gt 232u) * (t_late lt 299u)
let timeout_seen = (v(timed_out)[n] gt half) + timeout_first

echo "done_late = $&done_late"
echo "timeout_seen = $&timeout_seen"
echo "x_first = $&x_first"
echo "s_first = $&s_first"
echo "x_late = $&x_late"
echo "s_late = $&s_late"
echo "time_us = $&time_us"
rusage all
.endc
.end
