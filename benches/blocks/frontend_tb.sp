front end block bench

.param code=64 modex=1 modes=0
.option method=gear reltol=1e-5

* supply ramp, enable at 2 us
vsup vdd 0 pwl(0 0 0.5u {vdd})
vpdin pdin 0 pwl(0 0 0.5u {vdd} 2u {vdd} 2.0001u 0)
xbpd pdin 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

* trim code and pair select from kit buffers
vt6 t6in 0 {vdd * (floor(code / 64) - 2 * floor(code / 128))}
vt5 t5in 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vt4 t4in 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vt3 t3in 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt2 t2in 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt1 t1in 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt0 t0in 0 {vdd * (code - 2 * floor(code / 2))}
vmx mxin 0 {vdd * modex}
vms msin 0 {vdd * modes}
xb6 t6in 0 0 vdd vdd trim6 sky130_fd_sc_hd__buf_2
xb5 t5in 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
xb4 t4in 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xb3 t3in 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xb2 t2in 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xb1 t1in 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xb0 t0in 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbmx mxin 0 0 vdd vdd mode_x sky130_fd_sc_hd__buf_2
xbms msin 0 0 vdd vdd mode_s sky130_fd_sc_hd__buf_2

* blocks
xbias pd ibamp ibramp ibcmpp ibcmpn ibring vdd 0 bias
xamp pd ibamp sense_b sense_a pg vdd 0 ptat_amp
xfe pd pg sense_a sense_b trim6 trim5 trim4 trim3 trim2 trim1 trim0 mode_x mode_s vp vn vdd 0 frontend

* comparator plates and the unused bias outputs
cvp vp 0 0.25p
cvn vn 0 0.25p
xlramp ibramp ibramp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlcmpp ibcmpp ibcmpp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlcmpn ibcmpn ibcmpn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlring ibring ibring vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* replica of one resistor unit at 1 uA, gives R1 and R2 at this corner
iref 0 rref 1u
xrref rref 0 0 sky130_fd_pr__res_high_po W=1 L=27 mult=1

.control
save v(sense_a) v(sense_b) v(xfe.q8e) v(xfe.e) v(xfe.rt) v(xfe.rb) v(vp) v(vn) v(rref)
* single bits give the DAC's weights, 63 its major carry
compose codes values 0 1 2 4 8 16 32 64 63 127 64 127
compose xmode values 1 1 1 1 1 1 1 1 1 1 0 0
let run = 0
while run < 12
  let c = codes[run]
  let mx = xmode[run]
  let ms = 1 - mx
  alterparam code = $&c
  alterparam modex = $&mx
  alterparam modes = $&ms
  reset
  echo "frontend_tb: code $&c, mode_x $&mx"
  tran 5n 20u

  * settled node voltages
  meas tran va avg v(sense_a) from=18u to=20u
  meas tran vb avg v(sense_b) from=18u to=20u
  meas tran vq8 avg v(xfe.q8e) from=18u to=20u
  meas tran ve avg v(xfe.e) from=18u to=20u
  meas tran vt avg v(xfe.rt) from=18u to=20u
  meas tran vbot avg v(xfe.rb) from=18u to=20u
  meas tran vvp avg v(vp) from=18u to=20u
  meas tran vvn avg v(vn) from=18u to=20u
  meas tran vref avg v(rref) from=18u to=20u

  * currents from the replica resistance
  let runit = vref / 1u
  let dvbe = va - vq8
  let ip_ua = (vb - vq8) / (3 * runit) * 1e6
  let id_ua = (vt - vbot) / (16 * runit) * 1e6
  let ratio = vt / dvbe
  let vbe_mv = ve * 1e3
  let node_mv = vt * 1e3
  let dvbe_mv = dvbe * 1e3
  let offset_uv = (va - vb) * 1e6
  let vp_mv = vvp * 1e3
  let vn_mv = vvn * 1e3
  if mx > 0.5
    set a_x_$&c = "$&ratio"
    let rsw = vbot / (id_ua * 1e-6)
    echo "x_a_mv_code$&c = $&node_mv"
    echo "x_a_code$&c = $&ratio"
    echo "x_vbe_mv_code$&c = $&vbe_mv"
    echo "x_dvbe_mv_code$&c = $&dvbe_mv"
    echo "x_ip_ua_code$&c = $&ip_ua"
    echo "x_id_ua_code$&c = $&id_ua"
    echo "x_rsw_ohm_code$&c = $&rsw"
    echo "x_loop_error_uv_code$&c = $&offset_uv"
    echo "x_vp_mv_code$&c = $&vp_mv"
    echo "x_vn_mv_code$&c = $&vn_mv"
  else
    let rsw = (vbot - ve) / (id_ua * 1e-6)
    let ratio = (vt - ve) / dvbe
    echo "s_t_mv_code$&c = $&node_mv"
    echo "s_a_code$&c = $&ratio"
    echo "s_vbe_mv_code$&c = $&vbe_mv"
    echo "s_ip_ua_code$&c = $&ip_ua"
    echo "s_rsw_ohm_code$&c = $&rsw"
    echo "s_vp_mv_code$&c = $&vp_mv"
    echo "s_vn_mv_code$&c = $&vn_mv"
  end
  let run = run + 1
end

* trim DAC weights in steps of the mean code, and its carries
* A carry is the step from code 2^k - 1 to 2^k, built from the single-bit weights.
let a_0 = $a_x_0
let a_63 = $a_x_63
let a_64 = $a_x_64
let a_127 = $a_x_127
let dac_step = (a_127 - a_0) / 127
let dac_step_pct = dac_step / a_64 * 100
compose weights values $a_x_1 $a_x_2 $a_x_4 $a_x_8 $a_x_16 $a_x_32 $a_x_64
let weights = (weights - a_0) / dac_step
let below = 0
let carry_min = 1e3
foreach k 0 1 2 3 4 5 6
  let weight = weights[$k]
  echo "dac_steps_bit$k = $&weight"
  let carry = weight - below
  if carry < carry_min
    let carry_min = carry
  end
  let below = below + weight
end
let carry_63_64 = (a_64 - a_63) / dac_step
let range_low_pct = (a_0 / a_64 - 1) * 100
let range_high_pct = (a_127 / a_64 - 1) * 100
echo "dac_step_pct = $&dac_step_pct"
echo "dac_carry_min_steps = $&carry_min"
echo "dac_carry_63_64_steps = $&carry_63_64"
echo "trim_range_low_pct = $&range_low_pct"
echo "trim_range_high_pct = $&range_high_pct"
.endc
.end
