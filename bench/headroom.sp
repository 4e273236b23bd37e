LEEF headroom: collector-emitter voltage of every npn13G2 at the operating point, running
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
isa 0 sa dc 0
xsa ina vga sa 0 leef_tb_source
xla lpa vga vdl 0 leef_tb_load
xba bpa vga vdl 0 leef_tb_load
xha hpa vga vdl 0 leef_tb_load

.include $ROOT/bench/start.spice

.control
set num_threads=1
op
let iin_dc_ua = i(v.xsa.vm) * 1e6
let vgnd_v = v(vga)
echo "iin_dc_ua = $&iin_dc_ua"
echo "vgnd_v = $&vgnd_v"
show q : vbe vbc > headroom.txt
.endc
.end
