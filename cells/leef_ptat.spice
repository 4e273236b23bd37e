* leef_ptat: self-biased delta-VBE current reference, Iptat = VT ln8 / R
* pgate, pcasc: gate lines of the unit sg13_hv_pmos w=3u l=5u (Iptat) and its
* cascode sg13_hv_pmos w=3u l=2u
.subckt leef_ptat vdd vss en enb pgate pcasc

* core, npn 1:8
xq1 base base vss vss npn13G2 Nx=1 selft=0
xq8a colb base emb vss npn13G2 Nx=1 selft=0
xq8b colb base emb vss npn13G2 Nx=1 selft=0
xq8c colb base emb vss npn13G2 Nx=1 selft=0
xq8d colb base emb vss npn13G2 Nx=1 selft=0
xq8e colb base emb vss npn13G2 Nx=1 selft=0
xq8f colb base emb vss npn13G2 Nx=1 selft=0
xq8g colb base emb vss npn13G2 Nx=1 selft=0
xq8h colb base emb vss npn13G2 Nx=1 selft=0
* 1u wide: 133 squares, about 34 kOhm
xr emb vss vss rppd w=1u l=133u

* collector cascodes
* mna is the diode that sets vcg = VBE + VGS, so q8 collector sits at its base level
xmna vcg vcg base vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnb pgate vcg colb vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pmos mirror, wide-swing cascode
* 3u/5u: 15 um2 for matching, Vov about 0.45 V at 1.6 uA
xua sa pgate vdd vdd sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xub sb pgate vdd vdd sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 3u/2u: low Vov for headroom
xca vcg pcasc sa vdd sg13_hv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcb pgate pcasc sb vdd sg13_hv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* cascode bias
* weak diode so the unit keeps about 0.6 V across it
xpd pcasc pcasc vdd vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnc pcasc vcg ec vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqc ec ec vss vss npn13G2 Nx=1 selft=0

* start-up
* The pull-up chain runs from pcasc, not vdd. pcasc sits near vdd while the core
* is off and falls below vcg once it runs, so the chain is off in operation.
* ncp sinks a copy of the core current from start into the base line.
xncp start vcg base vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpw wp vcg pcasc vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpe start enb wp vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* msv lifts vcg from vdd, so mna, mnb and mnc open together and the npn get their
* collector paths. msc pulls pcasc down: left near vdd, it starves the cascodes at
* -40 C. start rests at the base level in operation, so both are off.
* 6u x 6u cmim, about 50 fF: start rises in a few ns rather than sub-ns, which
* the HBT model needs to step through the enable edge at -40 C
xcst start vss cap_cmim w=6u l=6u
xmsv vdd start vcg vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsc pcasc start base vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* power-down
xpg pgate en vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpc pcasc en vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnv vcg enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xns start enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends leef_ptat
