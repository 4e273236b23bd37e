LEEF case: running operating point from the starts of the testbenches
.param fsel=5 qsel=0 gsel=0
.include $ROOT/bench/start.spice
.include $ROOT/bench/cases/op.cir
.end
