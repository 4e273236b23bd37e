LEEF drift: f0 of the BP peak at -40, 27 and 85 C, 10 MHz setting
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
isa 0 sa dc 0 ac 1
xsa ina vga sa 0 leef_tb_source
xla lpa vga vdl 0 leef_tb_load
xba bpa vga vdl 0 leef_tb_load
xha hpa vga vdl 0 leef_tb_load

* The whole filter finds no operating point with the default gmin and no shunt; 1e-10 S across
* junctions and 1 pS from every node to ground are far below every conductance that matters here.
.option gmin=1e-10 rshunt=1e12
.include $ROOT/bench/leef_nodeset.spice

.control
set num_threads=1
option temp=27
op
let iin_dc_ua = i(v.xsa.vm) * 1e6
echo "iin_dc_ua = $&iin_dc_ua"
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
.endc
.end
