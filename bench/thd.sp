LEEF thd: LP output at f0/10 with a 0.25 Io1 peak input, one window of four periods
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
bsa 0 sa i = 0.25 * 1.6u * (temper + 273.15) / 300.15 * sin(2 * pi * 1meg * time)
xsa ina vga sa 0 leef_tb_source
xla lpa vga vdl 0 leef_tb_load
xba bpa vga vdl 0 leef_tb_load
xha hpa vga vdl 0 leef_tb_load

.include $ROOT/bench/start.spice
.option method=gear

.control
set num_threads=1
tran 5n 4.5u 0 5n
let lp = i(v.xla.vm)
let iin_dc_ua = i(v.xsa.vm)[0] * 1e6
let vgnd_v = v(vga)[0]
echo "iin_dc_ua = $&iin_dc_ua"
echo "vgnd_v = $&vgnd_v"
set wr_singlescale
set wr_vecnames
wrdata thd.txt lp
.endc
.end
