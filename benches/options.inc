* Simulator options of the whole-chain benches
* Gear integration, because trapezoidal integration rang on the mirror currents.
* chgtol is cut from the default 1e-14 C to 1e-16 C. At 1e-14 a whole delay
* line of the offset injection switched in one timestep, and at 1e-15 the kit
* flops of the period counter, whose netlists carry no junction areas, changed
* state between clock edges and counts came out whole ring periods off.
* xtrtol keeps the analog truncation tolerance at 7, which XSPICE devices would
* force to 1, and bypass skips devices whose terminals did not move; both are
* compared against a run at 4 x tighter tolerances in the design notes.
.option method=gear chgtol=1e-16 klu bypass=1
.control
set xtrtol=7
.endc
