* begonia-therm macro: analog top and logic
* The deck includes one definition of begonia_logic: the RTL in d_cosim
* (logic_cosim.sp) or the mapped kit cells (build/logic/begonia_logic.spice).

.subckt begonia_macro clk en start trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 cal
+ expected15 expected14 expected13 expected12 expected11 expected10 expected9 expected8
+ expected7 expected6 expected5 expected4 expected3 expected2 expected1 expected0
+ x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0
+ s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0
+ z11 z10 z9 z8 z7 z6 z5 z4 z3 z2 z1 z0
+ done trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal_done timed_out vdd vss

xlogic clk en start trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 cal
+ expected15 expected14 expected13 expected12 expected11 expected10 expected9 expected8
+ expected7 expected6 expected5 expected4 expected3 expected2 expected1 expected0
+ p4 p3 p2 p1 p0 tinp tinn sign
+ x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0
+ s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0
+ z11 z10 z9 z8 z7 z6 z5 z4 z3 z2 z1 z0
+ done trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal_done timed_out
+ pd track ramp_rst zero mode_x mode_s ring_rst vdd vss begonia_logic

xana pd track ramp_rst zero mode_x mode_s ring_rst
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ tinp tinn sign p4 p3 p2 p1 p0 vdd vss sensor_analog

.ends begonia_macro
