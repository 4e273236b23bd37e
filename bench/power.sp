LEEF power: average power from both supplies, 10 MHz setting, running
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
isa 0 sa dc 0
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
tran 2n 1u
let p = -(v(vdd) * i(vsup) + v(vddd) * i(vsupd))
meas tran pavg avg p from=0.5u to=1u
let power_mw = pavg * 1e3
let idd_ua = -i(vsup)[length(time) - 1] * 1e6
echo "power_mw = $&power_mw"
echo "idd_ua = $&idd_ua"
.endc
.end
