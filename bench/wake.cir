* wake testbench body, shared with the cases at other codes
.include $ROOT/cells/leef_cccii1.spice
.include $ROOT/cells/leef_cccii2.spice
.include $ROOT/cells/leef_cccii3.spice
.include $ROOT/cells/leef_core.spice
.include $ROOT/bench/fixture.spice

vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
vsupl vdl 0 {vdd}
.param cycle_stop = {wake_stop + cycle_low + cycle_high}
* en rises at 0.2 us, falls at wake_stop for cycle_low and rises again, which only the second run
* reaches. One pulse source does it, because a second source in series left the power-down
* operating point unsolved. cycle_high must stay below wake_stop - 0.2 us, the pulse width.
ven en 0 pulse(0 {vddd} 0.2u 1n 1n {wake_stop - 0.2u - 1n} {wake_stop + cycle_low - 0.2u + 1n})

* Io1 at the bench temperature is 1.6 uA x (fsel + 1)/6 x T/300.15 K. The input holds its level through the wake
* and reverses with a 1 ns edge at step_at, while the filter runs.
xa vdd vddd 0 ina lpa bpa hpa vga en leef_tb fsel={fsel} qsel={qsel} gsel={gsel}
bsa 0 sa i = v(polarity) * v(step) * 0.25 * 1.6u * {(fsel + 1) / 6} * (temper + 273.15) / 300.15
vpolarity polarity 0 1
vstep step 0 pwl(0 1 {step_at} 1 {step_at + 1e-9} -1)
xsa ina vga sa 0 leef_tb_source
xla lpa vga vdl 0 leef_tb_load
xba bpa vga vdl 0 leef_tb_load
xha hpa vga vdl 0 leef_tb_load

* en is low at t = 0, so the operating point is the power-down state
.include $ROOT/bench/start_off.spice
* The power-down point solves on the sparse solver with its plain first iteration. KLU leaves it
* unsolved at typical, and so does gmin stepping straight away (noopiter) since the PTAT core went
* to 4:32 (Design failures, sections Power-down operating point of the wake deck at typical and
* Low-pass THD over mismatch samples).
.option method=gear sparse
.csparam wake_stop = {wake_stop}
.csparam cycle_stop = {cycle_stop}

.control
set num_threads=1
tran 2n $&wake_stop
let lp_pos = i(v.xla.vm)
let iin_dc_ua = i(v.xsa.vm)[0] * 1e6
let vgnd_v = v(vga)[length(time) - 1]
echo "iin_dc_ua = $&iin_dc_ua"
echo "vgnd_v = $&vgnd_v"
set wr_singlescale
set wr_vecnames
wrdata wake_pos.txt lp_pos
set vce_file = wake_vce_pos.txt
.include $ROOT/bench/wake_vce.spice

* the other input polarity, then en 1, 0, 1 with the input held
alter vpolarity dc = -1
tran 2n $&cycle_stop
let lp_neg = i(v.xla.vm)
wrdata wake_neg.txt lp_neg
set vce_file = wake_vce_neg.txt
.include $ROOT/bench/wake_vce.spice

* The flattened netlist, against which the post script checks the Vce list device by device.
listing e > wake_listing.txt
.endc
