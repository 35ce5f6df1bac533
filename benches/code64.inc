* Trim code 64 from the host
xbt6 host 0 0 host host trim_in6 sky130_fd_sc_hd__buf_1
xbt5 0 0 0 host host trim_in5 sky130_fd_sc_hd__buf_1
xbt4 0 0 0 host host trim_in4 sky130_fd_sc_hd__buf_1
xbt3 0 0 0 host host trim_in3 sky130_fd_sc_hd__buf_1
xbt2 0 0 0 host host trim_in2 sky130_fd_sc_hd__buf_1
xbt1 0 0 0 host host trim_in1 sky130_fd_sc_hd__buf_1
xbt0 0 0 0 host host trim_in0 sky130_fd_sc_hd__buf_1
