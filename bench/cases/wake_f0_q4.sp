LEEF case: wake at fsel = 0 and qsel = 3, DC input of +0.25 Io1, then -0.25 Io1
.include $ROOT/cells/leef_cccii1.spice
.include $ROOT/cells/leef_cccii2.spice
.include $ROOT/cells/leef_cccii3.spice
.include $ROOT/cells/leef_core.spice
.include $ROOT/bench/fixture.spice

vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
vsupl vdl 0 {vdd}
ven en 0 pulse(0 {vddd} 0.2u 1n 1n 10u 20u)

* Io1 at the bench temperature is 1.6 uA x T/300.15 K
xa vdd vddd 0 ina lpa bpa hpa vga en leef_tb fsel=0 qsel=3 gsel=0
bsa 0 sa i = v(polarity) * 0.25 * 1.6u * (temper + 273.15) / 300.15
vpolarity polarity 0 1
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
tran 5n 12u
let lp_pos = i(v.xla.vm)
set wr_singlescale
set wr_vecnames
wrdata wake_pos.txt lp_pos

* the other input polarity
alter vpolarity dc = -1
tran 5n 12u
let lp_neg = i(v.xla.vm)
let iin_run_ua = i(v.xsa.vm)[length(time) - 1] * 1e6
echo "iin_run_ua = $&iin_run_ua"
wrdata wake_neg.txt lp_neg
.endc
.end
