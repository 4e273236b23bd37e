* leef_cccii2: the v2 integrator conveyor with the LP output, C2 and its fsel-tracking lead resistor
* Every npn13G2 runs with selft=0. At a few uW the self-heating rise is under 0.2 K, and the
* model's thermal node returns NaN at zero current, which stopped the operating point of the filter.
.subckt leef_cccii2 v2 v1 ihp ilp vgnd io vcl f0 f1 f2 f3 en enb rdyb yrdy vdd vss

* Io lines
xmnt io io nb vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ stacked diode: io sits a VGS above nb and biases the feed cascodes
xmnd1 nb nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ Io diode of two Io/2 units; every sink is a count of them
xmnd2 nb nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnp1 pn nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drain held at the diode level by xmnc
xmnp2 pn nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnc pb io pn vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ the twin of xmnt at the same current, so pn equals nb
xmpd1 pb pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ Io diode of two Io/2 units; every source is a count of them
xmpd2 pb pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* lines held off in power-down, so that no gate line floats at zero current; long and
* weak, so that a switch half on during DC iteration cannot starve a running line
xoffio io enb vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoffnb nb enb vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoffpb pb en vdd vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* +ix2 into C1 and to the HP pin through an npn line
* Under mismatch the DC part of ix2 spreads by about Io/3 (one sigma), mostly from the VBE match
* of the damping stage of CCCII1 to xqv2, which the balance of C1 leaves to xqm. The line rests
* at 2 Io, so it carries the tone on top of that spread without cutting off.
xqm v2 vgnd d am fm vcl nb pb vdd vss leef_xstage
xmfm1 fm pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ three units: the fold takes 4 Io
xmfm2 fm pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfm3 fm pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqd d d ed vss npn13G2 Nx=1 selft=0  $ carries 2 Io - ix2
xred ed vss vss rppd w=0.5u l=60u  $ about 31 kOhm, gm RE near 4, so the replicas rest on rppd more than on npn areas
xqo1 v1 d e1 vss npn13G2 Nx=1 selft=0  $ unity replicas; Vce is the pin level, about vgnd
xre1 e1 vss vss rppd w=0.5u l=60u
xce1 e1 vss cap_cmim w=4.47u l=4.47u  $ 30 fF lead on the line pole, so HP keeps pace with LP
xqo2 ihp d e2 vss npn13G2 Nx=1 selft=0
xre2 e2 vss vss rppd w=0.5u l=60u
xce2 e2 vss cap_cmim w=4.47u l=4.47u
xc1a1 v1 pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2 Io given back
xc1a2 v1 pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc1a3 v1 pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc1a4 v1 pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc2a1 ihp pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc2a2 ihp pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc2a3 ihp pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc2a4 ihp pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* HP pin held at vgnd until bias-ready. In a second wake at slow_cold, with vgnd still near vss
* and the npn line still off, the pin rose without the tie and lifted the HP fold of CCCII1 to
* 1.5 V Vce.
xsh ihp rdyb vgnd vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* -ix2 to the LP pin: a push pair and fold on the Y shift of the stage above
* The pair rests at 2 Io + ix2 times its area ratio to the pair of xqm. The fold gives 2 Io of
* room above that rest, for the DC spread of ix2 and of the ratio.
xqla fl am vgnd vss npn13G2 Nx=1 selft=0
xqlb fl am vgnd vss npn13G2 Nx=1 selft=0
xmlxa1 vgnd nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlxa2 vgnd nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlxb1 vgnd nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlxb2 vgnd nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlfa1 fl pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlfa2 fl pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlfb1 fl pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlfb2 fl pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlfc1 fl pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ four units, 2 Io: the room, and the output rest that xcl takes back
xmlfc2 fl pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlfc3 fl pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlfc4 fl pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlg ilp vcl fl vdd sg13_hv_pmos w=2u l=1.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ long: the swing of fl reaches the v2 loop, and with 0.45 um at 2 Io the Q = 4 error rose 1.8 points
xcbl fl ilp cap_cmim w=25.8u l=25.8u
xcl1 ilp nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ four units take back the 2 Io rest
xcl2 ilp nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcl3 ilp nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcl4 ilp nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* folds at the enable edges, as in leef_cccii3: tied to the Y shift until bias-ready and
* pulled down in power-down
xtfm fm rdyb am vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small: fm carries the v2 integrator, and 4u cost 7 points of Q error at Q = 4
xtfl fl rdyb am vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff_fm fm enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ the least unit; it only has to empty the fold in power-down
xoff_fl fl enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Y-shift replica for bias-ready
* The damping stage of CCCII1 hangs six push bases and a 0.5 pF bypass on its Y shift, so that
* shift is the last node of the filter to reach its level in a wake. Bias-ready waits for this
* copy of it, which charges from the same Io (k1 = 1) and reads ready once its diode takes Io/4.
xmra1 yr pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ Io as two units, the feed of the damping Y shift
xmra2 yr pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqr yr yr vss vss npn13G2 Nx=1 selft=0
xcr yr vss cap_cmim w=18.2u l=18.2u  $ the bypass of the damping Y shift
xcrb yr vss cap_cmim w=12.9u l=12.9u  $ 0.25 pF: the push bases, the wire and the head start of this pb line over the k1 line of CCCII1

* replica current against Io/2
xqs yk yr vss vss npn13G2 Nx=1 selft=0
xmsl yk pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ one unit, Io/2
xmsd yk yk vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ an Io/2 unit as diode: holds the xqs collector near nb, under 1 V
xmso1 yo yk vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ twice the diode against Io/2: trips once xqs takes Io/4
xmso2 yo yk vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmol yo pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* yrdy buffer
xiap yob yo vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xian yob yo vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xibp yrdy yob vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ twice the NMOS: yrdy crosses to the bias block
xibn yrdy yob vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* replica held off in power-down
xoff_yr yr enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ a diode at zero current leaves its node undefined in the operating point
xoff_yk yk enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff_yo yo enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* C2 and its short
xc2 v2 c2b cap_cmim w=36.5u l=36.5u  $ 2 pF
xsc v2 rdyb vgnd vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ holds C2 empty until bias-ready

* lead resistor Rz = R/(fsel + 1): 16 equal units of rppd and switch, so Rz/Rx holds at every code
xrr00 c2b zr0 vss rppd w=1u l=5u  $ a unit with its switch is 2.17 kOhm at typical, so Rz is 361 Ohm at fsel = 5
xsr0 zr0 vdd vgnd vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ always on, matches the switched units
xrr10 c2b zr1 vss rppd w=1u l=5u
xsr1 zr1 f0 vgnd vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrr20 c2b zr2 vss rppd w=1u l=5u
xrr21 c2b zr2 vss rppd w=1u l=5u
xsr2 zr2 f1 vgnd vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrr30 c2b zr3 vss rppd w=1u l=5u
xrr31 c2b zr3 vss rppd w=1u l=5u
xrr32 c2b zr3 vss rppd w=1u l=5u
xrr33 c2b zr3 vss rppd w=1u l=5u
xsr3 zr3 f2 vgnd vss sg13_hv_nmos w=16u l=0.45u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xrr40 c2b zr4 vss rppd w=1u l=5u
xrr41 c2b zr4 vss rppd w=1u l=5u
xrr42 c2b zr4 vss rppd w=1u l=5u
xrr43 c2b zr4 vss rppd w=1u l=5u
xrr44 c2b zr4 vss rppd w=1u l=5u
xrr45 c2b zr4 vss rppd w=1u l=5u
xrr46 c2b zr4 vss rppd w=1u l=5u
xrr47 c2b zr4 vss rppd w=1u l=5u
xsr4 zr4 f3 vgnd vss sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
.ends
