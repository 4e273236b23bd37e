LEEF case: running operating point from a second, different set of starts
.param fsel=5 qsel=0 gsel=0
.include $ROOT/bench/cases/start_b.spice
.include $ROOT/bench/cases/op.cir
.end
