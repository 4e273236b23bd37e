* leef startup: PTAT and bias start-up over a slow supply ramp, late enables and a supply dip

* vdd ramps over 50 us, dips to 1.0 V for 2 us at 72 us
vdd vdd 0 pwl(0 0 50u {vdd} 72u {vdd} 72.5u 1.0 74.5u 1.0 75u {vdd})
vddd vddd 0 {vddd}

* enables at vddd level: a before the ramp, b during it, c after it
ven_a en_a_in 0 {vddd}
ven_b en_b_in 0 pwl(0 0 25u 0 25.01u {vddd})
ven_c en_c_in 0 pwl(0 0 60u 0 60.01u {vddd})

* fsel = 5, the 10 MHz setting, shared by the three channels
vhi hi 0 {vddd}
vlo lo 0 0
rf0 hi f0a 1k
rf1 lo f1a 1k
rf2 hi f2a 1k
rf3 lo f3a 1k
xls0 vddd vdd 0 f0a f0 f0b leef_ls
xls1 vddd vdd 0 f1a f1 f1b leef_ls
xls2 vddd vdd 0 f2a f2 f2b leef_ls
xls3 vddd vdd 0 f3a f3 f3b leef_ls

.subckt leef_channel vdd vddd en_in f0 f1 f2 f3 f0b f1b f2b f3b imeas
rena en_in ena 1k
xlsen vddd vdd 0 ena en enb leef_ls
xptat vdd 0 en enb pgate pcasc leef_ptat
* no conveyors here, so the Y-shift replica of CCCII2 reads ready with en
xbias vdd 0 vgnd en enb pgate pcasc f0 f1 f2 f3 f0b f1b f2b f3b en io1 io2 io3 ivg vref vcl rdy rdyb leef_bias
xvgnd vdd 0 vref ivg en enb vgnd vgnd leef_vgnd
* io1 is read through imeas into a conveyor-like nmos diode
vmeas io1 imeas 0
xld1 imeas imeas 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xld2 io2 io2 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xld3 io3 io3 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* filter-side loads
cvgnd vgnd 0 2p
cvcl vcl 0 50f
crdy rdy 0 20f
crdyb rdyb 0 20f
.ends leef_channel

xa vdd vddd en_a_in f0 f1 f2 f3 f0b f1b f2b f3b ima leef_channel
xb vdd vddd en_b_in f0 f1 f2 f3 f0b f1b f2b f3b imb leef_channel
xc vdd vddd en_c_in f0 f1 f2 f3 f0b f1b f2b f3b imc leef_channel

* KLU: the sparse solver spends most of the run factoring here
.option method=gear klu

.control
set num_threads=1
* At most 2 ns a step. With 50 ns steps the supply edge after the dip (1.0 to 3.3 V in 0.5 us)
* took ten steps, and at -40 C gear accepted a point from which no step converged. With 10 ns
* steps the same happened at fast_cold, -40 C, on the 1 ns switch of the third enable's level
* shifter, which kicks the shared fsel lines. With 5 ns steps the whole runs of later commits
* stopped again at fast_cold, -40 C, at the third enable edge; 2 ns steps pass it.
tran 0.1u 86u 0 2n uic

meas tran ia find i(v.xa.vmeas) at=58u
meas tran ib find i(v.xb.vmeas) at=58u
meas tran ic find i(v.xc.vmeas) at=70u
meas tran ida find i(v.xa.vmeas) at=85u
meas tran idb find i(v.xb.vmeas) at=85u
meas tran idc find i(v.xc.vmeas) at=85u
meas tran tio when i(v.xc.vmeas)=0.9*ic rise=last from=60u to=70u
meas tran trdy when v(xc.rdy)=0.5*v(vdd) rise=1 from=60u
meas tran vgnd_v find v(xa.vgnd) at=58u

let ia_ua = ia*1e6
let ib_ua = ib*1e6
let ic_ua = ic*1e6
let ida_ua = ida*1e6
let idb_ua = idb*1e6
let idc_ua = idc*1e6
compose dip_ua values $&ida_ua $&idb_ua $&idc_ua
let id_ua = vecmin(dip_ua)
let io_wake_us = (tio - 60u)*1e6
let rdy_wake_us = (trdy - 60u)*1e6

* one judged line for each case
echo "iptat_ua = $&ia_ua"
echo "iptat_ua = $&ib_ua"
echo "iptat_ua = $&ic_ua"
echo "iptat_ua = $&id_ua"

echo "iptat_en_before_ramp_ua = $&ia_ua"
echo "iptat_en_during_ramp_ua = $&ib_ua"
echo "iptat_en_after_ramp_ua = $&ic_ua"
echo "iptat_after_dip_a_ua = $&ida_ua"
echo "iptat_after_dip_b_ua = $&idb_ua"
echo "iptat_after_dip_c_ua = $&idc_ua"
echo "io_wake_us = $&io_wake_us"
echo "rdy_wake_us = $&rdy_wake_us"
echo "vgnd_v = $&vgnd_v"
.endc
.end
