* Simulator options 4 x tighter than the whole-chain benches' own
* Only for the comparison that checks benches/options.inc.
.option method=gear chgtol=2.5e-17 trtol=0.25 klu
.control
set xtrtol=0.25
.endc
