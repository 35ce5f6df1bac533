* Ramp, comparators and the time-to-count path

.subckt time_path pd_b track_b ramp_rst_b zero_b ring_rst_b count_clear
+ ib_ramp ib_cmpp ib_cmpn ib_ring vp vn
+ tinp_o tinn_o sign_o prescale1 prescale0_read vdd vss

* ramp and the two threshold comparators
xramp pd_b ib_ramp ramp_rst_b ramp vdd vss vtc_ramp
xcmpp pd_b ib_cmpp vp ramp track_b tinp vdd vss vtc_comp
xcmpn pd_b ib_cmpn vn ramp track_b tinn vdd vss vtc_comp

* order, offset injection and ring
xtcmp tinp tinn ring_rst_b sign vdd vss tcomp
xctoi tinp tinn zero_b vbn vbp window vdd vss ctoi
xor   window count_en vss vss vdd vdd ring_en sky130_fd_sc_hd__or2_1
xgro  ring_en ring_rst_b ib_ring vbn vbp ring_clk vdd vss gro
xpre  ring_clk window count_clear ring_rst_b count_en prescale1 prescale0_read vdd vss ring_prescaler

* outputs to the logic
xotp tinp     vss vss vdd vdd tinp_o     sky130_fd_sc_hd__buf_1
xotn tinn     vss vss vdd vdd tinn_o     sky130_fd_sc_hd__buf_1
xosg sign     vss vss vdd vdd sign_o     sky130_fd_sc_hd__buf_1

.ends time_path
