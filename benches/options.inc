* Simulator options of the whole-chain benches
* Gear integration, because trapezoidal integration rang on the mirror currents.
* chgtol is cut from 1e-14 to 1e-15 C: with the default, the charge of a 5 fF
* node fell under the truncation-error tolerance, and a whole delay line of the
* offset injection switched in one 2 ns step, so the Z window never opened.
.option method=gear chgtol=1e-15 klu bypass=1
.control
set xtrtol=7
.endc
