* VTC ramp and comparator pair

* supplies, split to read each block's current
vddr vddr 0 {vdd}
vddp vddp 0 {vdd}
vddn vddn 0 {vdd}
vddl vddl 0 {vdd}
vddk vddk 0 {vdd}

* bias currents sunk from the ib pins
iramp ibr 0 0.25u
icompp ibp 0 0.25u
icompn ibn 0 0.25u
irampk ibrk 0 0.25u
icompkp ibkp 0 0.25u
icompkn ibkn 0 0.25u

* sequencer edges, two conversions
vtrack trk 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0 6.5u 0 6.5001u {vdd} 7.5u {vdd} 7.5001u 0)
vreset rst 0 pwl(0 {vdd} 1.25u {vdd} 1.2501u 0 6.25u 0 6.2501u {vdd} 7.75u {vdd} 7.7501u 0 18.25u 0 18.2501u {vdd})
xbt trk 0 0 vddl vddl track sky130_fd_sc_hd__buf_2
xbr rst 0 0 vddl vddl ramp_rst sky130_fd_sc_hd__buf_2
xbtk trk 0 0 vddk vddk trackk sky130_fd_sc_hd__buf_2
xbrk rst 0 0 vddk vddk ramp_rstk sky130_fd_sc_hd__buf_2
vpd pd 0 0

* inputs through the front end's output impedance
vsrcp srcp 0 pwl(0 0.60 6.3u 0.60 6.4u 1.40)
vsrcn srcn 0 pwl(0 0.55 6.3u 0.55 6.4u 0.0)
rsrcp srcp vinp 140k
rsrcn srcn vinn 140k

* inputs of the reference comparators
* Each conversion has one trip under test. Its twin on the reference ramp
* takes an input 0.3 V lower and trips well before the kick windows, and
* the other twin takes the same input as the main comparator, so that its
* trip cancels in the difference.
vsrckp srckp 0 pwl(0 0.60 6.3u 0.60 6.4u 1.10)
vsrckn srckn 0 pwl(0 0.25 6.3u 0.25 6.4u 0.0)
rsrckp srckp vinkp 140k
rsrckn srckn vinkn 140k

* blocks under test
xramp pd ibr ramp_rst ramp vddr 0 vtc_ramp
xcp pd ibp vinp ramp track tinp vddp 0 vtc_comp
xcn pd ibn vinn ramp track tinn vddn 0 vtc_comp

* reference ramp for the kick, built and loaded like the main one
xrampk pd ibrk ramp_rstk rampk vddk 0 vtc_ramp
xckp pd ibkp vinkp rampk trackk tinkp vddk 0 vtc_comp
xckn pd ibkn vinkn rampk trackk tinkn vddk 0 vtc_comp

* loads: time comparator, offset circuit and a buffer
xlp1 tinp 0 0 vddl vddl nc1 sky130_fd_sc_hd__inv_1
xlp2 tinp 0 0 vddl vddl nc2 sky130_fd_sc_hd__inv_1
clp tinp 0 5f
xln1 tinn 0 0 vddl vddl nc3 sky130_fd_sc_hd__inv_1
xln2 tinn 0 0 vddl vddl nc4 sky130_fd_sc_hd__inv_1
cln tinn 0 5f
xlkp1 tinkp 0 0 vddk vddk nc5 sky130_fd_sc_hd__inv_1
xlkp2 tinkp 0 0 vddk vddk nc6 sky130_fd_sc_hd__inv_1
clkp tinkp 0 5f
xlkn1 tinkn 0 0 vddk vddk nc7 sky130_fd_sc_hd__inv_1
xlkn2 tinkn 0 0 vddk vddk nc8 sky130_fd_sc_hd__inv_1
clkn tinkn 0 5f

.control
save ramp rampk tinp tinn srcp srcn xcp.top xcn.top vddr#branch vddp#branch vddn#branch
tran 1n 18.5u
echo "vtc_tb: transient done"

* mark every figure as failed until measured
let failed = 0

* ramp slope on the second conversion
meas tran t02 when v(ramp)=0.2 rise=1 td=7.8u
meas tran t12 when v(ramp)=1.2 rise=1 td=7.8u
meas tran t035 when v(ramp)=0.35 rise=1 td=7.8u
meas tran t045 when v(ramp)=0.45 rise=1 td=7.8u
meas tran t133 when v(ramp)=1.33 rise=1 td=7.8u
meas tran t143 when v(ramp)=1.43 rise=1 td=7.8u
if t02 < 7.8e-6 or t12 < 7.8e-6 or t143 < 7.8e-6
  echo "vtc_tb: ramp measurement failed"
  let failed = 1
end
let slope = 1.0 / (t12 - t02) / 1e6
let ratio = (t045 - t035) / (t143 - t133)

* output edges
meas tran tp1 when v(tinp)=0.8 rise=1 td=1.25u
meas tran tn1 when v(tinn)=0.8 rise=1 td=1.25u
meas tran tp2 when v(tinp)=0.8 rise=1 td=7.75u
meas tran tn2 when v(tinn)=0.8 rise=1 td=7.75u
if tp1 > 6.5e-6 or tn1 > 6.5e-6 or tp2 < 7.75e-6 or tn2 < 7.75e-6
  echo "vtc_tb: an output edge is missing"
  let failed = 1
end
meas tran tinp_track max v(tinp) from=6.6u to=7.5u
meas tran tinn_track max v(tinn) from=6.6u to=7.5u
meas tran rp1 find v(ramp) at=tp1
meas tran rn1 find v(ramp) at=tn1
meas tran rp2 find v(ramp) at=tp2
meas tran rn2 find v(ramp) at=tn2
let vs_p1 = (rp1 - 0.60) * 1000
let vs_n1 = (rn1 - 0.55) * 1000
let vs_p2 = (rp2 - 1.40) * 1000
let vs_n2 = (rn2 - 0.0) * 1000
let vs = (vs_p1 + vs_n1 + vs_p2 + vs_n2) / 4
let dt = (tp1 - tn1) * 1e9
let dt_expected = 0.05 / slope * 1000

* top plate of the comparator that tracked 1.40 V
meas tran plate_min min v(xcp.top) from=7.5u to=18.2u

* kickback: step of the ramp against the reference ramp across a trip
* The difference is divided by the reference ramp's slope in each window, so
* the bend that both ramps share near the top drops out. The difference is
* flat once a comparator has tripped, so the level 300 to 500 ns after the
* trip is taken as it is. The first stage of a tripped comparator takes
* about 350 ns to settle at 1.62 V and 125 C.
let kick_ok = 1
if failed > 0
  let kick_ok = 0
end
if tn1 < 1.55e-6 or tn1 > 5.75e-6 or tp2 < 8.05e-6 or tp2 > 17.75e-6
  echo "vtc_tb: a kick window falls outside its conversion"
  let kick_ok = 0
end
if kick_ok > 0
  let ramp_diff = v(ramp) - v(rampk)
  meas tran kn_b1 avg ramp_diff from=tn1-300n to=tn1-175n
  meas tran kn_b2 avg ramp_diff from=tn1-175n to=tn1-50n
  meas tran kn_a avg ramp_diff from=tn1+300n to=tn1+500n
  meas tran kn_r0 find v(rampk) at=tn1-300n
  meas tran kn_r1 find v(rampk) at=tn1-175n
  meas tran kn_r2 find v(rampk) at=tn1-50n
  meas tran kn_r3 find v(rampk) at=tn1+50n
  meas tran kn_r4 find v(rampk) at=tn1+300n
  meas tran kn_r5 find v(rampk) at=tn1+500n
  meas tran kp_b1 avg ramp_diff from=tp2-300n to=tp2-175n
  meas tran kp_b2 avg ramp_diff from=tp2-175n to=tp2-50n
  meas tran kp_a avg ramp_diff from=tp2+300n to=tp2+500n
  meas tran kp_r0 find v(rampk) at=tp2-300n
  meas tran kp_r1 find v(rampk) at=tp2-175n
  meas tran kp_r2 find v(rampk) at=tp2-50n
  meas tran kp_r3 find v(rampk) at=tp2+50n
  meas tran kp_r4 find v(rampk) at=tp2+300n
  meas tran kp_r5 find v(rampk) at=tp2+500n

  * scale each window's mean difference by the ramp's rise over 125 ns,
  * and extrapolate the line before the trip to it
  let before = kn_b2 / (kn_r2 - kn_r1)
  let before = before + (before - kn_b1 / (kn_r1 - kn_r0)) * 0.9
  let after = kn_a / (kn_r5 - kn_r4) * 1.6
  let kick_n = (after - before) * (kn_r3 - kn_r2) * 1.25 * 1000
  let bend_n = (kn_r5 - kn_r4) / (kn_r2 - kn_r0) * 1.25
  let before = kp_b2 / (kp_r2 - kp_r1)
  let before = before + (before - kp_b1 / (kp_r1 - kp_r0)) * 0.9
  let after = kp_a / (kp_r5 - kp_r4) * 1.6
  let kick_p = (after - before) * (kp_r3 - kp_r2) * 1.25 * 1000
  let bend_p = (kp_r5 - kp_r4) / (kp_r2 - kp_r0) * 1.25
end

* report a trip as failed where the reference ramp has lost half its slope
set kick_text = failed
set kick_n_text = failed
set kick_p_text = failed
if kick_ok > 0
  if bend_n > 0.5
    set kick_n_text = "$&kick_n"
  else
    echo "vtc_tb: the ramp bends within the first trip's kick window"
  end
  if bend_p > 0.5
    set kick_p_text = "$&kick_p"
  else
    echo "vtc_tb: the ramp reaches its ceiling within the top trip's kick window"
  end
  if bend_n > 0.5 and bend_p > 0.5
    let kick = kick_p
    if abs(kick_n) > abs(kick_p)
      let kick = kick_n
    end
    set kick_text = "$&kick"
  end
end

* supply currents while the ramp runs, before any trip
meas tran icp avg i(vddp) from=1.5u to=2.5u
meas tran icn avg i(vddn) from=1.5u to=2.5u
meas tran ir avg i(vddr) from=1.5u to=2.5u
let comp = -icp * 1e6
if -icn > -icp
  let comp = -icn * 1e6
end
let rampi = -ir * 1e6

if failed > 0
  echo "vtc_tb: FAILED measurement, figures below are not valid"
end
echo "slope_v_per_us = $&slope"
echo "ramp_top_slope_ratio = $&ratio"
echo "vs_mv = $&vs"
echo "vs_p1_mv = $&vs_p1"
echo "vs_n1_mv = $&vs_n1"
echo "vs_p2_mv = $&vs_p2"
echo "vs_n2_mv = $&vs_n2"
echo "dt_ns = $&dt"
echo "dt_expected_ns = $&dt_expected"
echo "plate_min_v = $&plate_min"
echo "kick_mv = $kick_text"
echo "kick_first_trip_mv = $kick_n_text"
echo "kick_top_trip_mv = $kick_p_text"
echo "out_during_track_v = $&tinp_track"
echo "comp_ua = $&comp"
echo "ramp_ua = $&rampi"
.endc

.end
