begonia-therm power: the kit-cell logic on the chain's recorded inputs

* No XSPICE device here, so ngspice would take trtol 7. Keep the chain's trtol
* 1 and chgtol 1e-16, because at chgtol 1e-15 and trtol 7 the kit flops
* changed state between clock edges.
.option method=gear chgtol=1e-16 trtol=1 klu
.param r_source=1k
.include $ROOT/spice/control_buffers.sp
.include $ROOT/build/logic/begonia_logic.spice

* recorded supply and inputs, and the times of the chain run
.include power_sources.inc

* the logic on its own supply branch
vlogic vdd logic_vdd 0
xlogic clk en lo trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ p4 p3 p2 p1 p0 tinp tinn sign
+ x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0
+ s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0
+ z11 z10 z9 z8 z7 z6 z5 z4 z3 z2 z1 z0
+ done trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal_done timed_out
+ pd track ramp_rst zero mode_x mode_s ring_rst logic_vdd 0 begonia_logic

* the analog buffers as the logic's load; their own current is the chain's
xload pd track ramp_rst zero mode_x mode_s ring_rst trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ pd_b track_b ramp_rst_b zero_b mode_x_b mode_s_b ring_rst_b
+ trim6_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b vdd 0 control_buffers

* inputs through the source impedance
rclk clk_src clk {r_source}
ren en_src en {r_source}
rlo lo_src lo {r_source}
rti6 trim_in6_src trim_in6 {r_source}
rti5 trim_in5_src trim_in5 {r_source}
rti4 trim_in4_src trim_in4 {r_source}
rti3 trim_in3_src trim_in3 {r_source}
rti2 trim_in2_src trim_in2 {r_source}
rti1 trim_in1_src trim_in1 {r_source}
rti0 trim_in0_src trim_in0 {r_source}
rp4 p4_src p4 {r_source}
rp3 p3_src p3 {r_source}
rp2 p2_src p2 {r_source}
rp1 p1_src p1 {r_source}
rp0 p0_src p0 {r_source}
rtinp tinp_src tinp {r_source}
rtinn tinn_src tinn {r_source}
rsign sign_src sign {r_source}

.control
save v(vdd) i(vsup) i(vlogic) i(vp4) i(vp3) i(vp2) i(vp1) i(vp0) i(vtinp) i(vtinn) i(vsign)
+ v(pd) v(track) v(ramp_rst) v(zero) v(mode_x) v(mode_s) v(ring_rst) v(done) v(timed_out)
+ v(x12) v(x11) v(x10) v(x9) v(x8) v(x7) v(x6) v(x5) v(x4) v(x3) v(x2) v(x1) v(x0)
+ v(s11) v(s10) v(s9) v(s8) v(s7) v(s6) v(s5) v(s4) v(s3) v(s2) v(s1) v(s0)
+ v(z11) v(z10) v(z9) v(z8) v(z7) v(z6) v(z5) v(z4) v(z3) v(z2) v(z1) v(z0)
echo "power_logic: kit-cell logic over the chain run"
tran 50n $&t_end uic
let n = length(time) - 1
let half = v(vdd)[n] / 2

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

* Supply current of the logic, and the charge that the taps and comparator
* outputs deliver into its inputs. A driver only draws from vdd while it
* pulls up, so only the current out of each source counts.
let drawn_a = i(vlogic)
foreach pin vp4 vp3 vp2 vp1 vp0 vtinp vtinn vsign
  let drawn_a = drawn_a + (abs(i($pin)) - i($pin)) / 2
end

* standby before en rises
let t_quiet = t_enable - 0.5u
meas tran standby_a avg drawn_a from=$&t_standby to=$&t_quiet
let standby_na = standby_a * 1e9

* energy from the enable edge to done
let power_w = v(vdd) * drawn_a
meas tran energy_j integ power_w from=$&t_enable to=$&t_done
let energy_nj = energy_j * 1e9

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
wrdata logic_waves.txt v(pd) v(track) v(ramp_rst) v(zero) v(mode_x) v(mode_s) v(ring_rst) v(done)
rusage all
.endc
.end
