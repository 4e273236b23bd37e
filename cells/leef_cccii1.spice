* leef_cccii1: the v1 integrator conveyor, damping with k1 = 1/(qsel + 1), and C1
.subckt leef_cccii1 v1 v2 ibp ihp vgnd io vcl q0 q0b q1 q1b rdyb vdd vss

* Io lines
xmnd io io vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ Io diode, the unit of every sink
xmnp pb io vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpd pb pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ Io diode, the unit of every source

* k1 Io lines: Io shared by qsel + 1 PMOS diode units
xmkn pk io vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk0 pk pk vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk1 pk1 pk vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsk1 pk q0b pk1 vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk2 pk2 pk vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk3 pk2 pk vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsk2 pk q1b pk2 vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmko nk pk vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkd nk nk vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ k1 Io diode

* -ix1 into C2
xqv2 v1 vgnd v2 av2 fv2 vcl io pb vdd vss leef_xquad
xcv2a v2 io vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2 Io taken back
xcv2b v2 io vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* -k1 ix1 into C1 and to the BP and HP pins, each its own X stage at k1 Io
xqd1 v1 vgnd v1 ad1 fd1 vcl nk pk vdd vss leef_xquad
xcd1a v1 nk vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcd1b v1 nk vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqd2 v1 vgnd ibp ad2 fd2 vcl nk pk vdd vss leef_xquad
xcd2a ibp nk vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcd2b ibp nk vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqd3 v1 vgnd ihp ad3 fd3 vcl nk pk vdd vss leef_xquad
xcd3a ihp nk vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcd3b ihp nk vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* C1 and its short
xc1 v1 vgnd cap_cmim w=36.5u l=36.5u  $ 2 pF
xsc v1 rdyb vgnd vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ holds C1 empty until bias-ready
.ends
