LEEF standby: supply current from vdd and vddd with en low
.include $ROOT/cells/leef_cccii1.spice
.include $ROOT/cells/leef_cccii2.spice
.include $ROOT/cells/leef_cccii3.spice
.include $ROOT/cells/leef_core.spice
.include $ROOT/bench/fixture.spice

.param fsel=5 qsel=0 gsel=0
vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
vsupl vdl 0 {vdd}
ven en 0 0

xa vdd vddd 0 ina lpa bpa hpa vga en leef_tb fsel={fsel} qsel={qsel} gsel={gsel}
isa 0 sa dc 0
xsa ina vga sa 0 leef_tb_source
xla lpa vga vdl 0 leef_tb_load
xba bpa vga vdl 0 leef_tb_load
xha hpa vga vdl 0 leef_tb_load

.include $ROOT/bench/start_off.spice
* The power-down point solves on the sparse solver by gmin stepping straight away: with the PTAT
* core at 4:32, KLU left it unsolved at fast_cold, 85 C (Design failures, section Low-pass THD over
* mismatch samples).
.option method=gear sparse noopiter

.control
set num_threads=1
tran 10n 1u
let isum = -(i(vsup) + i(vsupd))
meas tran iavg avg isum from=0.5u to=1u
meas tran ivdd avg i(vsup) from=0.5u to=1u
meas tran ivddd avg i(vsupd) from=0.5u to=1u
let idd_na = iavg * 1e9
let idd_vdd_na = -ivdd * 1e9
let idd_vddd_na = -ivddd * 1e9
let iin_dc_ua = i(v.xsa.vm)[0] * 1e6
let vgnd_v = v(vga)[0]
echo "idd_na = $&idd_na"
echo "idd_vdd_na = $&idd_vdd_na"
echo "idd_vddd_na = $&idd_vddd_na"
echo "iin_dc_ua = $&iin_dc_ua"
echo "vgnd_v = $&vgnd_v"
.endc
.end
