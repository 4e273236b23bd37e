* LEEF testbench parts: the filter with its control drive, and the following-stage load

* Control drive: every pin through 1 kOhm from a vddd-level source; en comes from outside.
.subckt leef_tb_drive vss en enp fp0 fp1 fp2 fp3 qp0 qp1 gp0 gp1 params: fsel=5 qsel=0 gsel=0
ren en enp 1k
rf0 fs0 fp0 1k
rf1 fs1 fp1 1k
rf2 fs2 fp2 1k
rf3 fs3 fp3 1k
rq0 qs0 qp0 1k
rq1 qs1 qp1 1k
rg0 gs0 gp0 1k
rg1 gs1 gp1 1k
vf0 fs0 vss {vddd*(fsel-2*floor(fsel/2))}
vf1 fs1 vss {vddd*(floor(fsel/2)-2*floor(fsel/4))}
vf2 fs2 vss {vddd*(floor(fsel/4)-2*floor(fsel/8))}
vf3 fs3 vss {vddd*(floor(fsel/8)-2*floor(fsel/16))}
vq0 qs0 vss {vddd*(qsel-2*floor(qsel/2))}
vq1 qs1 vss {vddd*(floor(qsel/2)-2*floor(qsel/4))}
vg0 gs0 vss {vddd*(gsel-2*floor(gsel/2))}
vg1 gs1 vss {vddd*(floor(gsel/2)-2*floor(gsel/4))}
.ends

* The filter with its control drive
.subckt leef_tb vdd vddd vss iin ilp ibp ihp vgnd en params: fsel=5 qsel=0 gsel=0
xdrive vss en enp fp0 fp1 fp2 fp3 qp0 qp1 gp0 gp1 leef_tb_drive fsel={fsel} qsel={qsel} gsel={gsel}
xdut vdd vddd vss iin ilp ibp ihp vgnd enp fp0 fp1 fp2 fp3 qp0 qp1 gp0 gp1 leef_core
.ends

* Following stage: the X3 input of a second LEEF, four push devices at Io with their Y shifts, built
* as two leef_xstage stages in parallel with Y on vgnd, so Rx is about 4 kOhm. Its Io is PTAT as in a
* real LEEF (1.6 uA at 27 C). It has its own supply vdl, so that its bias does not count in the
* filter's current. The current into the load is read as i(v.XNAME.vm).
.subckt leef_tb_load pin vgnd vdl vss
vm pin x 0
xqa vgnd x o aa fa vcl nb pb vdl vss leef_xstage
xqb vgnd x o ab fb vcl nb pb vdl vss leef_xstage
xqo o o vss vss npn13G2 Nx=1 selft=0
bib vdl nb i = 1.6u * (temper + 273.15) / 300.15
xmnd1 nb nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnd2 nb nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnp1 pb nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnp2 pb nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpd1 pb pb vdl vdl sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpd2 pb pb vdl vdl sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vcl vcl vss 0.7
.ends

* Input: a current source into the pin with 1 MOhm to vgnd and 50 fF to vss. The source and its
* capacitance return to vss, so the DC current it sets reaches the filter in full, and the 1 MOhm
* returns to vgnd, so it draws no DC current from the pin. The current into the pin is read as
* i(v.XNAME.vm).
.subckt leef_tb_source pin vgnd src vss
rsrc src vgnd 1meg
csrc src vss 50f
vm src pin 0
.ends

* The filter with the sense input of its vgnd buffer brought out, for the loop-gain bench. The extra
* level of hierarchy gives its nodes the same names as in leef_tb, so bench/start.spice serves both.
.subckt leef_tb_open vdd vddd vss iin ilp ibp ihp vgnd vfb en params: fsel=5 qsel=0 gsel=0
xdrive vss en enp fp0 fp1 fp2 fp3 qp0 qp1 gp0 gp1 leef_tb_drive fsel={fsel} qsel={qsel} gsel={gsel}
xdut vdd vddd vss iin ilp ibp ihp vgnd vfb enp fp0 fp1 fp2 fp3 qp0 qp1 gp0 gp1 leef_tb_open_core
.ends

.subckt leef_tb_open_core vdd vddd vss iin ilp ibp ihp vgnd vfb en fsel0 fsel1 fsel2 fsel3 qsel0 qsel1 gsel0 gsel1
xcore vdd vddd vss iin ilp ibp ihp vgnd vfb en fsel0 fsel1 fsel2 fsel3 qsel0 qsel1 gsel0 gsel1 leef_core_open
.ends
