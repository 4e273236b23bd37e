LEEF drift: f0 of the BP peak at -40, 27 and 85 C, 10 MHz setting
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

xa vdd vddd 0 ina lpa bpa hpa vga en leef_tb fsel={fsel} qsel={qsel} gsel={gsel}
isa 0 sa dc 0 ac 1
xsa ina vga sa 0 leef_tb_source
xla lpa vga vdl 0 leef_tb_load
xba bpa vga vdl 0 leef_tb_load
xha hpa vga vdl 0 leef_tb_load

.include $ROOT/bench/start.spice

.control
set num_threads=1
set keepopinfo
option temp=27
ac dec 60 1meg 50meg
let bp = i(v.xba.vm)
set warm = $curplot
option temp=-40
ac dec 60 1meg 50meg
let bp = i(v.xba.vm)
set cold = $curplot
option temp=85
ac dec 60 1meg 50meg
let bp_85 = i(v.xba.vm)
let bp_27 = {$warm}.bp
let bp_m40 = {$cold}.bp
set wr_singlescale
set wr_vecnames
wrdata drift.txt bp_m40 bp_27 bp_85

* operating point at each temperature
let iin_dc_ua = op1.i(v.xsa.vm) * 1e6
let vgnd_v = op1.v(vga)
let vgnd_m40_v = op2.v(vga)
let vgnd_85_v = op3.v(vga)
echo "iin_dc_ua = $&iin_dc_ua"
echo "vgnd_v = $&vgnd_v"
echo "vgnd_m40_v = $&vgnd_m40_v"
echo "vgnd_85_v = $&vgnd_85_v"
.endc
.end
