* Steps bench circuit

.param t_enable=2u
.param cm_v=0.6
.include $ROOT/benches/options.inc
.include $ROOT/spice/control_buffers.sp
.include $ROOT/spice/time_path.sp
.include $ROOT/spice/logic_cosim.sp
.include $ROOT/benches/host.inc
.include $ROOT/benches/clk.inc

* logic and time path without the front end, so that the bench drives vp and vn
xlogic clk en start lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ p4 p3 p2 p1 p0 tinp tinn sign
+ x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0
+ s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0
+ z11 z10 z9 z8 z7 z6 z5 z4 z3 z2 z1 z0
+ done tr6 tr5 tr4 tr3 tr2 tr1 tr0 cal_done timed_out
+ pd track ramp_rst zero mode_x mode_s ring_rst vdd 0 begonia_logic
xbuf pd track ramp_rst zero mode_x mode_s ring_rst lo lo lo lo lo lo lo
+ pd_b track_b ramp_rst_b zero_b mode_x_b mode_s_b ring_rst_b t6 t5 t4 t3 t2 t1 t0 vdd 0 control_buffers
xbias pd_b ib_amp ib_ramp ib_cmpp ib_cmpn ib_ring vdd 0 bias
xtime pd_b track_b ramp_rst_b zero_b ring_rst_b ib_ramp ib_cmpp ib_cmpn ib_ring vp vn
+ tinp tinn sign p4 p3 p2 p1 p0 vdd 0 time_path

* amplifier bias input as the PTAT amplifier presents it
xlamp ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* next reading starts as the last one ends, and readings done are counted
* Start and the count follow done by 60 ns. Switching them on the clk edge that
* raises done stopped the solver at the clk corner 5 ns after that edge
* (timestep too small), once in 5 to 38 readings.
.model step_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=60n fall_delay=60n)
.model start_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n input_load=1f)
astepin [done] [d_done] step_in
astartout [d_done] [start_src] start_out
xbst start_src 0 0 host host start sky130_fd_sc_hd__buf_2

* Count with XSPICE toggle flops, because a second Icarus design fails to load
* beside the logic's in the same ngspice run.
.model step_bit d_tff(clk_delay=100p set_delay=100p reset_delay=100p ic=0 rise_delay=100p fall_delay=100p)
.model step_high d_pullup(load=0)
.model step_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n input_load=1f)
astephigh d_high step_high
astep0 d_high d_done NULL NULL d_i0 d_i0_b step_bit
astep1 d_high d_i0_b NULL NULL d_i1 d_i1_b step_bit
astep2 d_high d_i1_b NULL NULL d_i2 d_i2_b step_bit
astep3 d_high d_i2_b NULL NULL d_i3 d_i3_b step_bit
astep4 d_high d_i3_b NULL NULL d_i4 d_i4_b step_bit
astep5 d_high d_i4_b NULL NULL d_i5 d_i5_b step_bit
astepout [d_i5 d_i4 d_i3 d_i2 d_i1 d_i0] [i5 i4 i3 i2 i1 i0] step_out
bindex index 0 v = 32 * v(i5) + 16 * v(i4) + 8 * v(i3) + 4 * v(i2) + 2 * v(i1) + v(i0)

* input pair through the front end's 140 kohm
* The pair sits at 0.6 V, where the X pair crosses zero in the chain. vp - vn is
* diff_start in the first reading and grows by diff_step a reading.
bvp vp_src 0 v = cm_v + (diff_start + diff_step * v(index)) / 2
bvn vn_src 0 v = cm_v - (diff_start + diff_step * v(index)) / 2
rvp vp_src vp 140k
rvn vn_src vn 140k

* X of the last reading as one value
bx xvalue 0 v = (v(x0) + 2 * v(x1) + 4 * v(x2) + 8 * v(x3) + 16 * v(x4) + 32 * v(x5) + 64 * v(x6)
+ + 128 * v(x7) + 256 * v(x8) + 512 * v(x9) + 1024 * v(x10) + 2048 * v(x11) - 4096 * v(x12)) / {vdd}
