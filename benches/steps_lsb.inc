* Steps bench, reading for the LSB

.control
save v(vdd) v(mode_s) v(timed_out) v(ramp_rst_b) v(xtime.ramp) v(xtime.tinp) v(xtime.tinn)
+ v(xtime.window) v(p0) v(xvalue)
echo "steps: reading for the LSB"

* run through the X conversion, then one clk cycle more so that x has settled
* Start from rest (uic), because every source is at 0 V at t = 0.
stop when v(mode_s) > 0.8
tran 50n 40u uic
let n = length(time) - 1
let t_stop = time[n] + 250n
delete all
stop when time > $&t_stop
resume
let n = length(time) - 1
let half = v(vdd)[n] / 2

* X conversion: ramp release, both trips and the ring in its window
let t_first = -1
let t_release = -1
let t_trip_p = -1
let t_trip_n = -1
let t_open = -1
let t_ring_a = -1
let t_ring_b = -1
meas tran t_first when v(ramp_rst_b)=half fall=1
meas tran t_release when v(ramp_rst_b)=half fall=2
meas tran t_trip_p when v(xtime.tinp)=half rise=1 from=$&t_release
meas tran t_trip_n when v(xtime.tinn)=half rise=1 from=$&t_release
meas tran t_open when v(xtime.window)=half rise=1 from=$&t_release
meas tran t_ring_a when v(p0)=half rise=2 from=$&t_open
meas tran t_ring_b when v(p0)=half rise=7 from=$&t_open
let failures = (t_first lt 0) + (t_release le t_first) + (t_trip_p lt t_release) + (t_trip_n lt t_release)
let failures = failures + (t_open lt t_release) + (t_ring_a lt t_open) + (t_ring_b le t_ring_a)

* ramp slope across the two trips, and the stage delay from five ring periods
let ramp_p = 0
let ramp_n = 0
meas tran ramp_p find v(xtime.ramp) at=$&t_trip_p
meas tran ramp_n find v(xtime.ramp) at=$&t_trip_n
let slope = (ramp_n - ramp_p) / (t_trip_n - t_trip_p)
let tau = (t_ring_b - t_ring_a) / 50
let lsb_mv = slope * tau * 1e3
let tau_ns = tau * 1e9
let slope_v_us = slope * 1e-6

* offset injection N from the Z window, as the reading bench takes it
let z_open = -1
let z_close = -1
let z_first = -1
meas tran z_open when v(xtime.window)=half rise=1 from=$&t_first
meas tran z_close when v(xtime.window)=half fall=1 from=$&z_open
meas tran z_first when v(p0)=half rise=1 from=$&z_open
let failures = failures + (z_open lt t_first) + (z_close lt z_open) + (z_first lt z_open) + (z_close gt t_release)
let n_offset = 1 + (z_close - z_first) / tau

let timeout_seen = v(timed_out)[n] gt half
let x_probe = v(xvalue)[n]
let conversion_us = (t_release - t_first) * 1e6
let end_us = time[n] * 1e6

echo "lsb_failures = $&failures"
echo "timeout_seen = $&timeout_seen"
echo "lsb_mv = $&lsb_mv"
echo "tau_ns = $&tau_ns"
echo "slope_v_us = $&slope_v_us"
echo "n_offset = $&n_offset"
echo "x_probe = $&x_probe"
echo "conversion_us = $&conversion_us"
echo "end_us = $&end_us"
rusage all
.endc
