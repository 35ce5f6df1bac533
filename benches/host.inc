* Supply and host pins

* supply with its source resistance
vsup vsrc 0 pwl(0 0 0.5u {vdd})
rsup vsrc vdd 1
csup vdd 0 100p

* en at t_enable and the tied-low pins through kit buffers
vhost host 0 pwl(0 0 0.5u {vdd})
ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {vdd})
xben en_src 0 0 host host en sky130_fd_sc_hd__buf_2
xblo 0 0 0 host host lo sky130_fd_sc_hd__buf_1
