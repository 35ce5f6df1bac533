* Kit buffers from the logic to the analog blocks

.subckt control_buffers pd track ramp_rst zero mode_x mode_s ring_rst
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ pd_b track_b ramp_rst_b zero_b mode_x_b mode_s_b ring_rst_b
+ trim6_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b vdd vss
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
.ends control_buffers
