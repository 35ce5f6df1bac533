* begonia-therm analog top

.subckt sensor_analog pd track ramp_rst zero mode_x mode_s ring_rst count_en
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ tinp_o tinn_o sign_o window_o ring_clk_o vdd vss

* logic inputs through kit buffers
xbpd    pd       vss vss vdd vdd pd_b       sky130_fd_sc_hd__buf_2
xbtrack track    vss vss vdd vdd track_b    sky130_fd_sc_hd__buf_2
xbramp  ramp_rst vss vss vdd vdd ramp_rst_b sky130_fd_sc_hd__buf_2
xbzero  zero     vss vss vdd vdd zero_b     sky130_fd_sc_hd__buf_2
xbmx    mode_x   vss vss vdd vdd mode_x_b   sky130_fd_sc_hd__buf_2
xbms    mode_s   vss vss vdd vdd mode_s_b   sky130_fd_sc_hd__buf_2
xbrr    ring_rst vss vss vdd vdd ring_rst_b sky130_fd_sc_hd__buf_2
xbt6    trim6    vss vss vdd vdd trim6_b    sky130_fd_sc_hd__buf_1
xbt5    trim5    vss vss vdd vdd trim5_b    sky130_fd_sc_hd__buf_1
xbt4    trim4    vss vss vdd vdd trim4_b    sky130_fd_sc_hd__buf_1
xbt3    trim3    vss vss vdd vdd trim3_b    sky130_fd_sc_hd__buf_1
xbt2    trim2    vss vss vdd vdd trim2_b    sky130_fd_sc_hd__buf_1
xbt1    trim1    vss vss vdd vdd trim1_b    sky130_fd_sc_hd__buf_1
xbt0    trim0    vss vss vdd vdd trim0_b    sky130_fd_sc_hd__buf_1

* reference and PTAT front end
xbias pd_b ib_amp ib_ramp ib_cmpp ib_cmpn ib_ring vdd vss bias
xamp  pd_b ib_amp sense_b sense_a pg vdd vss ptat_amp
xfe   pd_b pg sense_a sense_b trim6_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b
+     mode_x_b mode_s_b vp vn vdd vss frontend

* ramp and the two threshold comparators
xramp pd_b ib_ramp ramp_rst_b ramp vdd vss vtc_ramp
xcmpp pd_b ib_cmpp vp ramp track_b tinp vdd vss vtc_comp
xcmpn pd_b ib_cmpn vn ramp track_b tinn vdd vss vtc_comp

* time path: order, offset injection, ring
xtcmp tinp tinn ring_rst_b sign vdd vss tcomp
xctoi tinp tinn zero_b vbn vbp window vdd vss ctoi
xor   window count_en vss vss vdd vdd ring_en sky130_fd_sc_hd__or2_1
xgro  ring_en ring_rst_b ib_ring vbn vbp ring_clk vdd vss gro

* outputs to the logic
xotp tinp     vss vss vdd vdd tinp_o     sky130_fd_sc_hd__buf_1
xotn tinn     vss vss vdd vdd tinn_o     sky130_fd_sc_hd__buf_1
xosg sign     vss vss vdd vdd sign_o     sky130_fd_sc_hd__buf_1
xowi window   vss vss vdd vdd window_o   sky130_fd_sc_hd__buf_1
xorc ring_clk vss vss vdd vdd ring_clk_o sky130_fd_sc_hd__buf_2

.ends sensor_analog
