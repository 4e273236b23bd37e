LEEF vgnd: loop gain of the signal-ground buffer with the filter as its load, and Zg at f0
.include $ROOT/cells/leef_cccii1.spice
.include $ROOT/cells/leef_cccii2.spice
.include $ROOT/cells/leef_cccii3.spice
.include $ROOT/cells/leef_core.spice
.include $ROOT/bench/fixture.spice

.param fsel=5 qsel=0 gsel=0
vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
vsupl vdl 0 {vdd}
ven en 0 {vddd}

* the filter with the buffer's sense input brought out
xa vdd vddd 0 ina lpa bpa hpa vga vfb en leef_tb_open fsel={fsel} qsel={qsel} gsel={gsel}
isa 0 sa dc 0
xsa ina vga sa 0 leef_tb_source
xla lpa vga vdl 0 leef_tb_load
xba bpa vga vdl 0 leef_tb_load
xha hpa vga vdl 0 leef_tb_load

* loop break: closed at DC, open with ac injection at vfb
lbreak vga vfb 1G
cbreak vfb inject 1
vinject inject 0 dc 0 ac 1
itest 0 vga dc 0 ac 0

.include $ROOT/bench/start.spice

.control
set num_threads=1
set keepopinfo

* loop gain
ac dec 40 10 1G
let loop = -v(vga) / v(vfb)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf_hz
let phase_margin_deg = 180 + phase_at_ugf
let ugf_mhz = ugf_hz / 1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_mhz = $&ugf_mhz"
set loop_plot = $curplot

* Zg with the loop closed: with the injection off the loop is open at the break,
* so Zg = Zopen / (1 + T)
alter itest acmag=1
alter vinject acmag=0
ac dec 40 10 1G
let zg = v(vga) / (1 + {$loop_plot}.loop)
let zg_mag = abs(zg)
let zg_deg = 180 / pi * cph(zg)
meas ac zg_ohm find zg_mag at=10e6
meas ac zg_phase_deg find zg_deg at=10e6
echo "zg_ohm = $&zg_ohm"
echo "zg_phase_deg = $&zg_phase_deg"

let iin_dc_ua = op1.i(v.xsa.vm) * 1e6
let vgnd_v = op1.v(vga)
echo "iin_dc_ua = $&iin_dc_ua"
echo "vgnd_v = $&vgnd_v"
.endc
.end
