* Simulator options 4 x tighter than the whole-chain benches' own
* Only for the comparison that checks benches/options.inc.
.option method=gear chgtol=2.5e-17 klu
.control
set xtrtol=1.25
.endc
