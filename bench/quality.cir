* quality testbench body, shared with the cases at other codes
.include $ROOT/cells/leef_cccii1.spice
.include $ROOT/cells/leef_cccii2.spice
.include $ROOT/cells/leef_cccii3.spice
.include $ROOT/cells/leef_core.spice
.include $ROOT/bench/fixture.spice

.include $ROOT/bench/pulse.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v.xba.vm#branch vsrc#branch v.xsa.vm#branch vga vsup#branch
let quiet_from = pulse_at - 0.5u
tran $&step_max $&record_end 0 $&step_max uic
meas tran iin_avg avg i(v.xsa.vm) from=$&quiet_from to=$&pulse_at
meas tran isup_avg avg i(vsup) from=$&quiet_from to=$&pulse_at
meas tran vgnd_v find v(vga) at=$&pulse_at
let iin_dc_ua = iin_avg * 1e6
let isup_ua = -isup_avg * 1e6
echo "iin_dc_ua = $&iin_dc_ua"
echo "isup_ua = $&isup_ua"
let bp_q1 = v.xba.vm#branch
let src_q1 = vsrc#branch
wrdata quality_q1.txt bp_q1 src_q1

* Ib1/Ia1 = 4: the deck is read again at qsel = 3, so the pins start at their new levels. The
* mismatch draws survive the reset.
alterparam qsel=3
reset
save v.xba.vm#branch vsrc#branch
tran $&step_max $&record_end 0 $&step_max uic
let bp_q4 = v.xba.vm#branch
let src_q4 = vsrc#branch
wrdata quality_q4.txt bp_q4 src_q4
.endc
