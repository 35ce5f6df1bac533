begonia-therm power: the chain with the logic in d_cosim

.param t_clear=0.3u
.param t_standby=5u
.param t_enable=10.2u
.csparam t_enable={t_enable}
.csparam t_standby={t_standby}
.include $ROOT/benches/options.inc
.include $ROOT/benches/macro_rtl.inc
.include $ROOT/benches/clk.inc
.include $ROOT/benches/code64.inc

* supply with its source resistance
vsup vsrc 0 pwl(0 0 0.5u {vdd})
rsup vsrc vdd 1
csup vdd 0 100p

* Pulse en once during the supply ramp, before clk starts, because Icarus
* sees no falling edge of an en that starts low and would leave the wake
* synchronizer unknown, two clk cycles ahead of the kit cells. en then rises
* while clk is low, so that the first gated clk edge is a whole one.
vhost host 0 pwl(0 0 0.5u {vdd})
ven en_src 0 pwl(0 0 {t_clear} 0 {t_clear + 1n} {vdd} {t_clear + 100n} {vdd} {t_clear + 101n} 0
+ {t_enable} 0 {t_enable + 1n} {vdd})
xben en_src 0 0 host host en sky130_fd_sc_hd__buf_2
xblo 0 0 0 host host lo sky130_fd_sc_hd__buf_1

* cal low, and the host holds expected[15:0] low
xmacro clk en lo trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0
+ s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0
+ z11 z10 z9 z8 z7 z6 z5 z4 z3 z2 z1 z0
+ done tr6 tr5 tr4 tr3 tr2 tr1 tr0 cal_done timed_out vdd 0 begonia_macro

.control
save v(vdd) i(vsup) v(clk) v(en) v(lo)
+ v(trim_in6) v(trim_in5) v(trim_in4) v(trim_in3) v(trim_in2) v(trim_in1) v(trim_in0)
+ v(xmacro.p4) v(xmacro.p3) v(xmacro.p2) v(xmacro.p1) v(xmacro.p0)
+ v(xmacro.tinp) v(xmacro.tinn) v(xmacro.sign)
+ v(xmacro.pd) v(xmacro.track) v(xmacro.ramp_rst) v(xmacro.zero) v(xmacro.mode_x) v(xmacro.mode_s)
+ v(xmacro.ring_rst) v(done) v(timed_out)
+ v(x12) v(x11) v(x10) v(x9) v(x8) v(x7) v(x6) v(x5) v(x4) v(x3) v(x2) v(x1) v(x0)
+ v(s11) v(s10) v(s9) v(s8) v(s7) v(s6) v(s5) v(s4) v(s3) v(s2) v(s1) v(s0)
+ v(z11) v(z10) v(z9) v(z8) v(z7) v(z6) v(z5) v(z4) v(z3) v(z2) v(z1) v(z0)
echo "power_chain: supply ramp, standby with clk running, then one reading"

* Run to done and 1 us more, so that the result pins have settled and the
* kit-cell logic, which can trail d_cosim by a few clk cycles, reaches done
* within the recorded inputs. Start from rest (uic) after a supply ramp,
* because an operating point can place floating nodes at the rails and hide
* their standby current.
let t_limit = t_enable + 60u
stop when v(done) > 0.8
tran 50n $&t_limit uic
let n = length(time) - 1
let t_stop = time[n] + 1u
delete all
stop when time > $&t_stop
resume
let n = length(time) - 1
let half = v(vdd)[n] / 2

* done is a one-cycle pulse; the result pins hold until en falls
meas tran t_done find time when v(done)=half rise=1
let done_seen = t_done gt 0
let done_us = t_done * 1e6
let timeout_seen = v(timed_out)[n] gt half
let z_count = 0
let s_count = 0
let x_raw = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let z_count = z_count + 2 ^ $k * (v(z$k)[n] gt half)
  let s_count = s_count + 2 ^ $k * (v(s$k)[n] gt half)
  let x_raw = x_raw + 2 ^ $k * (v(x$k)[n] gt half)
end
let x_count = x_raw - 4096 * (v(x12)[n] gt half)

* standby before en rises
let t_quiet = t_enable - 0.5u
meas tran standby_a avg i(vsup) from=$&t_standby to=$&t_quiet
let standby_na = -standby_a * 1e9

* energy from the enable edge to done
let power_w = -v(vdd) * i(vsup)
meas tran energy_j integ power_w from=$&t_enable to=$&t_done
let energy_nj = energy_j * 1e9

echo "t_enable = $&t_enable"
echo "t_standby = $&t_standby"
echo "done_seen = $&done_seen"
echo "timeout_seen = $&timeout_seen"
echo "done_us = $&done_us"
echo "z_count = $&z_count"
echo "x_count = $&x_count"
echo "s_count = $&s_count"
echo "standby_na = $&standby_na"
echo "energy_nj = $&energy_nj"

set wr_singlescale
set wr_vecnames
wrdata chain_waves.txt v(vdd) v(clk) v(en) v(lo)
+ v(trim_in6) v(trim_in5) v(trim_in4) v(trim_in3) v(trim_in2) v(trim_in1) v(trim_in0)
+ v(xmacro.p4) v(xmacro.p3) v(xmacro.p2) v(xmacro.p1) v(xmacro.p0)
+ v(xmacro.tinp) v(xmacro.tinn) v(xmacro.sign)
+ v(xmacro.pd) v(xmacro.track) v(xmacro.ramp_rst) v(xmacro.zero) v(xmacro.mode_x) v(xmacro.mode_s)
+ v(xmacro.ring_rst) v(done)
rusage all
.endc
.end
