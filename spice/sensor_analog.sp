* begonia-therm analog top

.subckt sensor_analog pd track ramp_rst zero mode_x mode_s ring_rst
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ tinp tinn sign p4 p3 p2 p1 p0 vdd vss

xbuf pd track ramp_rst zero mode_x mode_s ring_rst trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ pd_b track_b ramp_rst_b zero_b mode_x_b mode_s_b ring_rst_b
+ trim6_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b vdd vss control_buffers

* reference and PTAT front end
xbias pd_b ib_amp ib_ramp ib_cmpp ib_cmpn ib_ring vdd vss bias
xamp  pd_b ib_amp sense_b sense_a pg vdd vss ptat_amp
xfe   pd_b pg sense_a sense_b trim6_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b
+     mode_x_b mode_s_b vp vn vdd vss frontend

* time path and ring taps
xtime pd_b track_b ramp_rst_b zero_b ring_rst_b ib_ramp ib_cmpp ib_cmpn ib_ring vp vn
+ tinp tinn sign p4 p3 p2 p1 p0 vdd vss time_path

.ends sensor_analog
