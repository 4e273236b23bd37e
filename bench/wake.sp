LEEF wake: LP settling after en rises from power-down, Q = 1, DC input of +0.25 Io1 and then -0.25 Io1, and a 1 ns input step while running
.param fsel=5 qsel=0 gsel=0 step_at=2u wake_stop=3u
.include $ROOT/bench/wake.cir
.end
