* Simulator options of the whole-chain benches
* Gear integration, because trapezoidal integration rang on the mirror currents.
* chgtol is cut from the default 1e-14 C to 1e-16 C. At 1e-14 a whole delay
* line of the offset injection switched in one timestep, and at 1e-15 the
* offset injection's window came out 0.13 to 0.15 tau long (design notes).
* ngspice sets trtol to 1 when XSPICE devices are present; xtrtol sets it to 5,
* which agrees with a run at 4 x tighter tolerances (design notes).
.option method=gear chgtol=1e-16 klu
.control
set xtrtol=5
.endc
