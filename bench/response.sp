LEEF response: LP, BP and HP into their own loads, then the notch and the all-pass with the pins tied into one load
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
xla la vga vdl 0 leef_tb_load
xba lb vga vdl 0 leef_tb_load
xha lh vga vdl 0 leef_tb_load

* Pin wiring. At DC each pin drives its own load through an inductor and every tie capacitor is
* open, so all three sweeps share one operating point. For the sums the inductor is made 1 GH (open
* at every frequency of the sweep) and the tie capacitor 1 F (a short), which ties the pins into one
* load as a user would.
llp_own lpa la 1n
clp_tie lpa lh 1e-18
lbp_own bpa lb 1n
cbp_tie bpa lh 1e-18
vhp hpa lh 0

.include $ROOT/bench/start.spice
* Sparse solver, gmin stepping straight away: with KLU this deck found no operating point at
* typical, and with the plain first iteration none at fast_cold (Design failures, section
* Operating point at fast_cold).
.option sparse noopiter

.control
set num_threads=1
set keepopinfo
ac dec 40 100k 100meg
let lp = i(v.xla.vm)
let bp = i(v.xba.vm)
let hp = i(v.xha.vm)
set separate = $curplot

* notch: LP and HP pins into one load
alter llp_own 1G
alter clp_tie 1
ac dec 40 100k 100meg
let notch = i(v.xha.vm)
set notch_plot = $curplot

* all-pass: LP, BP and HP pins into one load; BP is inverted, so the sum is LP + BP + HP
alter lbp_own 1G
alter cbp_tie 1
ac dec 40 100k 100meg
let ap = i(v.xha.vm)
let notch = {$notch_plot}.notch
let lp = {$separate}.lp
let bp = {$separate}.bp
let hp = {$separate}.hp
set wr_singlescale
set wr_vecnames
wrdata response.txt lp bp hp notch ap

* operating point of the first sweep
let iin_dc_ua = op1.i(v.xsa.vm) * 1e6
let vgnd_v = op1.v(vga)
echo "iin_dc_ua = $&iin_dc_ua"
echo "vgnd_v = $&vgnd_v"
.endc
.end
