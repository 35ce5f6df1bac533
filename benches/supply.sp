begonia-therm reading shift from 1.62 to 1.98 V

.param t_enable=2u
.include $ROOT/benches/options.inc
.include $ROOT/benches/macro_rtl.inc
.include $ROOT/benches/code64.inc
.include $ROOT/benches/clk.inc

* supply at 1.62 V for the first reading, 1.98 V for the second
vsup vsrc 0 pwl(0 0 0.5u 1.62 45u 1.62 46u 1.98)
rsup vsrc vdd 1
csup vdd 0 100p

* host pins on their own supply; start pulse after the step has settled
vhost host 0 pwl(0 0 0.5u 1.8)
ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} 1.8)
vstart start_src 0 pwl(0 0 60u 0 60.001u 1.8 61u 1.8 61.001u 0)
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
+ v(z11) v(z10) v(z9) v(z8) v(z7) v(z6) v(z5) v(z4) v(z3) v(z2) v(z1) v(z0)
echo "supply: reading at 1.62 V, then at 1.98 V"

* reading at 1.62 V, decoded one clk cycle after done
stop when v(done) > 0.7
tran 50n 100u
let n = length(time) - 1
let t_hold = time[n] + 250n
delete all
stop when time > $&t_hold
resume
let n = length(time) - 1
let z_low = 0
let s_low = 0
let x_low = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let z_low = z_low + 2 ^ $k * (v(z$k)[n] gt 0.7)
  let s_low = s_low + 2 ^ $k * (v(s$k)[n] gt 0.7)
  let x_low = x_low + 2 ^ $k * (v(x$k)[n] gt 0.7)
end
let x_low = x_low - 4096 * (v(x12)[n] gt 0.7)
let timeout_low = v(timed_out)[n] gt 0.7

* reading at 1.98 V after the start pulse at 60 us
delete all
stop when time > 62u
resume
delete all
stop when v(done) > 0.7
resume
let n = length(time) - 1
let t_high = time[n]
let t_hold = t_high + 250n
delete all
stop when time > $&t_hold
resume
let n = length(time) - 1
let z_high = 0
let s_high = 0
let x_high = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let z_high = z_high + 2 ^ $k * (v(z$k)[n] gt 0.7)
  let s_high = s_high + 2 ^ $k * (v(s$k)[n] gt 0.7)
  let x_high = x_high + 2 ^ $k * (v(x$k)[n] gt 0.7)
end
let x_high = x_high - 4096 * (v(x12)[n] gt 0.7)
let done_high = (t_high gt 62u) * (t_high lt 99u)
let timeout_seen = (v(timed_out)[n] gt 0.7) + timeout_low

echo "done_high = $&done_high"
echo "timeout_seen = $&timeout_seen"
echo "z_low = $&z_low"
echo "x_low = $&x_low"
echo "s_low = $&s_low"
echo "z_high = $&z_high"
echo "x_high = $&x_high"
echo "s_high = $&s_high"
rusage all
.endc
.end
