PTAT loop and reference start-up

.option method=gear

* supply ramp, enable at 1 us; buffers on their own supply
vsup vdd 0 pwl(0 0 0.3u {vdd})
vlogic vlog 0 pwl(0 0 0.3u {vdd})
vpdin pdin 0 pwl(0 0 0.3u {vdd} 1u {vdd} 1.0001u 0)
xbpd pdin 0 0 vlog vlog pd sky130_fd_sc_hd__buf_2
xb6 vlog 0 0 vlog vlog trim6 sky130_fd_sc_hd__buf_2
xb0 0 0 0 vlog vlog tlow sky130_fd_sc_hd__buf_2
xbmx vlog 0 0 vlog vlog mode_x sky130_fd_sc_hd__buf_2

* blocks at code 64, X conversion
xbias pd ibamp_b ibramp ibcmpp ibcmpn ibring vdd 0 bias
vmib ibamp ibamp_b 0
xamp pd ibamp sense_b sense_a pg vdd 0 ptat_amp
xfe pd pg sense_a sense_b trim6 tlow tlow tlow tlow tlow tlow mode_x tlow vp vn vdd 0 frontend
cvp vp 0 0.25p
cvn vn 0 0.25p
xlramp ibramp ibramp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlcmpp ibcmpp ibcmpp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlcmpn ibcmpn ibcmpn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlring ibring ibring vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

.control
save i(vsup) i(vmib) v(sense_a) v(sense_b) v(xfe.q8e)
echo "startup: transient, enable at 1 us"
tran 5n 30u

* final values
meas tran ibfin avg i(vmib) from=27u to=30u
meas tran vafin avg v(sense_a) from=27u to=30u
meas tran vq8fin avg v(xfe.q8e) from=27u to=30u
meas tran isup_off avg i(vsup) from=0.6u to=0.95u
meas tran isup_on avg i(vsup) from=27u to=30u

* reference settling, last sample outside 1 %
let bias_miss = abs(i(vmib) / ibfin - 1) gt 0.01
let bias_us = (vecmax(time * bias_miss) - 1u) * 1e6

* Q1 current from its VBE, with VT taken from the settled dVBE over ln 8
let vt = (vafin - vq8fin) / ln(8)
let q1_miss = abs(exp((v(sense_a) - vafin) / vt) - 1) gt 0.01
let ptat_us = (vecmax(time * q1_miss) - 1u) * 1e6

* a dead loop must fail the bench
let ib_ua = ibfin * 1e6
let vbe_mv = vafin * 1e3
if vafin < 0.3
  echo "startup: PTAT loop did not start, sense_a $&vbe_mv mV"
  let ptat_us = 1000
end
if ibfin < 50n
  echo "startup: reference did not start"
  let bias_us = 1000
end

let standby_na = -isup_off * 1e9
let awake_ua = -isup_on * 1e6
echo "ib_amp_ua = $&ib_ua"
echo "vbe_mv = $&vbe_mv"
echo "bias_us = $&bias_us"
echo "ptat_us = $&ptat_us"
echo "standby_na = $&standby_na"
echo "awake_ua = $&awake_ua"
.endc
.end
