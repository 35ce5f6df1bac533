* Simulator options of the whole-chain benches
* Gear integration, because trapezoidal integration rang on the mirror currents.
* chgtol is cut from the default 1e-14 C to 1e-16 C. At 1e-14 a whole delay
* line of the offset injection switched in one timestep, and at 1e-15 the
* window of the offset injection came out 0.13 to 0.15 stage delays long.
* ngspice cuts trtol to 1 when XSPICE devices are present. xtrtol would raise it
* again, but xtrtol 4 and 5 failed the comparison with a 4 x tighter run (design
* notes).
.option method=gear chgtol=1e-16 klu
