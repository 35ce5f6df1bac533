PTAT loop gain

.option method=gear

* awake, code 64, X conversion
vsup vdd 0 {vdd}
xbpd 0 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xb6 vdd 0 0 vdd vdd trim6 sky130_fd_sc_hd__buf_2
xb0 0 0 0 vdd vdd tlow sky130_fd_sc_hd__buf_2
xbmx vdd 0 0 vdd vdd mode_x sky130_fd_sc_hd__buf_2

xbias pd ibamp ibramp ibcmpp ibcmpn ibring vdd 0 bias
xamp pd ibamp sense_b sense_a pgamp vdd 0 ptat_amp
xfe pd pgfe sense_a sense_b trim6 tlow tlow tlow tlow tlow tlow mode_x tlow vp vn vdd 0 frontend
cvp vp 0 0.25p
cvn vn 0 0.25p
xlramp ibramp ibramp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlcmpp ibcmpp ibcmpp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlcmpn ibcmpn ibcmpn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlring ibring ibring vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* break at pg: DC through the inductor, AC injected through the capacitor
lbreak pgamp pgfe 1e9
cinj pgfe inj 1
vinj inj 0 dc 0 ac 1

* The amplifier keeps its real load at AC: a second front end hangs on pgamp, because the
* inductor hides the gate capacitance of the first one.
xload pd pgamp la lb trim6 tlow tlow tlow tlow tlow tlow mode_x tlow lvp lvn vdd 0 frontend
clvp lvp 0 0.25p
clvn lvn 0 0.25p

* keep the operating point off the zero-current state of the reference
.nodeset v(xbias.nb)=0.5

.control
save v(pgamp) v(pgfe) v(sense_a) v(sense_b)
echo "loop: operating point"
op
let ip_mv = (v(sense_a) - v(sense_b)) * 1e3
let sa_mv = v(sense_a) * 1e3
let pg_mv = v(pgfe) * 1e3
echo "op_sense_a_mv = $&sa_mv"
echo "op_pg_mv = $&pg_mv"

echo "loop: ac sweep"
ac dec 20 1 100meg
let tloop = -v(pgamp) / v(pgfe)
let mag = db(tloop)
let ph = cph(tloop) * 180 / pi
meas ac loop_gain_db find mag at=1
meas ac ph0 find ph at=1
let ugf = -1
meas ac ugf when mag=0 fall=1
meas ac phu find ph at=ugf

* negative feedback shows about 0 deg at low frequency
let phase_margin_deg = 180 + phu - 360 * floor((ph0 + 180) / 360)
if abs(ph0 - 360 * floor((ph0 + 180) / 360)) > 90
  echo "loop: low-frequency phase $&ph0 deg, positive feedback"
  let phase_margin_deg = -180
end
if ugf < 0
  let phase_margin_deg = -180
end
echo "loop_gain_db = $&loop_gain_db"
echo "ugf_hz = $&ugf"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
