* begonia_logic as RTL in d_cosim, with the port list of the mapped netlist

.subckt begonia_logic clk en start trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 cal
+ expected15 expected14 expected13 expected12 expected11 expected10 expected9 expected8
+ expected7 expected6 expected5 expected4 expected3 expected2 expected1 expected0
+ phase4 phase3 phase2 phase1 phase0 tinp tinn sign
+ x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0
+ s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0
+ z11 z10 z9 z8 z7 z6 z5 z4 z3 z2 z1 z0
+ done trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal_done timed_out
+ pd track ramp_rst zero mode_x mode_s ring_rst vdd vss

* bridge and cosim timing is set here, never left at the XSPICE defaults
* Every input, p0 among them, takes one threshold at vdd/2. A bridge with a band
* would show the period counter 0 to x and x to 1 as two rises on every p0 rise.
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p input_load=1f)
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/begonia_logic.vvp"] delay=300p

ain [clk en start trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 cal
+ expected15 expected14 expected13 expected12 expected11 expected10 expected9 expected8
+ expected7 expected6 expected5 expected4 expected3 expected2 expected1 expected0
+ phase4 phase3 phase2 phase1 phase0 tinp tinn sign]
+ [d_clk d_en d_start d_ti6 d_ti5 d_ti4 d_ti3 d_ti2 d_ti1 d_ti0 d_cal
+ d_e15 d_e14 d_e13 d_e12 d_e11 d_e10 d_e9 d_e8 d_e7 d_e6 d_e5 d_e4 d_e3 d_e2 d_e1 d_e0
+ d_p4 d_p3 d_p2 d_p1 d_p0 d_tinp d_tinn d_sign] logic_in

alogic [d_clk d_en d_start d_ti6 d_ti5 d_ti4 d_ti3 d_ti2 d_ti1 d_ti0 d_cal
+ d_e15 d_e14 d_e13 d_e12 d_e11 d_e10 d_e9 d_e8 d_e7 d_e6 d_e5 d_e4 d_e3 d_e2 d_e1 d_e0
+ d_p4 d_p3 d_p2 d_p1 d_p0 d_tinp d_tinn d_sign]
+ [d_x12 d_x11 d_x10 d_x9 d_x8 d_x7 d_x6 d_x5 d_x4 d_x3 d_x2 d_x1 d_x0
+ d_s11 d_s10 d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0
+ d_z11 d_z10 d_z9 d_z8 d_z7 d_z6 d_z5 d_z4 d_z3 d_z2 d_z1 d_z0
+ d_done d_tr6 d_tr5 d_tr4 d_tr3 d_tr2 d_tr1 d_tr0 d_cal_done d_timed_out
+ d_pd d_track d_ramp_rst d_zero d_mode_x d_mode_s d_ring_rst] logic_rtl

aout [d_x12 d_x11 d_x10 d_x9 d_x8 d_x7 d_x6 d_x5 d_x4 d_x3 d_x2 d_x1 d_x0
+ d_s11 d_s10 d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0
+ d_z11 d_z10 d_z9 d_z8 d_z7 d_z6 d_z5 d_z4 d_z3 d_z2 d_z1 d_z0
+ d_done d_tr6 d_tr5 d_tr4 d_tr3 d_tr2 d_tr1 d_tr0 d_cal_done d_timed_out
+ d_pd d_track d_ramp_rst d_zero d_mode_x d_mode_s d_ring_rst]
+ [x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0
+ s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0
+ z11 z10 z9 z8 z7 z6 z5 z4 z3 z2 z1 z0
+ done trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal_done timed_out
+ pd track ramp_rst zero mode_x mode_s ring_rst] logic_out

.ends begonia_logic
