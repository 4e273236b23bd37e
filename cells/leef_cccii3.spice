* leef_cccii3: the input conveyor, -k3 iin into C1 and to the HP pin, k3 = gsel + 1
* Every npn13G2 runs with selft=0. At a few uW the self-heating rise is under 0.2 K, and the
* model's thermal node returns NaN at zero current, which stopped the operating point of the filter.
.subckt leef_cccii3 iin v1 ihp vgnd io vcl g0 g0b g1 g1b rdyb vdd vss

* lines at 4 Io a unit: the input pole and the npn line must stay fast against the 50 fF of a source
xmnd io io vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn4a pb io vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn4b pb io vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn4c pb io vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn4d pb io vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpd pb pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 4 Io diode, the unit of every source here
xmpn nb pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnb nb nb vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 4 Io diode, the unit of every sink here

* X stage, Y3 on vgnd, X3 is the input; d carries 8 Io + iin
xq vgnd iin d a f vcl nb pb vdd vss leef_xquad
xmgx d vcl f vdd sg13_hv_pmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ widens the common gate to 8u for 8 Io, so f sits as high as in the other stages
xqd d d e0 vss npn13G2 Nx=1 selft=0
xsd e0 vdd vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ same emitter switch as every copy unit

* copies into C1: 1 + g0 + 2 g1 npn units, each with 8 Io given back
xqa0 v1 d a0 vss npn13G2 Nx=1 selft=0
xsa0 a0 vdd vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqa1 v1 d a1 vss npn13G2 Nx=1 selft=0
xsa1 a1 g0 vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqa2 v1 d a2 vss npn13G2 Nx=1 selft=0
xqa3 v1 d a2 vss npn13G2 Nx=1 selft=0
xsa2 a2 g1 vss vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xca0a v1 pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xca0b v1 pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xca1a ca1 pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xca1b ca1 pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsca1 v1 g0b ca1 vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xca2a ca2 pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xca2b ca2 pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xca2c ca2 pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xca2d ca2 pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsca2 v1 g1b ca2 vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* copies to the HP pin, same units
xqb0 ihp d b0 vss npn13G2 Nx=1 selft=0
xsb0 b0 vdd vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqb1 ihp d b1 vss npn13G2 Nx=1 selft=0
xsb1 b1 g0 vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqb2 ihp d b2 vss npn13G2 Nx=1 selft=0
xqb3 ihp d b2 vss npn13G2 Nx=1 selft=0
xsb2 b2 g1 vss vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcb0a ihp pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb0b ihp pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb1a cb1 pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb1b cb1 pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xscb1 ihp g0b cb1 vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb2a cb2 pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb2b cb2 pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb2c cb2 pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb2d cb2 pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xscb2 ihp g1b cb2 vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input tie until bias-ready
xsi iin rdyb vgnd vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
