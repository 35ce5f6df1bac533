Time path block testbench

.option method=gear chgtol=1e-15

* split block and bench supplies
Vring vring 0 {vdd}
Vdut vdut 0 {vdd}
Vbench vbench 0 {vdd}
Iib ib 0 0.25u

* LSB, Tcom and start delay, measured by the first pass
.param lsb=5n tcom=15n start=4n fall_at=25n rise_at=50n
.param hold=2.5u

* fixed conversions: reset release, input edges, end of the read
* The conversions are +20, zero, +1, -1, -20 and +300 LSB, one window that closes on
* the second p0 edge, and +20 LSB with the ring held 2.5 us before and after the window.
* Each read comes at least 250 ns after its window has closed.
.param first_dt={20*lsb}
.param rel1=50n          inp1={rel1+20n}   inn1={inp1+first_dt} end1={inn1+320n}
.param rel2={end1+60n}   inp2={rel2+20n}   inn2={inp2}         end2={inn2+320n}
.param rel3={end2+60n}   inp3={rel3+20n}   inn3={inp3+lsb}     end3={inn3+320n}
.param rel4={end3+60n}   inn4={rel4+20n}   inp4={inn4+lsb}     end4={inp4+320n}
.param rel5={end4+60n}   inn5={rel5+20n}   inp5={inn5+20*lsb}  end5={inp5+320n}
.param rel6={end5+60n}   inp6={rel6+20n}   inn6={inp6+300*lsb} end6={inn6+320n}
.param rel7={end6+60n}   inp7={rel7+20n}   inn7={inp7+start+10*lsb-tcom} end7={inn7+320n}
.param rel8={end7+60n}   inp8={rel8+hold}  inn8={inp8+20*lsb}  end8={inn8+hold}

* fine sweeps across the first fall and the second rise of p0
* Each closes 30 windows 0.01 LSB apart across the width at which that p0 edge is
* decided, so that some of them stop n1 at the tap threshold.
.param fine={end8+60n} period=500n fine_step={0.01*lsb}
.param fall_dt={fall_at-tcom-0.15*lsb} rise_dt={rise_at-tcom-0.15*lsb}
.func fall_in(j) {fine+j*period+20n+fall_dt+j*fine_step}
.func rise_in(j) {fine+(j+30)*period+20n+rise_dt+j*fine_step}
.func fine_out(j) {fine+j*period+420n}

* sweep of window widths
* The sweep repeats one conversion every 500 ns, and tinn repeats 0.098 LSB slower
* than tinp, so each window is 0.098 LSB wider than the one before.
.param sweep={fine+60*period} step={0.098*lsb} conversions=118
.param finish={sweep+conversions*period-50n}

* drive the conversions
* Reset rises 20 ns before the inputs fall, so it masks the window that ctoi opens
* on falling inputs.
Vrst rst_s 0 pwl(0 {vdd}
+ {rel1} {vdd} {rel1+0.1n} 0 {end1} 0 {end1+0.1n} {vdd}
+ {rel2} {vdd} {rel2+0.1n} 0 {end2} 0 {end2+0.1n} {vdd}
+ {rel3} {vdd} {rel3+0.1n} 0 {end3} 0 {end3+0.1n} {vdd}
+ {rel4} {vdd} {rel4+0.1n} 0 {end4} 0 {end4+0.1n} {vdd}
+ {rel5} {vdd} {rel5+0.1n} 0 {end5} 0 {end5+0.1n} {vdd}
+ {rel6} {vdd} {rel6+0.1n} 0 {end6} 0 {end6+0.1n} {vdd}
+ {rel7} {vdd} {rel7+0.1n} 0 {end7} 0 {end7+0.1n} {vdd}
+ {rel8} {vdd} {rel8+0.1n} 0 {end8} 0 {end8+0.1n} {vdd}
+ {fine} {vdd} {fine+0.1n} 0 {fine+400n} 0 {fine+400.1n} {vdd}
+ {fine+period} {vdd} r={fine})
Vtinp tinp_s 0 pwl(0 0
+ {inp1} 0 {inp1+0.1n} {vdd} {end1+20n} {vdd} {end1+20.1n} 0
+ {inp2} 0 {inp2+0.1n} {vdd} {end2+20n} {vdd} {end2+20.1n} 0
+ {inp3} 0 {inp3+0.1n} {vdd} {end3+20n} {vdd} {end3+20.1n} 0
+ {inp4} 0 {inp4+0.1n} {vdd} {end4+20n} {vdd} {end4+20.1n} 0
+ {inp5} 0 {inp5+0.1n} {vdd} {end5+20n} {vdd} {end5+20.1n} 0
+ {inp6} 0 {inp6+0.1n} {vdd} {end6+20n} {vdd} {end6+20.1n} 0
+ {inp7} 0 {inp7+0.1n} {vdd} {end7+20n} {vdd} {end7+20.1n} 0
+ {inp8} 0 {inp8+0.1n} {vdd} {end8+20n} {vdd} {end8+20.1n} 0
+ {fine} 0 {fine+20n} 0 {fine+20.1n} {vdd} {fine+420n} {vdd} {fine+420.1n} 0
+ {fine+period} 0 r={fine})
Vtinn tinn_s 0 pwl(0 0
+ {inn1} 0 {inn1+0.1n} {vdd} {end1+20n} {vdd} {end1+20.1n} 0
+ {inn2} 0 {inn2+0.1n} {vdd} {end2+20n} {vdd} {end2+20.1n} 0
+ {inn3} 0 {inn3+0.1n} {vdd} {end3+20n} {vdd} {end3+20.1n} 0
+ {inn4} 0 {inn4+0.1n} {vdd} {end4+20n} {vdd} {end4+20.1n} 0
+ {inn5} 0 {inn5+0.1n} {vdd} {end5+20n} {vdd} {end5+20.1n} 0
+ {inn6} 0 {inn6+0.1n} {vdd} {end6+20n} {vdd} {end6+20.1n} 0
+ {inn7} 0 {inn7+0.1n} {vdd} {end7+20n} {vdd} {end7+20.1n} 0
+ {inn8} 0 {inn8+0.1n} {vdd} {end8+20n} {vdd} {end8+20.1n} 0
+ {fall_in(0)} 0 {fall_in(0)+0.1n} {vdd} {fine_out(0)} {vdd} {fine_out(0)+0.1n} 0
+ {fall_in(1)} 0 {fall_in(1)+0.1n} {vdd} {fine_out(1)} {vdd} {fine_out(1)+0.1n} 0
+ {fall_in(2)} 0 {fall_in(2)+0.1n} {vdd} {fine_out(2)} {vdd} {fine_out(2)+0.1n} 0
+ {fall_in(3)} 0 {fall_in(3)+0.1n} {vdd} {fine_out(3)} {vdd} {fine_out(3)+0.1n} 0
+ {fall_in(4)} 0 {fall_in(4)+0.1n} {vdd} {fine_out(4)} {vdd} {fine_out(4)+0.1n} 0
+ {fall_in(5)} 0 {fall_in(5)+0.1n} {vdd} {fine_out(5)} {vdd} {fine_out(5)+0.1n} 0
+ {fall_in(6)} 0 {fall_in(6)+0.1n} {vdd} {fine_out(6)} {vdd} {fine_out(6)+0.1n} 0
+ {fall_in(7)} 0 {fall_in(7)+0.1n} {vdd} {fine_out(7)} {vdd} {fine_out(7)+0.1n} 0
+ {fall_in(8)} 0 {fall_in(8)+0.1n} {vdd} {fine_out(8)} {vdd} {fine_out(8)+0.1n} 0
+ {fall_in(9)} 0 {fall_in(9)+0.1n} {vdd} {fine_out(9)} {vdd} {fine_out(9)+0.1n} 0
+ {fall_in(10)} 0 {fall_in(10)+0.1n} {vdd} {fine_out(10)} {vdd} {fine_out(10)+0.1n} 0
+ {fall_in(11)} 0 {fall_in(11)+0.1n} {vdd} {fine_out(11)} {vdd} {fine_out(11)+0.1n} 0
+ {fall_in(12)} 0 {fall_in(12)+0.1n} {vdd} {fine_out(12)} {vdd} {fine_out(12)+0.1n} 0
+ {fall_in(13)} 0 {fall_in(13)+0.1n} {vdd} {fine_out(13)} {vdd} {fine_out(13)+0.1n} 0
+ {fall_in(14)} 0 {fall_in(14)+0.1n} {vdd} {fine_out(14)} {vdd} {fine_out(14)+0.1n} 0
+ {fall_in(15)} 0 {fall_in(15)+0.1n} {vdd} {fine_out(15)} {vdd} {fine_out(15)+0.1n} 0
+ {fall_in(16)} 0 {fall_in(16)+0.1n} {vdd} {fine_out(16)} {vdd} {fine_out(16)+0.1n} 0
+ {fall_in(17)} 0 {fall_in(17)+0.1n} {vdd} {fine_out(17)} {vdd} {fine_out(17)+0.1n} 0
+ {fall_in(18)} 0 {fall_in(18)+0.1n} {vdd} {fine_out(18)} {vdd} {fine_out(18)+0.1n} 0
+ {fall_in(19)} 0 {fall_in(19)+0.1n} {vdd} {fine_out(19)} {vdd} {fine_out(19)+0.1n} 0
+ {fall_in(20)} 0 {fall_in(20)+0.1n} {vdd} {fine_out(20)} {vdd} {fine_out(20)+0.1n} 0
+ {fall_in(21)} 0 {fall_in(21)+0.1n} {vdd} {fine_out(21)} {vdd} {fine_out(21)+0.1n} 0
+ {fall_in(22)} 0 {fall_in(22)+0.1n} {vdd} {fine_out(22)} {vdd} {fine_out(22)+0.1n} 0
+ {fall_in(23)} 0 {fall_in(23)+0.1n} {vdd} {fine_out(23)} {vdd} {fine_out(23)+0.1n} 0
+ {fall_in(24)} 0 {fall_in(24)+0.1n} {vdd} {fine_out(24)} {vdd} {fine_out(24)+0.1n} 0
+ {fall_in(25)} 0 {fall_in(25)+0.1n} {vdd} {fine_out(25)} {vdd} {fine_out(25)+0.1n} 0
+ {fall_in(26)} 0 {fall_in(26)+0.1n} {vdd} {fine_out(26)} {vdd} {fine_out(26)+0.1n} 0
+ {fall_in(27)} 0 {fall_in(27)+0.1n} {vdd} {fine_out(27)} {vdd} {fine_out(27)+0.1n} 0
+ {fall_in(28)} 0 {fall_in(28)+0.1n} {vdd} {fine_out(28)} {vdd} {fine_out(28)+0.1n} 0
+ {fall_in(29)} 0 {fall_in(29)+0.1n} {vdd} {fine_out(29)} {vdd} {fine_out(29)+0.1n} 0
+ {rise_in(0)} 0 {rise_in(0)+0.1n} {vdd} {fine_out(30)} {vdd} {fine_out(30)+0.1n} 0
+ {rise_in(1)} 0 {rise_in(1)+0.1n} {vdd} {fine_out(31)} {vdd} {fine_out(31)+0.1n} 0
+ {rise_in(2)} 0 {rise_in(2)+0.1n} {vdd} {fine_out(32)} {vdd} {fine_out(32)+0.1n} 0
+ {rise_in(3)} 0 {rise_in(3)+0.1n} {vdd} {fine_out(33)} {vdd} {fine_out(33)+0.1n} 0
+ {rise_in(4)} 0 {rise_in(4)+0.1n} {vdd} {fine_out(34)} {vdd} {fine_out(34)+0.1n} 0
+ {rise_in(5)} 0 {rise_in(5)+0.1n} {vdd} {fine_out(35)} {vdd} {fine_out(35)+0.1n} 0
+ {rise_in(6)} 0 {rise_in(6)+0.1n} {vdd} {fine_out(36)} {vdd} {fine_out(36)+0.1n} 0
+ {rise_in(7)} 0 {rise_in(7)+0.1n} {vdd} {fine_out(37)} {vdd} {fine_out(37)+0.1n} 0
+ {rise_in(8)} 0 {rise_in(8)+0.1n} {vdd} {fine_out(38)} {vdd} {fine_out(38)+0.1n} 0
+ {rise_in(9)} 0 {rise_in(9)+0.1n} {vdd} {fine_out(39)} {vdd} {fine_out(39)+0.1n} 0
+ {rise_in(10)} 0 {rise_in(10)+0.1n} {vdd} {fine_out(40)} {vdd} {fine_out(40)+0.1n} 0
+ {rise_in(11)} 0 {rise_in(11)+0.1n} {vdd} {fine_out(41)} {vdd} {fine_out(41)+0.1n} 0
+ {rise_in(12)} 0 {rise_in(12)+0.1n} {vdd} {fine_out(42)} {vdd} {fine_out(42)+0.1n} 0
+ {rise_in(13)} 0 {rise_in(13)+0.1n} {vdd} {fine_out(43)} {vdd} {fine_out(43)+0.1n} 0
+ {rise_in(14)} 0 {rise_in(14)+0.1n} {vdd} {fine_out(44)} {vdd} {fine_out(44)+0.1n} 0
+ {rise_in(15)} 0 {rise_in(15)+0.1n} {vdd} {fine_out(45)} {vdd} {fine_out(45)+0.1n} 0
+ {rise_in(16)} 0 {rise_in(16)+0.1n} {vdd} {fine_out(46)} {vdd} {fine_out(46)+0.1n} 0
+ {rise_in(17)} 0 {rise_in(17)+0.1n} {vdd} {fine_out(47)} {vdd} {fine_out(47)+0.1n} 0
+ {rise_in(18)} 0 {rise_in(18)+0.1n} {vdd} {fine_out(48)} {vdd} {fine_out(48)+0.1n} 0
+ {rise_in(19)} 0 {rise_in(19)+0.1n} {vdd} {fine_out(49)} {vdd} {fine_out(49)+0.1n} 0
+ {rise_in(20)} 0 {rise_in(20)+0.1n} {vdd} {fine_out(50)} {vdd} {fine_out(50)+0.1n} 0
+ {rise_in(21)} 0 {rise_in(21)+0.1n} {vdd} {fine_out(51)} {vdd} {fine_out(51)+0.1n} 0
+ {rise_in(22)} 0 {rise_in(22)+0.1n} {vdd} {fine_out(52)} {vdd} {fine_out(52)+0.1n} 0
+ {rise_in(23)} 0 {rise_in(23)+0.1n} {vdd} {fine_out(53)} {vdd} {fine_out(53)+0.1n} 0
+ {rise_in(24)} 0 {rise_in(24)+0.1n} {vdd} {fine_out(54)} {vdd} {fine_out(54)+0.1n} 0
+ {rise_in(25)} 0 {rise_in(25)+0.1n} {vdd} {fine_out(55)} {vdd} {fine_out(55)+0.1n} 0
+ {rise_in(26)} 0 {rise_in(26)+0.1n} {vdd} {fine_out(56)} {vdd} {fine_out(56)+0.1n} 0
+ {rise_in(27)} 0 {rise_in(27)+0.1n} {vdd} {fine_out(57)} {vdd} {fine_out(57)+0.1n} 0
+ {rise_in(28)} 0 {rise_in(28)+0.1n} {vdd} {fine_out(58)} {vdd} {fine_out(58)+0.1n} 0
+ {rise_in(29)} 0 {rise_in(29)+0.1n} {vdd} {fine_out(59)} {vdd} {fine_out(59)+0.1n} 0
+ {sweep} 0 {sweep+20n} 0 {sweep+20.1n} {vdd} {sweep+420n} {vdd} {sweep+420.1n} 0
+ {sweep+period+step} 0 r={sweep})
Vzero zero_s 0 pwl(0 0 {end1+40n} 0 {end1+40.1n} {vdd} {end2+40n} {vdd} {end2+40.1n} 0)
Vfinish finished 0 pwl(0 0 {finish} 0 {finish+1n} 1)

* buffer the logic inputs
xbtinp tinp_s 0 0 vbench vbench tinp sky130_fd_sc_hd__buf_2
xbtinn tinn_s 0 0 vbench vbench tinn sky130_fd_sc_hd__buf_2
xbrst rst_s 0 0 vbench vbench rst sky130_fd_sc_hd__buf_2
xbzero zero_s 0 0 vbench vbench zero sky130_fd_sc_hd__buf_2

* place the blocks, ctoi awake
Vpd pd 0 0
xctoi pd tinp tinn zero vbn vbp window vdut 0 ctoi
xgro window rst ib vbn vbp p4 p3 p2 p1 p0 vring 0 gro

.control
save v(vring) v(window) v(rst) v(p0) v(p1) v(p2) v(p3) v(p4) i(vring)

* calibrate on the first two conversions
* The first pass measures the LSB, Tcom and the start delay, so that the second
* pass sets every time difference in LSB and closes one window on a p0 edge.
tran 0.5n 700n 0 2n
let half = v(vring)[0] / 2
let failures = 0
let cal_rise = -1
let cal_late = -1
let cal_open = -1
let cal_fall = -1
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
meas tran cal_open when v(window)=$&half rise=1
meas tran cal_fall when v(p0)=$&half fall=1 td=$&cal_open
if cal_rise < 0 or cal_late < cal_rise or z_open < z_rel or z_close < z_open or z_first < z_open
  echo "time_tb: calibration failed"
  let failures = failures + 1
end
if cal_open < 0 or cal_fall < cal_open or cal_rise < cal_fall
  echo "time_tb: p0 edges of the first conversion not found"
  let failures = failures + 1
end
let cal_lsb = (cal_late - cal_rise) / 10
let cal_tcom = z_close - z_open
let cal_start = z_first - z_open
let cal_fall_at = cal_fall - cal_open
let cal_rise_at = cal_rise - cal_open
let cal_first_dt = 20 * cal_lsb
alterparam lsb = $&cal_lsb
alterparam tcom = $&cal_tcom
alterparam start = $&cal_start
set calibration_failures = $&failures
set first_dt = $&cal_first_dt
set tcom = $&cal_tcom
set lsb = $&cal_lsb
echo "time_tb: calibration done, LSB $&cal_lsb s, searching the p0 edges"

* find the widths at which the first fall and the second rise of p0 are decided
* Each search closes the first window at a trial width, reads p0 260 ns later and
* halves the interval seven times, to 0.005 LSB. Values cross each reset as strings.
set rising = 0
set found = ( )
foreach edge_at $&cal_fall_at $&cal_rise_at
  let lo = $edge_at - 0.5 * $lsb
  let hi = $edge_at + 0.1 * $lsb
  set lo = $&lo
  set hi = $&hi
  repeat 7
    let trial = ($lo + $hi) / 2
    let probe = trial - $tcom
    let stop = 70n + trial + 300n
    set trial = $&trial
    alterparam first_dt = $&probe
    reset
    tran 0.5n $&stop 0 2n
    let half = v(vring)[0] / 2
    let probe_close = -1
    let probe_level = -1
    meas tran probe_close when v(window)=$&half fall=1
    let probe_at = probe_close + 260n
    meas tran probe_level find v(p0) at=$&probe_at
    let failures = $calibration_failures + (probe_close lt 0) + (probe_level lt -0.5)
    set calibration_failures = $&failures
    let moved = (probe_level gt half) eq $rising
    if moved > 0.5
      set hi = $trial
    else
      set lo = $trial
    end
  end
  let edge_found = ($lo + $hi) / 2
  set found = ( $found $&edge_found )
  set rising = 1
end
alterparam fall_at = $found[1]
alterparam rise_at = $found[2]
alterparam first_dt = $first_dt
reset
echo "time_tb: p0 edges decided at $found[1] and $found[2] s, second pass"

* run the fixed conversions, the fine sweeps and the sweep
stop when v(finished) > 0.5
tran 0.5n 200u 0 5n
let half = v(vring)[0] / 2
let failures = $calibration_failures
echo "time_tb: transient done, decoding"

* take the LSB from running edges of the long window
let run_rel = -1
let run_open = -1
let run_close = -1
let run_a = -1
let run_b = -1
meas tran run_rel when v(rst)=$&half fall=6
meas tran run_open when v(window)=$&half rise=1 td=$&run_rel
meas tran run_close when v(window)=$&half fall=1 td=$&run_rel
meas tran run_a when v(p0)=$&half rise=2 td=$&run_open
meas tran run_b when v(p0)=$&half rise=22 td=$&run_open
if run_rel < 0 or run_open < run_rel or run_a < run_open or run_b < run_a or run_close < run_b
  echo "time_tb: ring edges of the long window not found"
  let failures = failures + 1
end
let tau = (run_b - run_a) / 200
let tau_ns = tau * 1e9
echo "tau_ns = $&tau_ns"

* count the solver's accepted timepoints inside the long window
let points = length(time)
let inside = mean((time ge run_open) and (time le run_close)) * points
let timepoints_per_lsb = inside * tau / (run_close - run_open)

* mark the rises and crossings of p0 once, for every conversion
let above = v(p0) gt half
let later = time[1, points - 1]
let rises = above[1, points - 1] gt above[0, points - 2]
let flips = above[1, points - 1] ne above[0, points - 2]
let distance = abs(v(p0) - half)

* decode every conversion
* The fixed conversions come first, then the two fine sweeps and the sweep. Each
* period count takes every rise of p0 from reset release to the read, as the
* logic's counter does.
let low = v(rst) lt half
let conversions = floor(mean(low[1, points - 1] gt low[0, points - 2]) * (points - 1) + 0.5)
let widths = vector(conversions) * 0
let counts = vector(conversions) * 0
let worst = 0
let fine_worst = 0
let invalid = 0
let runts = 0
let margin = half
set names = ( p20 z p1 m1 m20 long edge hold )
let k = 0
while k < conversions
  let k = k + 1
  let w_rel = -1
  let w_open = -1
  let w_close = -1
  let w_first = -1
  meas tran w_rel when v(rst)=$&half fall=$&k
  meas tran w_open when v(window)=$&half rise=1 td=$&w_rel
  meas tran w_close when v(window)=$&half fall=1 td=$&w_rel
  meas tran w_first when v(p0)=$&half rise=1 td=$&w_rel
  if w_rel < 0 or w_open < w_rel or w_close < w_open or w_first < w_open
    echo "time_tb: edges of conversion $&k not found"
    let failures = failures + 1
  end

  * read the taps 260 ns after the window has closed
  let sample = w_close + 260n
  let periods = floor(mean(rises and (later gt w_rel) and (later lt sample)) * (points - 1) + 0.5)
  let tap_code = 0
  foreach bit 4 3 2 1 0
    let level = -1
    meas tran level find v(p$bit) at=$&sample
    let failures = failures + (level lt -0.5)
    let tap_code = tap_code * 2 + (level gt half)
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
    echo "time_tb: conversion $&k shows no valid ring state, taps $&tap_code"
    let invalid = invalid + 1
  end
  let conv_count = 10 * periods + ring_state - 10 * (ring_state gt 0)

  * look for a runt on p0 as the window closes
  * A p0 edge that ends within half an LSB of the close is one crossing. Two or more
  * crossings are a runt, and a p0 that does not cross may still sag towards vdd/2.
  let crossings = floor(mean(flips and (later gt (w_close - tau / 2)) and (later lt sample)) * (points - 1) + 0.5)
  if crossings ge 2
    echo "time_tb: conversion $&k gives a runt on p0"
    let runts = runts + 1
  end
  if crossings = 0
    let margin = min(margin, vecmin(distance + 2 * half * ((time lt w_close) or (time gt sample))))
  end

  * compare with the window in LSB
  let entry = k - 1
  let widths[entry] = (w_close - w_open) / tau
  let counts[entry] = conv_count
  let conv_error = conv_count - widths[entry]
  if abs(conv_error) > worst
    let worst = abs(conv_error)
  end
  if k > 8 and k <= 68
    let fine_worst = max(fine_worst, abs(conv_error))
  end
  if k <= 8
    set conv = $names[$&k]
    echo "count_$conv = $&conv_count"
    echo "error_$conv = $&conv_error"
  end
  if k = 2
    let n_offset = 1 + (w_close - w_first) / tau
    let start_ns = (w_first - w_open) * 1e9
    let start_lsb = (w_first - w_open) / tau
    let tcom_ns = (w_close - w_open) * 1e9
  end
  if k = 7
    let edge_gap = (w_close - w_first - 10 * tau) / tau
  end
end
let failures = failures + invalid

* each fine sweep must hold the code edge of its p0 edge
let fall_step = counts[37] - counts[8]
let rise_step = counts[67] - counts[38]
if fall_step ne 1 or rise_step ne 1
  echo "time_tb: a fine sweep misses its p0 edge, steps $&fall_step and $&rise_step"
  let failures = failures + 1
end
echo "time_tb: Tcom $&tcom_ns ns, first p0 edge $&start_ns ns after the window opens"
echo "start_ns = $&start_ns"
echo "start_lsb = $&start_lsb"
echo "n_offset = $&n_offset"
echo "edge_gap_lsb = $&edge_gap"
echo "max_error_lsb = $&worst"
echo "fine_max_error_lsb = $&fine_worst"
echo "p0_runts = $&runts"
echo "p0_margin_v = $&margin"

* find the code edges of the sweep
* An edge lies halfway between the two windows whose counts differ. A count that
* falls, or rises by more than one, is a code fault.
let first_count = counts[68]
let last_count = counts[conversions - 1]
let code_faults = 0
let code_width_min_lsb = -1
let code_width_max_lsb = -1
if last_count < first_count + 11 or first_count < 0
  echo "time_tb: the sweep holds less than one period of whole codes"
  let failures = failures + 1
else
  let edges = vector(last_count - first_count + 1) * 0
  let k = 69
  while k < conversions
    let step_up = counts[k] - counts[k - 1]
    let entry = counts[k] - first_count
    if step_up ne 0 and entry ge 0 and entry le last_count - first_count
      let edges[entry] = (widths[k] + widths[k - 1]) / 2
    end
    let code_faults = code_faults + (step_up lt 0) + (step_up gt 1)
    let k = k + 1
  end

  * print the ten codes of one period, from the first whole code of the sweep
  let code_width_min_lsb = 99
  let code_width_max_lsb = 0
  let c = first_count + 1
  while c < first_count + 11
    let entry = c - first_count
    let width = edges[entry + 1] - edges[entry]
    let state = c - 10 * floor(c / 10)
    echo "code_width_d$&state = $&width"
    let code_width_min_lsb = min(code_width_min_lsb, width)
    let code_width_max_lsb = max(code_width_max_lsb, width)
    let c = c + 1
  end
end
echo "code_faults = $&code_faults"
echo "code_width_min_lsb = $&code_width_min_lsb"
echo "code_width_max_lsb = $&code_width_max_lsb"
echo "timepoints_per_lsb = $&timepoints_per_lsb"

* measure supply currents while the ring runs and while it holds
let ring_run = 0
let hold_rel = -1
let ring_idle = 0
meas tran ring_run avg i(vring) from=$&run_a to=$&run_b
meas tran hold_rel when v(rst)=$&half fall=8
let idle_from = hold_rel + 0.5u
let idle_to = hold_rel + 2u
meas tran ring_idle avg i(vring) from=$&idle_from to=$&idle_to
let failures = failures + (hold_rel lt 0) + (ring_run eq 0) + (ring_idle eq 0)
let ring_run_ua = -ring_run * 1e6
let ring_idle_ua = -ring_idle * 1e6
echo "ring_run_ua = $&ring_run_ua"
echo "ring_idle_ua = $&ring_idle_ua"
echo "measure_failures = $&failures"
rusage all
.endc
.end
