LEEF case: an input of 4 Io1 held while en goes 1, 0, 1 (off at 1 us, on again at 3 us)
.include $ROOT/cells/leef_cccii1.spice
.include $ROOT/cells/leef_cccii2.spice
.include $ROOT/cells/leef_cccii3.spice
.include $ROOT/cells/leef_core.spice
.include $ROOT/bench/fixture.spice

.param fsel=5 qsel=0 gsel=0
vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
vsupl vdl 0 {vdd}
ven en 0 pwl(0 {vddd} 1u {vddd} 1.001u 0 3u 0 3.001u {vddd})

* Io1 at the bench temperature is 1.6 uA x T/300.15 K
xa vdd vddd 0 ina lpa bpa hpa vga en leef_tb fsel={fsel} qsel={qsel} gsel={gsel}
bsa 0 sa i = v(polarity) * 4 * 1.6u * (temper + 273.15) / 300.15
vpolarity polarity 0 1
xsa ina vga sa 0 leef_tb_source
xla lpa vga vdl 0 leef_tb_load
xba bpa vga vdl 0 leef_tb_load
xha hpa vga vdl 0 leef_tb_load

.include $ROOT/bench/start.spice
.option method=gear

.control
set num_threads=1
tran 2n 6u
let iin_dc_ua = i(v.xsa.vm)[0] * 1e6
let vgnd_v = v(vga)[0]
echo "iin_dc_ua = $&iin_dc_ua"
echo "vgnd_v = $&vgnd_v"
let lp_pos = i(v.xla.vm)
set wr_singlescale
set wr_vecnames
wrdata overload.txt lp_pos
meas tran iin_peak_ua max i(v.xsa.vm)
.endc
.end
