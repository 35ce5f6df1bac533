* Simulator options of the whole-chain benches
* Gear integration, because trapezoidal integration rang on the mirror currents.
* chgtol is cut from the default 1e-14 C to 1e-16 C. At 1e-14 a whole delay
* line of the offset injection switched in one timestep, and at 1e-15, with
* trtol kept at 7 for the XSPICE devices, the period counter's flops changed
* state between clock edges (design notes).
.option method=gear chgtol=1e-16 klu
