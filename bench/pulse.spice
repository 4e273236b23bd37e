* LEEF pulse-response testbench: the filter woken from a supply ramp, one short current pulse at its input

* The band-pass response comes from one short current pulse, not from an AC sweep, because an AC
* sweep needs ngspice's DC solve of the running state, which failed at Q = 4 and at fast_cold after
* small changes to the conveyors. The filter starts from a supply ramp and an enable edge, as in
* the thd deck. Times follow the filter's speed, which goes as fsel + 1 (tscale is 1 at fsel = 5)
* (Design failures, section Pulse response of the quality and drift decks).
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
