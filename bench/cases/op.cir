* operating point of the running filter with its loads, written as an ASCII raw file
.include $ROOT/cells/leef_cccii1.spice
.include $ROOT/cells/leef_cccii2.spice
.include $ROOT/cells/leef_cccii3.spice
.include $ROOT/cells/leef_core.spice
.include $ROOT/bench/fixture.spice

vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
vsupl vdl 0 {vdd}
ven en 0 {vddd}

xa vdd vddd 0 ina lpa bpa hpa vga en leef_tb fsel={fsel} qsel={qsel} gsel={gsel}
isa 0 sa dc 0
xsa ina vga sa 0 leef_tb_source
xla lpa vga vdl 0 leef_tb_load
xba bpa vga vdl 0 leef_tb_load
xha hpa vga vdl 0 leef_tb_load

.control
set num_threads=1
op
let vgnd_v = v(vga)
echo "vgnd_v = $&vgnd_v"
set filetype=ascii
write op.raw
.endc
