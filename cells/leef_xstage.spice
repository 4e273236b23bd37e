* leef_xstage: class-A all-npn translinear X stage (two VBE loop, rest current from MOS sinks) with a folded, bypassed output
* Every npn13G2 runs with selft=0. At a few uW the self-heating rise is under 0.2 K, and the
* model's thermal node returns NaN at zero current, which stopped the operating point of the filter.
.subckt leef_xstage y x o a f vcl nb pb vdd vss

* Y level shift, Io from each line
xma1 a pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ Io as two units; long L keeps Y at high impedance
xma2 a pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq1 a a y vss npn13G2 Nx=1 selft=0  $ at Io, the same VBE density as each push device
xmy1 y nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ takes Io back out of Y
xmy2 y nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcy a y cap_cmim w=18.2u l=18.2u  $ 0.5 pF across the shift diode: a follows y near f0 and above, not 16 kOhm into the push bases, and charges within the wake

* push pair, 2 Io at rest, so Rx = VT/(2 Io)
xq3a f a x vss npn13G2 Nx=1 selft=0  $ two separate devices at Io each
xq3b f a x vss npn13G2 Nx=1 selft=0
xmxa1 x nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ X sink: Rx rests on this MOS ratio, not on the npn areas
xmxa2 x nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmxb1 x nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmxb2 x nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* fold, 2.5 Io in, Io/2 - ix out at o
xmfa1 f pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfa2 f pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfb1 f pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfb2 f pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfc f pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ one unit, Io/2: the output rest only has to cover the largest ix
xmg o vcl f vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ common gate; it also clamps the push collectors, f = vcl + VSG
xcb f o cap_cmim w=25.8u l=25.8u  $ 1 pF: carries the signal past the slow source node of the common gate above a few MHz
.ends
