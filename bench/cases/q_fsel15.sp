LEEF case: Q at Ib1/Ia1 = 1 and 4, fsel = 15
.param fsel=15 qsel=0 gsel=0
.include $ROOT/bench/quality.cir
.end
