LEEF quality: Q from the BP response at Ib1/Ia1 = 1 and 4, 10 MHz setting
.param fsel=5 qsel=0 gsel=0
.include $ROOT/bench/quality.cir
.end
