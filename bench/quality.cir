* quality testbench body, shared with the cases at other codes
.include $ROOT/cells/leef_cccii1.spice
.include $ROOT/cells/leef_cccii2.spice
.include $ROOT/cells/leef_cccii3.spice
.include $ROOT/cells/leef_core.spice
.include $ROOT/bench/fixture.spice

* The band-pass response comes from one short current pulse, not from an AC sweep, because an AC
* sweep needs ngspice's DC solve of the running state, which at Q = 4 failed at every corner after
* small changes to the conveyors. The filter starts from a supply ramp and an enable edge, as in
* the thd deck. Times follow the filter's speed, which goes as fsel + 1 (tscale is 1 at fsel = 5),
* and the post script fits the response between f0/2 and 2 f0 (Design failures, section Pulse
* response of the quality deck).
.param tscale = {6 / (fsel + 1)}
.param pulse_at = {1.5u + 4.5u * tscale}
.param pulse_width = {20n * tscale}
.param record_end = {pulse_at + 2u * tscale}
.param step_max = {min(1n * tscale, 2n)}
.param pulse_peak = {0.125 * 1.6u * (fsel + 1) / 6}

vsup vdd 0 pwl(0 0 1u {vdd})
vsupd vddd 0 pwl(0 0 1u {vddd})
vsupl vdl 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 1.5u 0 1.501u {vddd})

* a triangle of Io1/8 peak; vsrc reads the current that reaches the source impedance
xa vdd vddd 0 ina lpa bpa hpa vga en leef_tb fsel={fsel} qsel={qsel} gsel={gsel}
isa 0 sp pwl(0 0 {pulse_at} 0 {pulse_at + pulse_width / 2} {pulse_peak} {pulse_at + pulse_width} 0)
vsrc sp sa 0
xsa ina vga sa 0 leef_tb_source
xla lpa vga vdl 0 leef_tb_load
xba bpa vga vdl 0 leef_tb_load
xha hpa vga vdl 0 leef_tb_load

.option method=gear
.csparam record_end = {record_end}
.csparam step_max = {step_max}
.csparam pulse_at = {pulse_at}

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
