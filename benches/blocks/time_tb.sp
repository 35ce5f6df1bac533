Time path block testbench

* Use gear and a charge tolerance of 1e-15 C. At the default 1e-14 C the period
* counter's flops flip state between clock edges and counts come out whole periods off.
.option method=gear chgtol=1e-15
.include $ROOT/spice/ring_readout.sp

* split block and bench supplies
Vring vring 0 {vdd}
Vdut vdut 0 {vdd}
Vread vread 0 {vdd}
Vbench vbench 0 {vdd}
Iib ib 0 0.25u

* LSB, Tcom and start delay, measured by the first pass
.param lsb=3.6n tcom=15n start=2n
.param hold=2.5u

* conversion schedule: reset release, tinp edge, tinn edge, read
* The conversions are +20, zero, +1, -1, -20 and +300 LSB, one window that closes on
* the second p0 edge, and +20 LSB with the ring held 2.5 us before and after the window.
.param rel1=50n          inp1={rel1+20n}   inn1={inp1+20*lsb}  rd1={inn1+250n}
.param rel2={rd1+110n}   inp2={rel2+20n}   inn2={inp2}         rd2={inn2+250n}
.param rel3={rd2+110n}   inp3={rel3+20n}   inn3={inp3+lsb}     rd3={inn3+250n}
.param rel4={rd3+110n}   inn4={rel4+20n}   inp4={inn4+lsb}     rd4={inp4+250n}
.param rel5={rd4+110n}   inn5={rel5+20n}   inp5={inn5+20*lsb}  rd5={inp5+250n}
.param rel6={rd5+110n}   inp6={rel6+20n}   inn6={inp6+300*lsb} rd6={inn6+250n}
.param rel7={rd6+110n}   inp7={rel7+20n}   inn7={inp7+start+10*lsb-tcom} rd7={inn7+250n}
.param rel8={rd7+110n}   inp8={rel8+hold}  inn8={inp8+20*lsb}  rd8={inn8+hold}
.param finish={rd8+200n}

* drive one conversion per line
* Reset falls 20 ns before the first input edge and rises with the end of read, 20 ns
* before the inputs fall, so it masks the window that ctoi opens on falling inputs.
Vrst rst_s 0 pwl(0 {vdd}
+ {rel1} {vdd} {rel1+0.1n} 0 {rd1+50n} 0 {rd1+50.1n} {vdd}
+ {rel2} {vdd} {rel2+0.1n} 0 {rd2+50n} 0 {rd2+50.1n} {vdd}
+ {rel3} {vdd} {rel3+0.1n} 0 {rd3+50n} 0 {rd3+50.1n} {vdd}
+ {rel4} {vdd} {rel4+0.1n} 0 {rd4+50n} 0 {rd4+50.1n} {vdd}
+ {rel5} {vdd} {rel5+0.1n} 0 {rd5+50n} 0 {rd5+50.1n} {vdd}
+ {rel6} {vdd} {rel6+0.1n} 0 {rd6+50n} 0 {rd6+50.1n} {vdd}
+ {rel7} {vdd} {rel7+0.1n} 0 {rd7+50n} 0 {rd7+50.1n} {vdd}
+ {rel8} {vdd} {rel8+0.1n} 0 {rd8+50n} 0 {rd8+50.1n} {vdd})
Vtinp tinp_s 0 pwl(0 0
+ {inp1} 0 {inp1+0.1n} {vdd} {rd1+70n} {vdd} {rd1+70.1n} 0
+ {inp2} 0 {inp2+0.1n} {vdd} {rd2+70n} {vdd} {rd2+70.1n} 0
+ {inp3} 0 {inp3+0.1n} {vdd} {rd3+70n} {vdd} {rd3+70.1n} 0
+ {inp4} 0 {inp4+0.1n} {vdd} {rd4+70n} {vdd} {rd4+70.1n} 0
+ {inp5} 0 {inp5+0.1n} {vdd} {rd5+70n} {vdd} {rd5+70.1n} 0
+ {inp6} 0 {inp6+0.1n} {vdd} {rd6+70n} {vdd} {rd6+70.1n} 0
+ {inp7} 0 {inp7+0.1n} {vdd} {rd7+70n} {vdd} {rd7+70.1n} 0
+ {inp8} 0 {inp8+0.1n} {vdd} {rd8+70n} {vdd} {rd8+70.1n} 0)
Vtinn tinn_s 0 pwl(0 0
+ {inn1} 0 {inn1+0.1n} {vdd} {rd1+70n} {vdd} {rd1+70.1n} 0
+ {inn2} 0 {inn2+0.1n} {vdd} {rd2+70n} {vdd} {rd2+70.1n} 0
+ {inn3} 0 {inn3+0.1n} {vdd} {rd3+70n} {vdd} {rd3+70.1n} 0
+ {inn4} 0 {inn4+0.1n} {vdd} {rd4+70n} {vdd} {rd4+70.1n} 0
+ {inn5} 0 {inn5+0.1n} {vdd} {rd5+70n} {vdd} {rd5+70.1n} 0
+ {inn6} 0 {inn6+0.1n} {vdd} {rd6+70n} {vdd} {rd6+70.1n} 0
+ {inn7} 0 {inn7+0.1n} {vdd} {rd7+70n} {vdd} {rd7+70.1n} 0
+ {inn8} 0 {inn8+0.1n} {vdd} {rd8+70n} {vdd} {rd8+70.1n} 0)
Vreadout read_s 0 pwl(0 0
+ {rd1} 0 {rd1+0.1n} {vdd} {rd1+50n} {vdd} {rd1+50.1n} 0
+ {rd2} 0 {rd2+0.1n} {vdd} {rd2+50n} {vdd} {rd2+50.1n} 0
+ {rd3} 0 {rd3+0.1n} {vdd} {rd3+50n} {vdd} {rd3+50.1n} 0
+ {rd4} 0 {rd4+0.1n} {vdd} {rd4+50n} {vdd} {rd4+50.1n} 0
+ {rd5} 0 {rd5+0.1n} {vdd} {rd5+50n} {vdd} {rd5+50.1n} 0
+ {rd6} 0 {rd6+0.1n} {vdd} {rd6+50n} {vdd} {rd6+50.1n} 0
+ {rd7} 0 {rd7+0.1n} {vdd} {rd7+50n} {vdd} {rd7+50.1n} 0
+ {rd8} 0 {rd8+0.1n} {vdd} {rd8+50n} {vdd} {rd8+50.1n} 0)
Vzero zero_s 0 pwl(0 0 {rd1+80n} 0 {rd1+80.1n} {vdd} {rd2+90n} {vdd} {rd2+90.1n} 0)
Vfinish finished 0 pwl(0 0 {finish} 0 {finish+1n} 1)

* buffer the logic inputs
xbtinp tinp_s 0 0 vbench vbench tinp sky130_fd_sc_hd__buf_2
xbtinn tinn_s 0 0 vbench vbench tinn sky130_fd_sc_hd__buf_2
xbrst rst_s 0 0 vbench vbench rst sky130_fd_sc_hd__buf_2
xbread read_s 0 0 vbench vbench read sky130_fd_sc_hd__buf_2
xbzero zero_s 0 0 vbench vbench zero sky130_fd_sc_hd__buf_2

* place the blocks
xctoi tinp tinn zero vbn vbp window vdut 0 ctoi
xgro window rst ib vbn vbp p4 p3 p2 p1 p0 vring 0 gro
xread p4 p3 p2 p1 p0 window rst read r7 r6 r5 r4 r3 r2 r1 r0 t4 t3 t2 t1 t0 vread 0 ring_readout

.control
save v(vring) v(window) v(rst) v(read) v(p0) v(t4) v(t3) v(t2) v(t1) v(t0)
+ v(r7) v(r6) v(r5) v(r4) v(r3) v(r2) v(r1) v(r0) i(vring) i(vread)

* calibrate on the first two conversions
* The first pass measures the LSB, Tcom and the start delay, so that the second
* pass sets every time difference in LSB and closes one window on a p0 edge.
tran 0.5n 700n 0 2n
let half = v(vring)[0] / 2
let failures = 0
let cal_rise = -1
let cal_late = -1
let z_rel = -1
let z_open = -1
let z_close = -1
let z_first = -1
meas tran cal_rise when v(p0)=$&half rise=2
meas tran cal_late when v(p0)=$&half rise=3
meas tran z_rel when v(rst)=$&half fall=2
meas tran z_open when v(window)=$&half rise=1 td=$&z_rel
meas tran z_close when v(window)=$&half fall=1 td=$&z_rel
meas tran z_first when v(p0)=$&half rise=1 td=$&z_rel
if cal_rise < 0 or cal_late < cal_rise or z_open < z_rel or z_close < z_open or z_first < z_open
  echo "time_tb: calibration failed"
  let failures = failures + 1
end
let cal_lsb = (cal_late - cal_rise) / 10
let cal_tcom = z_close - z_open
let cal_start = z_first - z_open
alterparam lsb = $&cal_lsb
alterparam tcom = $&cal_tcom
alterparam start = $&cal_start
set calibration_failures = $&failures
reset
echo "time_tb: calibration done, second pass"

* run the eight conversions
stop when v(finished) > 0.5
tran 0.5n 20u 0 2n
let half = v(vring)[0] / 2
let failures = $calibration_failures

* take the LSB from running edges of the long window
let run_rel = -1
let run_open = -1
let run_a = -1
let run_b = -1
meas tran run_rel when v(rst)=$&half fall=6
meas tran run_open when v(window)=$&half rise=1 td=$&run_rel
meas tran run_a when v(p0)=$&half rise=2 td=$&run_open
meas tran run_b when v(p0)=$&half rise=22 td=$&run_open
if run_rel < 0 or run_open < run_rel or run_a < run_open or run_b < run_a
  echo "time_tb: ring edges of the long window not found"
  let failures = failures + 1
end
let tau = (run_b - run_a) / 200
let tau_ns = tau * 1e9
echo "tau_ns = $&tau_ns"

* decode every conversion
let worst = 0
let k = 0
foreach conv p20 z p1 m1 m20 long edge hold
  let k = k + 1
  let w_rel = -1
  let w_open = -1
  let w_close = -1
  let w_first = -1
  let w_read = -1
  meas tran w_rel when v(rst)=$&half fall=$&k
  meas tran w_open when v(window)=$&half rise=1 td=$&w_rel
  meas tran w_close when v(window)=$&half fall=1 td=$&w_rel
  meas tran w_first when v(p0)=$&half rise=1 td=$&w_rel
  meas tran w_read when v(read)=$&half rise=1 td=$&w_rel
  if w_rel < 0 or w_open < w_rel or w_close < w_open or w_first < w_open or w_read < w_close
    echo "time_tb: edges of conversion $conv not found"
    let failures = failures + 1
  end
  let sample = w_read + 30n

  * read the taps and the period count
  let tap_code = 0
  foreach bit 4 3 2 1 0
    let level = -1
    meas tran level find v(t$bit) at=$&sample
    let failures = failures + (level lt 0)
    let tap_code = tap_code * 2 + (level gt half)
  end
  let periods = 0
  foreach bit 7 6 5 4 3 2 1 0
    let level = -1
    meas tran level find v(r$bit) at=$&sample
    let failures = failures + (level lt 0)
    let periods = periods * 2 + (level gt half)
  end

  * decode the ring state, numbered from reset
  * The patterns are p[4:0] of states d0 to d9 as the ring steps through them:
  * 01010 01011 01001 01101 00101 10101 10100 10110 10010 11010.
  let ring_state = -1
  let slot = 0
  foreach pattern 10 11 9 13 5 21 20 22 18 26
    if tap_code = $pattern
      let ring_state = slot
    end
    let slot = slot + 1
  end
  if ring_state < 0
    echo "time_tb: conversion $conv shows no valid ring state, taps $&tap_code"
    let failures = failures + 1
  end
  let conv_count = 10 * periods + ring_state - 10 * (ring_state gt 0)

  * compare with the window in LSB
  let conv_error = conv_count - (w_close - w_open) / tau
  if abs(conv_error) > worst
    let worst = abs(conv_error)
  end
  echo "count_$conv = $&conv_count"
  echo "error_$conv = $&conv_error"
  if k = 2
    let n_offset = 1 + (w_close - w_first) / tau
    let start_ns = (w_first - w_open) * 1e9
    let tcom_ns = (w_close - w_open) * 1e9
  end
  if k = 7
    let edge_gap = (w_close - w_first - 10 * tau) / tau
  end
end
echo "time_tb: Tcom $&tcom_ns ns, first p0 edge $&start_ns ns after the window opens"
echo "n_offset = $&n_offset"
echo "edge_gap_lsb = $&edge_gap"
echo "max_error_lsb = $&worst"

* measure supply currents while the ring runs and while it holds
let ring_run = 0
let read_run = 0
let hold_rel = -1
let ring_idle = 0
meas tran ring_run avg i(vring) from=$&run_a to=$&run_b
meas tran read_run avg i(vread) from=$&run_a to=$&run_b
meas tran hold_rel when v(rst)=$&half fall=8
let idle_from = hold_rel + 0.5u
let idle_to = hold_rel + 2u
meas tran ring_idle avg i(vring) from=$&idle_from to=$&idle_to
let failures = failures + (hold_rel lt 0) + (ring_run eq 0) + (ring_idle eq 0)
let ring_run_ua = -ring_run * 1e6
let ring_idle_ua = -ring_idle * 1e6
let readout_run_ua = -read_run * 1e6
echo "ring_run_ua = $&ring_run_ua"
echo "ring_idle_ua = $&ring_idle_ua"
echo "readout_run_ua = $&readout_run_ua"
echo "measure_failures = $&failures"
rusage all
.endc
.end
