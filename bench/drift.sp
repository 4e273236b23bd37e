LEEF drift: f0 of the BP peak at -40, 27 and 85 C, 10 MHz setting
.include $ROOT/cells/leef_cccii1.spice
.include $ROOT/cells/leef_cccii2.spice
.include $ROOT/cells/leef_cccii3.spice
.include $ROOT/cells/leef_core.spice
.include $ROOT/bench/fixture.spice

.param fsel=5 qsel=0 gsel=0
.include $ROOT/bench/pulse.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let quiet_from = pulse_at - 0.5u

* one wake and pulse at each temperature
option temp=27
save v.xba.vm#branch vsrc#branch v.xsa.vm#branch vga
tran $&step_max $&record_end 0 $&step_max uic
meas tran iin_avg avg i(v.xsa.vm) from=$&quiet_from to=$&pulse_at
meas tran vgnd_v find v(vga) at=$&pulse_at
let iin_dc_ua = iin_avg * 1e6
echo "iin_dc_ua = $&iin_dc_ua"
let bp_27 = v.xba.vm#branch
let src_27 = vsrc#branch
wrdata drift_27.txt bp_27 src_27

option temp=-40
save v.xba.vm#branch vsrc#branch vga
tran $&step_max $&record_end 0 $&step_max uic
meas tran vgnd_m40_v find v(vga) at=$&pulse_at
let bp_m40 = v.xba.vm#branch
let src_m40 = vsrc#branch
wrdata drift_m40.txt bp_m40 src_m40

option temp=85
save v.xba.vm#branch vsrc#branch vga
tran $&step_max $&record_end 0 $&step_max uic
meas tran vgnd_85_v find v(vga) at=$&pulse_at
let bp_85 = v.xba.vm#branch
let src_85 = vsrc#branch
wrdata drift_85.txt bp_85 src_85
.endc
.end
