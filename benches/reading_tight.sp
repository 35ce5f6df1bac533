begonia-therm reading at code 64, 4 x tighter tolerances

.param t_enable=2u
.include $ROOT/benches/options_tight.inc
.include $ROOT/benches/macro_rtl.inc
.include $ROOT/benches/host.inc
.include $ROOT/benches/clk.inc
.include $ROOT/benches/code64.inc
.include $ROOT/benches/reading.inc

.end
