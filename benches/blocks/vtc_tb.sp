* VTC ramp and comparator pair

* supplies, split to read each block's current
vddr vddr 0 {vdd}
vddp vddp 0 {vdd}
vddn vddn 0 {vdd}
vddl vddl 0 {vdd}

* bias currents sunk from the ib pins
iramp ibr 0 0.25u
icompp ibp 0 0.25u
icompn ibn 0 0.25u

* sequencer edges, two conversions
vtrack trk 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0 6.5u 0 6.5001u {vdd} 7.5u {vdd} 7.5001u 0)
vreset rst 0 pwl(0 {vdd} 1.25u {vdd} 1.2501u 0 6.25u 0 6.2501u {vdd} 7.75u {vdd} 7.7501u 0 18.25u 0 18.2501u {vdd})
xbt trk 0 0 vddl vddl track sky130_fd_sc_hd__buf_2
xbr rst 0 0 vddl vddl ramp_rst sky130_fd_sc_hd__buf_2
vpd pd 0 0

* inputs through the front end's output impedance
vsrcp srcp 0 pwl(0 0.60 6.3u 0.60 6.4u 1.40)
vsrcn srcn 0 pwl(0 0.55 6.3u 0.55 6.4u 0.0)
rsrcp srcp vinp 140k
rsrcn srcn vinn 140k

* blocks under test
xramp pd ibr ramp_rst ramp vddr 0 vtc_ramp
xcp pd ibp vinp ramp track tinp vddp 0 vtc_comp
xcn pd ibn vinn ramp track tinn vddn 0 vtc_comp

* loads: time comparator, offset circuit and a buffer
xlp1 tinp 0 0 vddl vddl nc1 sky130_fd_sc_hd__inv_1
xlp2 tinp 0 0 vddl vddl nc2 sky130_fd_sc_hd__inv_1
clp tinp 0 5f
xln1 tinn 0 0 vddl vddl nc3 sky130_fd_sc_hd__inv_1
xln2 tinn 0 0 vddl vddl nc4 sky130_fd_sc_hd__inv_1
cln tinn 0 5f

.control
save ramp tinp tinn srcp srcn xcp.top xcn.top vddr#branch vddp#branch vddn#branch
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

* kickback: step between lines fitted before and after a trip
* Keep the windows short near the top, where the source's knee bends the ramp.
meas tran ka1 find v(ramp) at=tp2-150n
meas tran ka2 find v(ramp) at=tp2-50n
meas tran kb1 find v(ramp) at=tp2+50n
meas tran kb2 find v(ramp) at=tp2+150n
let before = ka2 + (ka2 - ka1) * 50 / 100
let after = kb1 - (kb2 - kb1) * 50 / 100
let kick_p = (after - before) * 1000
meas tran kc1 find v(ramp) at=tn1-140n
meas tran kc2 find v(ramp) at=tn1-60n
meas tran kd1 find v(ramp) at=tn1+60n
meas tran kd2 find v(ramp) at=tn1+140n
let before = kc2 + (kc2 - kc1) * 60 / 80
let after = kd1 - (kd2 - kd1) * 60 / 80
let kick_n = (after - before) * 1000
let kick = kick_p
if abs(kick_n) > abs(kick_p)
  let kick = kick_n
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
echo "kick_mv = $&kick"
echo "kick_first_trip_mv = $&kick_n"
echo "kick_top_trip_mv = $&kick_p"
echo "out_during_track_v = $&tinp_track"
echo "comp_ua = $&comp"
echo "ramp_ua = $&rampi"
.endc

.end
