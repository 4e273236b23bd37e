* leef_bias: DAC conveyor currents, vref, vcls and bias-ready
* pgate, pcasc: gate lines of the unit sg13_hv_pmos w=3u l=5u (Iptat) and its
* cascode sg13_hv_pmos w=3u l=2u, from leef_ptat
.subckt leef_bias vdd vss vgnd en enb pgate pcasc f0 f1 f2 f3 f0b f1b f2b f3b
+ io1 io2 io3 ivg vref vcl rdy rdyb

* fNb are not used: the switch gates are NAND(fN, en), so they sit at vdd in
* power-down whatever fsel holds.

* bit selects, low active
xsp0a sel0 f0 vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp0b sel0 en vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn0a sel0 f0 seln0 vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn0b seln0 en vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp1a sel1 f1 vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp1b sel1 en vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn1a sel1 f1 seln1 vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn1b seln1 en vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp2a sel2 f2 vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp2b sel2 en vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn2a sel2 f2 seln2 vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn2b seln2 en vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp3a sel3 f3 vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp3b sel3 en vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn3a sel3 f3 seln3 vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn3b seln3 en vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Iptat turned around into the DAC line pdac
* The unit D (w=0.4u l=4u, Iptat/6) cannot be a scaled copy of the Iptat unit:
* W and L scaling both miss the 6:1 ratio by several percent here. Six D in the
* pdac diode take exactly one Iptat, so every D carries Iptat/6 by count.
xut tx pgate vdd vdd sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xct nt pcasc tx vdd sg13_hv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 4u/4u: low Vov for headroom; the stacked diodes set the sink Vds equal to the diode's
xnt0 m1 m1 vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnt1 nt nt m1 vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xns0 m2 m1 vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xns1 pdac nt m2 vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pdac diode, six D
* D 0.4u/4u: Vov about 0.4 V as the unit; small gate so pdac settles in 0.1 us
xdp1 px pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp2 px pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp3 px pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp4 px pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp5 px pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp6 px pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* cascodes 0.4u/1.6u per D: the density of the unit's cascode
xcp pdac pcasc px vdd sg13_hv_pmos w=1.8u l=1.2u as=0.612p ad=0.612p ps=4.28u pd=4.28u
* wire
C1 pdac vss 20f

* io1 = (fsel + 1) Iptat/6, one D per Iptat/6
xio1d0_1 io1_x0 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio1c0 io1_y0 pcasc io1_x0 vdd sg13_hv_pmos w=0.3u l=1.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio1s0 io1 enb io1_y0 vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xio1d1_1 io1_x1 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio1c1 io1_y1 pcasc io1_x1 vdd sg13_hv_pmos w=0.3u l=1.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio1s1 io1 sel0 io1_y1 vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xio1d2_1 io1_x2 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio1d2_2 io1_x2 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio1c2 io1_y2 pcasc io1_x2 vdd sg13_hv_pmos w=0.6u l=1.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xio1s2 io1 sel1 io1_y2 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xio1d3_1 io1_x3 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio1d3_2 io1_x3 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio1d3_3 io1_x3 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio1d3_4 io1_x3 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio1c3 io1_y3 pcasc io1_x3 vdd sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xio1s3 io1 sel2 io1_y3 vdd sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xio1d4_1 io1_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio1d4_2 io1_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio1d4_3 io1_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio1d4_4 io1_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio1d4_5 io1_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio1d4_6 io1_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio1d4_7 io1_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio1d4_8 io1_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio1c4 io1_y4 pcasc io1_x4 vdd sg13_hv_pmos w=2.4u l=1.2u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xio1s4 io1 sel3 io1_y4 vdd sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* io2 = (fsel + 1) Iptat/6, one D per Iptat/6
xio2d0_1 io2_x0 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio2c0 io2_y0 pcasc io2_x0 vdd sg13_hv_pmos w=0.3u l=1.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio2s0 io2 enb io2_y0 vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xio2d1_1 io2_x1 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio2c1 io2_y1 pcasc io2_x1 vdd sg13_hv_pmos w=0.3u l=1.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio2s1 io2 sel0 io2_y1 vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xio2d2_1 io2_x2 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio2d2_2 io2_x2 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio2c2 io2_y2 pcasc io2_x2 vdd sg13_hv_pmos w=0.6u l=1.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xio2s2 io2 sel1 io2_y2 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xio2d3_1 io2_x3 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio2d3_2 io2_x3 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio2d3_3 io2_x3 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio2d3_4 io2_x3 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio2c3 io2_y3 pcasc io2_x3 vdd sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xio2s3 io2 sel2 io2_y3 vdd sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xio2d4_1 io2_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio2d4_2 io2_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio2d4_3 io2_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio2d4_4 io2_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio2d4_5 io2_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio2d4_6 io2_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio2d4_7 io2_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio2d4_8 io2_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio2c4 io2_y4 pcasc io2_x4 vdd sg13_hv_pmos w=2.4u l=1.2u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xio2s4 io2 sel3 io2_y4 vdd sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* io3 = (fsel + 1) Iptat/6, one D per Iptat/6
xio3d0_1 io3_x0 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio3c0 io3_y0 pcasc io3_x0 vdd sg13_hv_pmos w=0.3u l=1.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio3s0 io3 enb io3_y0 vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xio3d1_1 io3_x1 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio3c1 io3_y1 pcasc io3_x1 vdd sg13_hv_pmos w=0.3u l=1.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio3s1 io3 sel0 io3_y1 vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xio3d2_1 io3_x2 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio3d2_2 io3_x2 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio3c2 io3_y2 pcasc io3_x2 vdd sg13_hv_pmos w=0.6u l=1.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xio3s2 io3 sel1 io3_y2 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xio3d3_1 io3_x3 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio3d3_2 io3_x3 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio3d3_3 io3_x3 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio3d3_4 io3_x3 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio3c3 io3_y3 pcasc io3_x3 vdd sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xio3s3 io3 sel2 io3_y3 vdd sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xio3d4_1 io3_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio3d4_2 io3_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio3d4_3 io3_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio3d4_4 io3_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio3d4_5 io3_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio3d4_6 io3_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio3d4_7 io3_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio3d4_8 io3_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio3c4 io3_y4 pcasc io3_x4 vdd sg13_hv_pmos w=2.4u l=1.2u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xio3s4 io3 sel3 io3_y4 vdd sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* vcls = vgnd + VBE + VGS at Io
* No cascode here: vcls reaches 2.7 V at -40 C, so the D units need all of the
* headroom left at 3.0 V.
xvd0_1 vl_x0 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvs0 vcls enb vl_x0 vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvd1_1 vl_x1 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvs1 vcls sel0 vl_x1 vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvd2_1 vl_x2 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvd2_2 vl_x2 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvs2 vcls sel1 vl_x2 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xvd3_1 vl_x3 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvd3_2 vl_x3 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvd3_3 vl_x3 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvd3_4 vl_x3 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvs3 vcls sel2 vl_x3 vdd sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xvd4_1 vl_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvd4_2 vl_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvd4_3 vl_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvd4_4 vl_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvd4_5 vl_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvd4_6 vl_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvd4_7 vl_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvd4_8 vl_x4 pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvs4 vcls sel3 vl_x4 vdd sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* replica of the clamp devices (w=2u l=0.5u at 2 Io)
xvn vcls vcls vcln vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvq vcln vcln vgnd vss npn13G2 Nx=1 selft=0
* wire
C2 vcls vss 30f

* ivg
xug gx pgate vdd vdd sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcg ivg pcasc gx vdd sg13_hv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* vref = VBE + 7 Iptat R, about 1.05 V; vref90 is two R below, about 0.9 vref
* seven units of the PTAT resistor, so the PTAT term is a resistor ratio
xur rx pgate vdd vdd sg13_hv_pmos w=3u l=5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcr vref pcasc rx vdd sg13_hv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xr1 vref vr1 vss rppd w=1u l=133u
xr2 vr1 vref90 vss rppd w=1u l=133u
xr3 vref90 vr3 vss rppd w=1u l=133u
xr4 vr3 vr4 vss rppd w=1u l=133u
xr5 vr4 vr5 vss rppd w=1u l=133u
xr6 vr5 vr6 vss rppd w=1u l=133u
xr7 vr6 vq vss rppd w=1u l=133u
xqr vq vq vss vss npn13G2 Nx=1 selft=0

* bias ready 1: Iptat above half, by a delta-VBE comparison
* Two copies of Iptat/2 (three D each) feed a 1:8 npn pair with four PTAT
* resistors under the 8. The 8 side wins below half of Iptat, exactly where
* the PTAT cell's own balance would sit, so the trip tracks Iptat over corners.
xkd1_1 ka pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkd1_2 ka pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkd1_3 ka pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkc1 kvcb pcasc ka vdd sg13_hv_pmos w=0.9u l=1.2u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xkn1 kvcb kvcb kqa vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkq1 kqa kqa vss vss npn13G2 Nx=1 selft=0
xkq8a kqc kqa kqe vss npn13G2 Nx=1 selft=0
xkq8b kqc kqa kqe vss npn13G2 Nx=1 selft=0
xkq8c kqc kqa kqe vss npn13G2 Nx=1 selft=0
xkq8d kqc kqa kqe vss npn13G2 Nx=1 selft=0
xkq8e kqc kqa kqe vss npn13G2 Nx=1 selft=0
xkq8f kqc kqa kqe vss npn13G2 Nx=1 selft=0
xkq8g kqc kqa kqe vss npn13G2 Nx=1 selft=0
xkq8h kqc kqa kqe vss npn13G2 Nx=1 selft=0
xkr1 kqe kr1 vss rppd w=1u l=133u
xkr2 kr1 kr2 vss rppd w=1u l=133u
xkr3 kr2 kr3 vss rppd w=1u l=133u
xkr4 kr3 vss vss rppd w=1u l=133u
* collector cascode keeps the 8 at Vcb near zero
xkn8 cmp kvcb kqc vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkd2_1 kb pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkd2_2 kb pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkd2_3 kb pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkc2 cmp pcasc kb vdd sg13_hv_pmos w=0.9u l=1.2u as=0.306p ad=0.306p ps=2.48u pd=2.48u

* bias ready 2: vgnd above vref90
xgd1 gtail pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgd2 gtail pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* xgpa is 1.5 times xgpb: with both inputs at 0 V the output reads not ready
xgpa goa vgnd gtail vdd sg13_hv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xgpb gob vref90 gtail vdd sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgna goa gob vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgnb gob gob vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgn2 vgok goa vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgd3 vgok pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bias ready 3: Io flowing in the vcls branch
* xin mirrors twice the vcls current against one D; iok falls once Io > Iptat/12.
xin iok vcls vcln vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xid iok pdac vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xip iook iok vdd vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.5u/4u: about Iptat/8 from the turnaround line
xis iook m1 vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* rdyb = NAND(cmp, vgok, iook)
xrp1 rdyb cmp vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp2 rdyb vgok vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp3 rdyb iook vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn1 rdyb cmp rn1 vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn2 rn1 vgok rn2 vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn3 rn2 iook vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrpi rdy rdyb vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrni rdy rdyb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* power-down
xpp pdac en vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpi iok en vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpn1 nt enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpn2 m1 enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpn3 vref enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpn4 vcls enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpn5 kvcb enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpn6 cmp enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpn7 goa enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpn8 vgok enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpn9 iook enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* vcl, the gate of the fold common gates: one replica VSG below vcln, so that every
* push collector sits near vgnd + VBE. The replica runs at Iptat, about half the density of a
* common gate (2u/0.45u at 2 Io), so f sits a little above vcln.
xvr vcl vcl vcln vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xvk1 vcl m1 vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ one DAC reference unit
xpnc vcl enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends leef_bias
