* Ramp, comparators and the time-to-count path

.subckt time_path pd_b track_b ramp_rst_b zero_b ring_rst_b
+ ib_ramp ib_cmpp ib_cmpn ib_ring vp vn
+ tinp_o tinn_o sign_o p4 p3 p2 p1 p0 vdd vss

* ramp and the two threshold comparators
xramp pd_b ib_ramp ramp_rst_b ramp vdd vss vtc_ramp
xcmpp pd_b ib_cmpp vp ramp track_b tinp vdd vss vtc_comp
xcmpn pd_b ib_cmpn vn ramp track_b tinn vdd vss vtc_comp

* order, offset injection and ring
xtcmp tinp tinn ring_rst_b sign vdd vss tcomp
xctoi pd_b tinp tinn zero_b vbn vbp window vdd vss ctoi
xgro  window ring_rst_b ib_ring vbn vbp p4 p3 p2 p1 p0 vdd vss gro

* estimated wiring of the taps to the logic
cwp4 p4 vss 3f
cwp3 p3 vss 3f
cwp2 p2 vss 3f
cwp1 p1 vss 3f
cwp0 p0 vss 3f

* outputs to the logic
xotp tinp     vss vss vdd vdd tinp_o     sky130_fd_sc_hd__buf_1
xotn tinn     vss vss vdd vdd tinn_o     sky130_fd_sc_hd__buf_1
xosg sign     vss vss vdd vdd sign_o     sky130_fd_sc_hd__buf_1

.ends time_path
