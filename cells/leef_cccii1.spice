* leef_cccii1: the v1 integrator conveyor, damping with k1 = 1/(qsel + 1), and C1
* Every npn13G2 runs with selft=0. At a few uW the self-heating rise is under 0.2 K, and the
* model's thermal node returns NaN at zero current, which stopped the operating point of the filter.
.subckt leef_cccii1 v1 v2 ibp ihp vgnd io vcl q0 q0b q1 q1b en enb rdyb vdd vss

* Io lines
xmnt io io nb vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ stacked diode: io sits a VGS above nb and biases the feed cascodes
xmnd nb nb vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ Io diode, the unit of every sink
xmnp pn nb vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ whole unit, its drain held at the diode level by xmnc
xmnc pb io pn vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ the twin of xmnt at the same current, so pn equals nb
xmpd pb pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ Io diode, the unit of every source

* k1 Io lines: Io shared by qsel + 1 PMOS diode units
xmkn kn nb vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as xmnp
xmkc pk io kn vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk0 pk pk vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk1 pk1 pk vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsk1 pk q0b pk1 vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk2 pk2 pk vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk3 pk2 pk vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsk2 pk q1b pk2 vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmko nk pk vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkd nk nk vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ k1 Io diode

* lines held off in power-down, so that no gate line floats at zero current; long and
* weak, so that a switch half on during DC iteration cannot starve a running line
xoffio io enb vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoffnb nb enb vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoffnk nk enb vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoffpb pb en vdd vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoffpk pk en vdd vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* -ix1 into C2
xqv2 v1 vgnd v2 av2 fv2 vcl nb pb vdd vss leef_xstage
xcv2 v2 nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ takes back the Io/2 rest of the fold

* -k1 ix1 into C1
xqd v1 vgnd v1 ad fd vcl nk pk vdd vss leef_xstage
xcd v1 nk vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* -k1 ix1 to the BP pin: a push pair and fold on the Y shift of the damping stage
xqba fb ad vgnd vss npn13G2 Nx=1 selft=0
xqbb fb ad vgnd vss npn13G2 Nx=1 selft=0
xmbxa vgnd nk vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbxb vgnd nk vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbfa fb pk vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbfb fb pk vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbfc fb pk vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbg ibp vcl fb vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcbb fb ibp cap_cmim w=25.8u l=25.8u
xcb ibp nk vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* -k1 ix1 to the HP pin, the same again
xqha fh ad vgnd vss npn13G2 Nx=1 selft=0
xqhb fh ad vgnd vss npn13G2 Nx=1 selft=0
xmhxa vgnd nk vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmhxb vgnd nk vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmhfa fh pk vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmhfb fh pk vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmhfc fh pk vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhg ihp vcl fh vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcbh fh ihp cap_cmim w=25.8u l=25.8u
xch ihp nk vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* C1 and its short
xc1 v1 vgnd cap_cmim w=36.5u l=36.5u  $ 2 pF
xsc v1 rdyb vgnd vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ holds C1 empty until bias-ready
.ends
