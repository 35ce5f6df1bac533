* Count enable and two-bit ripple prescaler on ring_clk, in kit cells

.subckt ring_prescaler ring_clk window count_clear read count_en prescale1 prescale0_read vdd vss

* clear from the logic, active low at the flops
xclr count_clear vss vss vdd vdd clear_b sky130_fd_sc_hd__inv_1

* register the window on the ring clock; it also keeps the ring running
xen ring_clk window clear_b vss vss vdd vdd count_en sky130_fd_sc_hd__dfrtp_1

* first bit toggles on each counted edge
xt0 prescale0 count_en vss vss vdd vdd toggle0 sky130_fd_sc_hd__xor2_1
xp0 ring_clk toggle0 clear_b vss vss vdd vdd prescale0 sky130_fd_sc_hd__dfrtp_1

* second bit ripples off the falling edge of the first
xi1 prescale1 vss vss vdd vdd prescale1_b sky130_fd_sc_hd__inv_1
xp1 prescale0 prescale1_b clear_b vss vss vdd vdd prescale1 sky130_fd_sc_hd__dfrtn_1

* show the first bit only when the logic reads it, so that it does not
* toggle the logic's input at the ring rate
xrd prescale0 read vss vss vdd vdd prescale0_read sky130_fd_sc_hd__and2_1

.ends ring_prescaler
