* leef_ptat: self-biased delta-VBE current reference, Iptat = VT ln8 / R
* pgate, pcasc: gate lines of the unit D, sg13_hv_pmos w=0.3u l=3u at Iptat/6, and
* of its cascode, w=0.3u l=1.2u for each D
.subckt leef_ptat vdd vss en enb pgate pcasc

* core, npn 4:32, four unit devices against thirty-two: the kit draws every npn13G2 with a 10 %
* area sigma, so a single reference device put about 5 % sigma on Iptat and on every Io with it;
* four a side bring it to about 2.5 % at the same ratio of 8 and the same Iptat
xq1a base base vss vss npn13G2 Nx=1 selft=0
xq1b base base vss vss npn13G2 Nx=1 selft=0
xq1c base base vss vss npn13G2 Nx=1 selft=0
xq1d base base vss vss npn13G2 Nx=1 selft=0
xq8_1 colb base emb vss npn13G2 Nx=1 selft=0
xq8_2 colb base emb vss npn13G2 Nx=1 selft=0
xq8_3 colb base emb vss npn13G2 Nx=1 selft=0
xq8_4 colb base emb vss npn13G2 Nx=1 selft=0
xq8_5 colb base emb vss npn13G2 Nx=1 selft=0
xq8_6 colb base emb vss npn13G2 Nx=1 selft=0
xq8_7 colb base emb vss npn13G2 Nx=1 selft=0
xq8_8 colb base emb vss npn13G2 Nx=1 selft=0
xq8_9 colb base emb vss npn13G2 Nx=1 selft=0
xq8_10 colb base emb vss npn13G2 Nx=1 selft=0
xq8_11 colb base emb vss npn13G2 Nx=1 selft=0
xq8_12 colb base emb vss npn13G2 Nx=1 selft=0
xq8_13 colb base emb vss npn13G2 Nx=1 selft=0
xq8_14 colb base emb vss npn13G2 Nx=1 selft=0
xq8_15 colb base emb vss npn13G2 Nx=1 selft=0
xq8_16 colb base emb vss npn13G2 Nx=1 selft=0
xq8_17 colb base emb vss npn13G2 Nx=1 selft=0
xq8_18 colb base emb vss npn13G2 Nx=1 selft=0
xq8_19 colb base emb vss npn13G2 Nx=1 selft=0
xq8_20 colb base emb vss npn13G2 Nx=1 selft=0
xq8_21 colb base emb vss npn13G2 Nx=1 selft=0
xq8_22 colb base emb vss npn13G2 Nx=1 selft=0
xq8_23 colb base emb vss npn13G2 Nx=1 selft=0
xq8_24 colb base emb vss npn13G2 Nx=1 selft=0
xq8_25 colb base emb vss npn13G2 Nx=1 selft=0
xq8_26 colb base emb vss npn13G2 Nx=1 selft=0
xq8_27 colb base emb vss npn13G2 Nx=1 selft=0
xq8_28 colb base emb vss npn13G2 Nx=1 selft=0
xq8_29 colb base emb vss npn13G2 Nx=1 selft=0
xq8_30 colb base emb vss npn13G2 Nx=1 selft=0
xq8_31 colb base emb vss npn13G2 Nx=1 selft=0
xq8_32 colb base emb vss npn13G2 Nx=1 selft=0
* 1u wide: 133 squares, about 34 kOhm
xr emb vss vss rppd w=1u l=133u

* collector cascodes
* mna is the diode that sets vcg = VBE + VGS, so q8 collector sits at its base level
xmna vcg vcg base vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnb pgate vcg colb vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pmos mirror, wide-swing cascode
* Six D a side, the same unit that leef_bias copies, so every copy of Iptat/6 is
* a plain count of D on pgate and no turnaround branch is needed. A scaled single
* device misses the 6:1 ratio by several percent.
xua1 sa pgate vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xua2 sa pgate vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xua3 sa pgate vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xua4 sa pgate vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xua5 sa pgate vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xua6 sa pgate vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xub1 sb pgate vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xub2 sb pgate vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xub3 sb pgate vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xub4 sb pgate vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xub5 sb pgate vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xub6 sb pgate vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* cascodes 0.3u/1.2u per D
xca vcg pcasc sa vdd sg13_hv_pmos w=1.8u l=1.2u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xcb pgate pcasc sb vdd sg13_hv_pmos w=1.8u l=1.2u as=0.612p ad=0.612p ps=4.28u pd=4.28u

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
* The enable device sits on top, so wp follows pcasc while running.
xpe wp enb pcasc vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpw start vcg wp vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* msv lifts vcg from vdd, so mna, mnb and mnc open together and the npn get their
* collector paths. msc pulls pcasc down: left near vdd, it starves the cascodes at
* -40 C. start rests at the base level in operation, so both are off.
xmsv vdd start vcg vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsc pcasc start base vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* power-down
xpg pgate en vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpc pcasc en vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnv vcg enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xns start enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Every node that the off core would leave between off devices gets its own pull.
xnw wp enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb base enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnc colb enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xne ec enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpsa sa en vdd vdd sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpsb sb en vdd vdd sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends leef_ptat
