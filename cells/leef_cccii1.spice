* leef_cccii1: the v1 integrator conveyor, damping with k1 = 1/(qsel + 1), and C1
* Every npn13G2 runs with selft=0. At a few uW the self-heating rise is under 0.2 K, and the
* model's thermal node returns NaN at zero current, which stopped the operating point of the filter.
.subckt leef_cccii1 v1 v2 ibp ihp vgnd io vcl q0 q0b q1 q1b en enb rdyb vdd vss

* Io lines
xmnt io io nb vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ stacked diode: io sits a VGS above nb and biases the feed cascodes
xmnd1 nb nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ Io diode of two Io/2 units; every sink is a count of them
xmnd2 nb nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnp1 pn nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drain held at the diode level by xmnc
xmnp2 pn nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnc pb io pn vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ the twin of xmnt at the same current, so pn equals nb
xmpd1 pb pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ Io diode of two Io/2 units; every source is a count of them
xmpd2 pb pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* k1 Io lines: Io shared by qsel + 1 PMOS diode units
xmkn1 kn nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as xmnp
xmkn2 kn nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkc pk io kn vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk01 pk pk vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk02 pk pk vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk11 pk1 pk vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk12 pk1 pk vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsk1 pk q0b pk1 vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk21 pk2 pk vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk22 pk2 pk vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk31 pk2 pk vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk32 pk2 pk vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsk2 pk q1b pk2 vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmko1 nk pk vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmko2 nk pk vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkd1 nk nk vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ k1 Io diode
xmkd2 nk nk vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
* No loop holds the push rest of the damping stage and its BP and HP copies. It follows the VBE
* match of their Y shift to xqv2, which the npn area mismatch moves by about k1 Io/3 (one sigma),
* so each fold has a sixth unit and each output a second sink, and the output rests at k1 Io.
xqd v1 vgnd v1 ad fd vcl nk pk vdd vss leef_xstage
xmdf fd pk vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ sixth fold unit
xcd1 v1 nk vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ two units take back the output rest
xcd2 v1 nk vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* -k1 ix1 to the BP pin: a push pair and fold on the Y shift of the damping stage
xqba fb ad vgnd vss npn13G2 Nx=1 selft=0
xqbb fb ad vgnd vss npn13G2 Nx=1 selft=0
xmbxa1 vgnd nk vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbxa2 vgnd nk vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbxb1 vgnd nk vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbxb2 vgnd nk vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbfa1 fb pk vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbfa2 fb pk vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbfb1 fb pk vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbfb2 fb pk vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbfc1 fb pk vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbfc2 fb pk vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbg ibp vcl fb vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcbb fb ibp cap_cmim w=25.8u l=25.8u
xcb1 ibp nk vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcb2 ibp nk vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* -k1 ix1 to the HP pin, the same again
xqha fh ad vgnd vss npn13G2 Nx=1 selft=0
xqhb fh ad vgnd vss npn13G2 Nx=1 selft=0
xmhxa1 vgnd nk vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhxa2 vgnd nk vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhxb1 vgnd nk vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhxb2 vgnd nk vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhfa1 fh pk vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhfa2 fh pk vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhfb1 fh pk vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhfb2 fh pk vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhfc1 fh pk vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhfc2 fh pk vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhg ihp vcl fh vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcbh fh ihp cap_cmim w=25.8u l=25.8u
xch1 ihp nk vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xch2 ihp nk vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* C1 and its short
xc1 v1 vgnd cap_cmim w=36.5u l=36.5u  $ 2 pF
xsc v1 rdyb vgnd vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ holds C1 empty until bias-ready
.ends
