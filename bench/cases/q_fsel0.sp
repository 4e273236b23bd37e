LEEF case: Q at Ib1/Ia1 = 1 and 4, fsel = 0
.param fsel=0 qsel=0 gsel=0
.include $ROOT/bench/quality.cir
.end
