LEEF thd: LP output at f0/10 with a 0.25 Io1 peak input, one window of four periods
.include $ROOT/cells/leef_cccii1.spice
.include $ROOT/cells/leef_cccii2.spice
.include $ROOT/cells/leef_cccii3.spice
.include $ROOT/cells/leef_core.spice
.include $ROOT/bench/fixture.spice

* The filter starts from a supply ramp and an enable edge, with no operating point. ngspice's DC
* solve of the running state fails in some mismatch samples, and where it does solve the ramp
* lands in the same state (Design failures, section Low-pass output room).
.param fsel=5 qsel=0 gsel=0
vsup vdd 0 pwl(0 0 1u {vdd})
vsupd vddd 0 pwl(0 0 1u {vddd})
vsupl vdl 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 1.5u 0 1.501u {vddd})

xa vdd vddd 0 ina lpa bpa hpa vga en leef_tb fsel={fsel} qsel={qsel} gsel={gsel}
bsa 0 sa i = 0.25 * 1.6u * (temper + 273.15) / 300.15 * sin(2 * pi * 1meg * time)
xsa ina vga sa 0 leef_tb_source
xla lpa vga vdl 0 leef_tb_load
xba bpa vga vdl 0 leef_tb_load
xha hpa vga vdl 0 leef_tb_load

.option method=gear

.control
set num_threads=1
tran 2n 7u 0 2n uic
let lp = i(v.xla.vm)
meas tran iin_avg avg i(v.xsa.vm) from=3u to=7u
let iin_dc_ua = iin_avg * 1e6
let vgnd_v = v(vga)[length(time) - 1]
echo "iin_dc_ua = $&iin_dc_ua"
echo "vgnd_v = $&vgnd_v"
set wr_singlescale
set wr_vecnames
wrdata thd.txt lp
.endc
.end
