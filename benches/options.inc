* Simulator options of the whole-chain benches
* Gear integration, because trapezoidal integration rang on the mirror currents.
* chgtol is cut from the default 1e-14 C to 1e-16 C. At 1e-14 a whole delay
* line of the offset injection switched in one timestep, and at 1e-15 the kit
* flops of the period counter, whose netlists carry no junction areas, changed
* state between clock edges and counts came out whole ring periods off.
.option method=gear chgtol=1e-16 klu
