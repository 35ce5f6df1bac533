PTAT amplifier input offset

.param vcm=0.6
.option method=gear

* supply ramp, enable at 1 us
vsup vdd 0 pwl(0 0 0.3u {vdd})
vpdin pdin 0 pwl(0 0 0.3u {vdd} 1u {vdd} 1.0001u 0)
xbpd pdin 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xb6 vdd 0 0 vdd vdd trim6 sky130_fd_sc_hd__buf_2
xb0 0 0 0 vdd vdd tlow sky130_fd_sc_hd__buf_2
xbmx vdd 0 0 vdd vdd mode_x sky130_fd_sc_hd__buf_2

* amplifier on its own supply, reference sink enabled with it
vmamp vdd vamp 0
iib ib 0 pwl(0 0 1u 0 1.0001u 0.25u)
xamp pd ib inp inn pg vamp 0 ptat_amp

* the front end's gates load pg as in the loop
xload pd pg la lb trim6 tlow tlow tlow tlow tlow tlow mode_x tlow lvp lvn vdd 0 frontend
clvp lvp 0 0.25p
clvn lvn 0 0.25p

* Target gate voltage from a diode of the loop source size at 2 uA.
xref pgref pgref vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0
iref pgref 0 2u

* The ideal source stands in for the front end's pg-to-input gain of about -1 V/V, which
* closes the loop, so v(inp) - v(inn) settles at the input-referred offset.
vcm cm 0 {vcm}
btemp temp 0 v=temper
rinn cm inn 13k
efb fb cm pgref pg 1
rinp fb inp 40k

.control
save v(inp) v(inn) v(pg) v(pgref) v(temp) i(vmamp)
echo "amp_offset_tb: transient at 0.6 V common mode, enable at 1 us"
tran 5n 40u

let vdiff = v(inp) - v(inn)
let pgdiff = v(pg) - v(pgref)
meas tran vos avg vdiff from=35u to=40u
meas tran pgerr avg pgdiff from=35u to=40u
meas tran iamp avg i(vmamp) from=35u to=40u
let offset_mv = vos * 1e3
let supply_ua = iamp * 1e6

* a dead amplifier leaves pg at the rail, far from the target
if abs(pgerr) > 0.1
  echo "amp_offset_tb: pg did not settle"
  let offset_mv = 1000
end
echo "offset_mv = $&offset_mv"
echo "supply_ua = $&supply_ua"

* The input sits at 0.42 V only when hot and at 0.85 V only when cold, so the end of the
* range that this temperature reaches is checked as well.
let celsius = v(temp)[0]
let range_cm = 0
if celsius > 85
  let range_cm = 0.42
end
if celsius < 0
  let range_cm = 0.85
end
if range_cm > 0
  echo "amp_offset_tb: transient at $&range_cm V common mode"
  alterparam vcm = $&range_cm
  reset
  tran 5n 40u
  let vdiff = v(inp) - v(inn)
  let pgdiff = v(pg) - v(pgref)
  meas tran vos_range avg vdiff from=35u to=40u
  meas tran pgerr_range avg pgdiff from=35u to=40u
  let offset_range_mv = vos_range * 1e3
  if abs(pgerr_range) > 0.1
    let offset_range_mv = 1000
  end
  echo "offset_range_mv = $&offset_range_mv"
end
.endc
.end
