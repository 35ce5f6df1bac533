* Simulator options 4 x tighter than the whole-chain benches' own
* Only for the comparison that checks benches/options.inc. trtol below 1 is
* set directly, because xtrtol takes whole numbers only.
.option method=gear chgtol=2.5e-17 trtol=0.25 klu
