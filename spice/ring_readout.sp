* Ring period counter and tap read gates

* Only time_tb still places this readout. The chain's period counter is in the
* logic, and the taps go to the logic directly.

* kit cells with the junctions and wiring of their layouts
.include $ROOT/build/kit/readout_cells.spice

.subckt ring_readout p4 p3 p2 p1 p0 window rst read r7 r6 r5 r4 r3 r2 r1 r0
+ t4 t3 t2 t1 t0 vdd vss

* clear while the ring is in reset
xclr rst vss vss vdd vdd clear_b ext_inv_1

* count rises of p0, each bit clocked by the falling edge of the one below
xq0 p0    q0_b clear_b vss vss vdd vdd q0 q0_b ext_dfrbp_1
xq1 q0_b  q1_b clear_b vss vss vdd vdd q1 q1_b ext_dfrbp_1
xq2 q1_b  q2_b clear_b vss vss vdd vdd q2 q2_b ext_dfrbp_1
xq3 q2_b  q3_b clear_b vss vss vdd vdd q3 q3_b ext_dfrbp_1
xq4 q3_b  q4_b clear_b vss vss vdd vdd q4 q4_b ext_dfrbp_1
xq5 q4_b  q5_b clear_b vss vss vdd vdd q5 q5_b ext_dfrbp_1
xq6 q5_b  q6_b clear_b vss vss vdd vdd q6 q6_b ext_dfrbp_1
xq7 q6_b  q7_b clear_b vss vss vdd vdd q7 q7_b ext_dfrbp_1

* open the outputs only while read is high and the window is closed
* The logic's inputs are XSPICE bridges, and a ring edge through a bridge
* multiplies the simulator's timepoints, so no edge may pass while the ring runs.
xshow window read vss vss vdd vdd show ext_and2b_1

* gate the count
xr0 q0 show vss vss vdd vdd r0 ext_and2_1
xr1 q1 show vss vss vdd vdd r1 ext_and2_1
xr2 q2 show vss vss vdd vdd r2 ext_and2_1
xr3 q3 show vss vss vdd vdd r3 ext_and2_1
xr4 q4 show vss vss vdd vdd r4 ext_and2_1
xr5 q5 show vss vss vdd vdd r5 ext_and2_1
xr6 q6 show vss vss vdd vdd r6 ext_and2_1
xr7 q7 show vss vss vdd vdd r7 ext_and2_1

* gate the taps
xt0 p0 show vss vss vdd vdd t0 ext_and2_1
xt1 p1 show vss vss vdd vdd t1 ext_and2_1
xt2 p2 show vss vss vdd vdd t2 ext_and2_1
xt3 p3 show vss vss vdd vdd t3 ext_and2_1
xt4 p4 show vss vss vdd vdd t4 ext_and2_1

* estimated wiring of the counter beside the ring
cwp0 p0 vss 3f
cwq0 q0 vss 2f
cwq0b q0_b vss 3f
cwq1 q1 vss 2f
cwq1b q1_b vss 3f
cwq2 q2 vss 2f
cwq2b q2_b vss 3f
cwq3 q3 vss 2f
cwq3b q3_b vss 3f
cwq4 q4 vss 2f
cwq4b q4_b vss 3f
cwq5 q5 vss 2f
cwq5b q5_b vss 3f
cwq6 q6 vss 2f
cwq6b q6_b vss 3f
cwq7 q7 vss 2f
cwq7b q7_b vss 3f

.ends ring_readout
