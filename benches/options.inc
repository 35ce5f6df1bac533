* Simulator options of the whole-chain benches
* Gear integration, because trapezoidal integration rang on the mirror currents.
* chgtol is cut from the default 1e-14 C to 1e-15 C. At 1e-14 a whole delay
* line of the offset injection switched in one timestep, and the period
* counter's flops changed state between clock edges.
.option method=gear chgtol=1e-15 klu

* Keep trtol at 7 for the XSPICE devices, which would otherwise force 1 on the
* whole circuit and double the ring's timepoints. Checked against a run at
* 4 x tighter chgtol and trtol at tt, ss_cold and ff_hot (design notes).
.control
set xtrtol=7
.endc
