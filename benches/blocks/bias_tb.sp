bias reference block bench

* trapezoidal integration rings on the mirror currents, so gear is used

* supply ramp, enable at 2 us
vsup vdd 0 pwl(0 0 0.5u {vdd})
vpdin pdin 0 pwl(0 0 0.5u {vdd} 2u {vdd} 2.0001u 0)
xbuf pdin 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

vmcore vdd vcore 0
xdut pd amp ramp cmpp cmpn ring vcore 0 bias

* consumer diodes
vmamp vdd samp 0
xlamp amp amp samp samp sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vmramp vdd sramp 0
xlramp ramp ramp sramp sramp sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vmcmpp vdd scmpp 0
xlcmpp cmpp cmpp scmpp scmpp sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vmcmpn vdd scmpn 0
xlcmpn cmpn cmpn scmpn scmpn sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vmring vdd sring 0
xlring ring ring sring sring sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

.option method=gear

.control
save i(vmcore) i(vmamp) i(vmramp) i(vmcmpp) i(vmcmpn) i(vmring) v(amp)
echo "bias_tb: transient, enable at 2 us"
tran 2n 14u

* sum every branch drawn from vdd
let itot = i(vmcore) + i(vmamp) + i(vmramp) + i(vmcmpp) + i(vmcmpn) + i(vmring)

* standby before the enable
meas tran istandby avg itot from=1.5u to=1.95u

* settled values
meas tran iamp avg i(vmamp) from=12u to=14u
meas tran iramp avg i(vmramp) from=12u to=14u
meas tran icmpp avg i(vmcmpp) from=12u to=14u
meas tran icmpn avg i(vmcmpn) from=12u to=14u
meas tran iring avg i(vmring) from=12u to=14u
meas tran iawake avg itot from=12u to=14u
meas tran vamp avg v(amp) from=12u to=14u

* last time ib_amp was outside 1 %
let miss = abs(i(vmamp) / iamp - 1) gt 0.01
let tlast = vecmax(time * miss)

* report in uA and nA
let ib_amp_ua = iamp * 1e6
let ib_ramp_ua = iramp * 1e6
let ib_cmpp_ua = icmpp * 1e6
let ib_cmpn_ua = icmpn * 1e6
let ib_ring_ua = iring * 1e6
let total_ua = iawake * 1e6
let standby_na = istandby * 1e9
let startup_us = (tlast - 2u) * 1e6
echo "ib_amp_ua = $&ib_amp_ua"
echo "ib_ramp_ua = $&ib_ramp_ua"
echo "ib_cmpp_ua = $&ib_cmpp_ua"
echo "ib_cmpn_ua = $&ib_cmpn_ua"
echo "ib_ring_ua = $&ib_ring_ua"
echo "ib_amp_pin_v = $&vamp"
echo "total_ua = $&total_ua"
echo "standby_na = $&standby_na"
echo "startup_us = $&startup_us"
.endc
.end
