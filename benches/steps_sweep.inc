* Steps bench, sweep of readings

.control
save v(vdd) v(done) v(index) v(xvalue) v(timed_out)
echo "steps: sweep of $&sweep_readings readings"

* run until the index has counted the last done
* Start from rest (uic), because every source is at 0 V at t = 0.
let last = sweep_readings - 0.5
stop when v(index) > $&last
tran 50n $&sweep_end uic
let n = length(time) - 1
let half = v(vdd)[n] / 2

* X of each reading and its time-out flag as done rises
* A failed measure leaves x at half a code, which the bench rejects.
let failures = 0
let timeouts = 0
let t_before = 0
let r = 1
while r <= sweep_readings
  let t_done = -1
  let x_done = 0.5
  let out_done = 0
  meas tran t_done when v(done)=half rise=$&r
  meas tran x_done find v(xvalue) at=$&t_done
  meas tran out_done find v(timed_out) at=$&t_done
  let failures = failures + (t_done le t_before)
  let timeouts = timeouts + (out_done gt half)
  let t_before = t_done
  echo "x_step_$&r = $&x_done"
  let r = r + 1
end
let end_us = time[n] * 1e6

echo "sweep_failures = $&failures"
echo "sweep_timeouts = $&timeouts"
echo "end_us = $&end_us"
rusage all
.endc
