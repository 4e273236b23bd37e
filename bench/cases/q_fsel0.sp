LEEF case: Q at Ib1/Ia1 = 1 and 4, fsel = 0
.include $ROOT/cells/leef_cccii1.spice
.include $ROOT/cells/leef_cccii2.spice
.include $ROOT/cells/leef_cccii3.spice
.include $ROOT/cells/leef_core.spice
.include $ROOT/bench/fixture.spice

vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
vsupl vdl 0 {vdd}
ven en 0 {vddd}

xa vdd vddd 0 ina lpa bpa hpa vga en leef_tb fsel=0 qsel=0 gsel=0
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
op
let iin_dc_ua = i(v.xsa.vm) * 1e6
echo "iin_dc_ua = $&iin_dc_ua"
let high = v(vddd)
set high_level = $&high
ac dec 40 30k 50meg
let bp_q1 = i(v.xba.vm)
set q1_plot = $curplot

* qsel = 3
alter v.xa.xdrive.vq0 dc = $high_level
alter v.xa.xdrive.vq1 dc = $high_level
ac dec 40 30k 50meg
let bp_q4 = i(v.xba.vm)
let bp_q1 = {$q1_plot}.bp_q1
set wr_singlescale
set wr_vecnames
wrdata quality.txt bp_q1 bp_q4
.endc
.end
