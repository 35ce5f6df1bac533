* Simulator options 4 x tighter than the whole-chain benches' own
* Only for the comparison that justifies benches/options.inc.
.option method=gear chgtol=2.5e-16 trtol=1.75 klu
.control
set xtrtol=1.75
.endc
