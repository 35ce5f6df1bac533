* Supply and host pins

* supply with its source resistance
vsup vsrc 0 pwl(0 0 0.5u {vdd})
rsup vsrc vdd 1
csup vdd 0 100p

* host pins through kit buffers: clk 4 MHz from 0.5 us, en at t_enable
vhost host 0 pwl(0 0 0.5u {vdd})
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 124n 250n)
ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {vdd})
xbclk clk_src 0 0 host host clk sky130_fd_sc_hd__buf_2
xben en_src 0 0 host host en sky130_fd_sc_hd__buf_2
xblo 0 0 0 host host lo sky130_fd_sc_hd__buf_1
