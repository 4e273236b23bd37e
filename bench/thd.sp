LEEF thd: LP output at f0/10 with a 0.25 Io1 peak input, one window of four periods
.include $ROOT/cells/leef_cccii1.spice
.include $ROOT/cells/leef_cccii2.spice
.include $ROOT/cells/leef_cccii3.spice
.include $ROOT/cells/leef_core.spice
.include $ROOT/bench/fixture.spice

vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
vsupl vdl 0 {vdd}
ven en 0 {vddd}

xa vdd vddd 0 ina lpa bpa hpa vga en leef_tb fsel=5 qsel=0 gsel=0
bsa 0 sa i = 0.25 * 1.6u * (temper + 273.15) / 300.15 * sin(2 * pi * 1meg * time)
xsa ina vga sa 0 leef_tb_source
xla lpa vga vdl 0 leef_tb_load
xba bpa vga vdl 0 leef_tb_load
xha hpa vga vdl 0 leef_tb_load

* The whole filter finds no operating point with the default gmin and no shunt; 1e-10 S across
* junctions and 1 pS from every node to ground are far below every conductance that matters here.
.option gmin=1e-10 rshunt=1e12 method=gear
.include $ROOT/bench/leef_nodeset.spice

.control
set num_threads=1
op
let iin_dc_ua = i(v.xsa.vm) * 1e6
echo "iin_dc_ua = $&iin_dc_ua"
tran 5n 4.5u 0 5n
let lp = i(v.xla.vm)
set wr_singlescale
set wr_vecnames
wrdata thd.txt lp
.endc
.end
