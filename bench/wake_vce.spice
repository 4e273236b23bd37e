* Vce of every npn13G2 of the filter, one vector a device, to the file named in $vce_file
* Written by python3 -m leef.netlist from cells/ and bench/fixture.spice, not by hand.
let xa__xdut__xcore__xptat__xq1a = v(xa.xdut.xcore.xptat.base)
let xa__xdut__xcore__xptat__xq1b = v(xa.xdut.xcore.xptat.base)
let xa__xdut__xcore__xptat__xq1c = v(xa.xdut.xcore.xptat.base)
let xa__xdut__xcore__xptat__xq1d = v(xa.xdut.xcore.xptat.base)
let xa__xdut__xcore__xptat__xq8_1 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_2 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_3 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_4 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_5 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_6 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_7 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_8 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_9 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_10 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_11 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_12 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_13 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_14 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_15 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_16 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_17 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_18 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_19 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_20 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_21 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_22 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_23 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_24 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_25 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_26 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_27 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_28 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_29 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_30 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_31 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xq8_32 = v(xa.xdut.xcore.xptat.colb) - v(xa.xdut.xcore.xptat.emb)
let xa__xdut__xcore__xptat__xqc = v(xa.xdut.xcore.xptat.ec)
let xa__xdut__xcore__xbias__xvq = v(xa.xdut.xcore.xbias.vcln) - v(vga)
let xa__xdut__xcore__xbias__xqr = v(xa.xdut.xcore.xbias.vq)
let xa__xdut__xcore__xbias__xkq1 = v(xa.xdut.xcore.xbias.kqa)
let xa__xdut__xcore__xbias__xkq8a = v(xa.xdut.xcore.xbias.kqc) - v(xa.xdut.xcore.xbias.kqe)
let xa__xdut__xcore__xbias__xkq8b = v(xa.xdut.xcore.xbias.kqc) - v(xa.xdut.xcore.xbias.kqe)
let xa__xdut__xcore__xbias__xkq8c = v(xa.xdut.xcore.xbias.kqc) - v(xa.xdut.xcore.xbias.kqe)
let xa__xdut__xcore__xbias__xkq8d = v(xa.xdut.xcore.xbias.kqc) - v(xa.xdut.xcore.xbias.kqe)
let xa__xdut__xcore__xbias__xkq8e = v(xa.xdut.xcore.xbias.kqc) - v(xa.xdut.xcore.xbias.kqe)
let xa__xdut__xcore__xbias__xkq8f = v(xa.xdut.xcore.xbias.kqc) - v(xa.xdut.xcore.xbias.kqe)
let xa__xdut__xcore__xbias__xkq8g = v(xa.xdut.xcore.xbias.kqc) - v(xa.xdut.xcore.xbias.kqe)
let xa__xdut__xcore__xbias__xkq8h = v(xa.xdut.xcore.xbias.kqc) - v(xa.xdut.xcore.xbias.kqe)
let xa__xdut__xcore__xvgnd__xref_q = v(xa.xdut.xcore.xvgnd.qref)
let xa__xdut__xcore__xvgnd__xout_q1 = v(vga)
let xa__xdut__xcore__xvgnd__xout_q2 = v(vga)
let xa__xdut__xcore__xvgnd__xout_q3 = v(vga)
let xa__xdut__xcore__xvgnd__xout_q4 = v(vga)
let xa__xdut__xcore__xvgnd__xout_q5 = v(vga)
let xa__xdut__xcore__xc1__xqv2__xq1 = v(xa.xdut.xcore.xc1.av2) - v(xa.xdut.xcore.v1)
let xa__xdut__xcore__xc1__xqv2__xq3a = v(xa.xdut.xcore.xc1.fv2) - v(vga)
let xa__xdut__xcore__xc1__xqv2__xq3b = v(xa.xdut.xcore.xc1.fv2) - v(vga)
let xa__xdut__xcore__xc1__xqd__xq1 = v(xa.xdut.xcore.xc1.ad) - v(xa.xdut.xcore.v1)
let xa__xdut__xcore__xc1__xqd__xq3a = v(xa.xdut.xcore.xc1.fd) - v(vga)
let xa__xdut__xcore__xc1__xqd__xq3b = v(xa.xdut.xcore.xc1.fd) - v(vga)
let xa__xdut__xcore__xc1__xqba = v(xa.xdut.xcore.xc1.fb) - v(vga)
let xa__xdut__xcore__xc1__xqbb = v(xa.xdut.xcore.xc1.fb) - v(vga)
let xa__xdut__xcore__xc1__xqha = v(xa.xdut.xcore.xc1.fh) - v(vga)
let xa__xdut__xcore__xc1__xqhb = v(xa.xdut.xcore.xc1.fh) - v(vga)
let xa__xdut__xcore__xc2__xqm__xq1 = v(xa.xdut.xcore.xc2.am) - v(xa.xdut.xcore.v2)
let xa__xdut__xcore__xc2__xqm__xq3a = v(xa.xdut.xcore.xc2.fm) - v(vga)
let xa__xdut__xcore__xc2__xqm__xq3b = v(xa.xdut.xcore.xc2.fm) - v(vga)
let xa__xdut__xcore__xc2__xqd = v(xa.xdut.xcore.xc2.d) - v(xa.xdut.xcore.xc2.ed)
let xa__xdut__xcore__xc2__xqo1 = v(xa.xdut.xcore.v1) - v(xa.xdut.xcore.xc2.e1)
let xa__xdut__xcore__xc2__xqo2 = v(hpa) - v(xa.xdut.xcore.xc2.e2)
let xa__xdut__xcore__xc2__xqla = v(xa.xdut.xcore.xc2.fl) - v(vga)
let xa__xdut__xcore__xc2__xqlb = v(xa.xdut.xcore.xc2.fl) - v(vga)
let xa__xdut__xcore__xc2__xqr = v(xa.xdut.xcore.xc2.yr)
let xa__xdut__xcore__xc2__xqs = v(xa.xdut.xcore.xc2.yk)
let xa__xdut__xcore__xc3__xqy = v(xa.xdut.xcore.xc3.a) - v(vga)
let xa__xdut__xcore__xc3__xqxa = v(xa.xdut.xcore.xc3.f) - v(ina)
let xa__xdut__xcore__xc3__xqxb = v(xa.xdut.xcore.xc3.f) - v(ina)
let xa__xdut__xcore__xc3__xqxc = v(xa.xdut.xcore.xc3.f) - v(ina)
let xa__xdut__xcore__xc3__xqxd = v(xa.xdut.xcore.xc3.f) - v(ina)
let xa__xdut__xcore__xc3__xqd = v(xa.xdut.xcore.xc3.d) - v(xa.xdut.xcore.xc3.ed)
let xa__xdut__xcore__xc3__xqa0 = v(xa.xdut.xcore.v1) - v(xa.xdut.xcore.xc3.ea0)
let xa__xdut__xcore__xc3__xqa1 = v(xa.xdut.xcore.v1) - v(xa.xdut.xcore.xc3.ea1)
let xa__xdut__xcore__xc3__xqa2 = v(xa.xdut.xcore.v1) - v(xa.xdut.xcore.xc3.ea2)
let xa__xdut__xcore__xc3__xqa3 = v(xa.xdut.xcore.v1) - v(xa.xdut.xcore.xc3.ea3)
let xa__xdut__xcore__xc3__xqb0 = v(hpa) - v(xa.xdut.xcore.xc3.eb0)
let xa__xdut__xcore__xc3__xqb1 = v(hpa) - v(xa.xdut.xcore.xc3.eb1)
let xa__xdut__xcore__xc3__xqb2 = v(hpa) - v(xa.xdut.xcore.xc3.eb2)
let xa__xdut__xcore__xc3__xqb3 = v(hpa) - v(xa.xdut.xcore.xc3.eb3)
wrdata $vce_file xa__xdut__xcore__xptat__xq1a xa__xdut__xcore__xptat__xq1b xa__xdut__xcore__xptat__xq1c xa__xdut__xcore__xptat__xq1d xa__xdut__xcore__xptat__xq8_1 xa__xdut__xcore__xptat__xq8_2 xa__xdut__xcore__xptat__xq8_3 xa__xdut__xcore__xptat__xq8_4 xa__xdut__xcore__xptat__xq8_5 xa__xdut__xcore__xptat__xq8_6 xa__xdut__xcore__xptat__xq8_7 xa__xdut__xcore__xptat__xq8_8 xa__xdut__xcore__xptat__xq8_9 xa__xdut__xcore__xptat__xq8_10 xa__xdut__xcore__xptat__xq8_11 xa__xdut__xcore__xptat__xq8_12 xa__xdut__xcore__xptat__xq8_13 xa__xdut__xcore__xptat__xq8_14 xa__xdut__xcore__xptat__xq8_15 xa__xdut__xcore__xptat__xq8_16 xa__xdut__xcore__xptat__xq8_17 xa__xdut__xcore__xptat__xq8_18 xa__xdut__xcore__xptat__xq8_19 xa__xdut__xcore__xptat__xq8_20 xa__xdut__xcore__xptat__xq8_21 xa__xdut__xcore__xptat__xq8_22 xa__xdut__xcore__xptat__xq8_23 xa__xdut__xcore__xptat__xq8_24 xa__xdut__xcore__xptat__xq8_25 xa__xdut__xcore__xptat__xq8_26 xa__xdut__xcore__xptat__xq8_27 xa__xdut__xcore__xptat__xq8_28 xa__xdut__xcore__xptat__xq8_29 xa__xdut__xcore__xptat__xq8_30 xa__xdut__xcore__xptat__xq8_31 xa__xdut__xcore__xptat__xq8_32 xa__xdut__xcore__xptat__xqc xa__xdut__xcore__xbias__xvq xa__xdut__xcore__xbias__xqr xa__xdut__xcore__xbias__xkq1 xa__xdut__xcore__xbias__xkq8a xa__xdut__xcore__xbias__xkq8b xa__xdut__xcore__xbias__xkq8c xa__xdut__xcore__xbias__xkq8d xa__xdut__xcore__xbias__xkq8e xa__xdut__xcore__xbias__xkq8f xa__xdut__xcore__xbias__xkq8g xa__xdut__xcore__xbias__xkq8h xa__xdut__xcore__xvgnd__xref_q xa__xdut__xcore__xvgnd__xout_q1 xa__xdut__xcore__xvgnd__xout_q2 xa__xdut__xcore__xvgnd__xout_q3 xa__xdut__xcore__xvgnd__xout_q4 xa__xdut__xcore__xvgnd__xout_q5 xa__xdut__xcore__xc1__xqv2__xq1 xa__xdut__xcore__xc1__xqv2__xq3a xa__xdut__xcore__xc1__xqv2__xq3b xa__xdut__xcore__xc1__xqd__xq1 xa__xdut__xcore__xc1__xqd__xq3a xa__xdut__xcore__xc1__xqd__xq3b xa__xdut__xcore__xc1__xqba xa__xdut__xcore__xc1__xqbb xa__xdut__xcore__xc1__xqha xa__xdut__xcore__xc1__xqhb xa__xdut__xcore__xc2__xqm__xq1 xa__xdut__xcore__xc2__xqm__xq3a xa__xdut__xcore__xc2__xqm__xq3b xa__xdut__xcore__xc2__xqd xa__xdut__xcore__xc2__xqo1 xa__xdut__xcore__xc2__xqo2 xa__xdut__xcore__xc2__xqla xa__xdut__xcore__xc2__xqlb xa__xdut__xcore__xc2__xqr xa__xdut__xcore__xc2__xqs xa__xdut__xcore__xc3__xqy xa__xdut__xcore__xc3__xqxa xa__xdut__xcore__xc3__xqxb xa__xdut__xcore__xc3__xqxc xa__xdut__xcore__xc3__xqxd xa__xdut__xcore__xc3__xqd xa__xdut__xcore__xc3__xqa0 xa__xdut__xcore__xc3__xqa1 xa__xdut__xcore__xc3__xqa2 xa__xdut__xcore__xc3__xqa3 xa__xdut__xcore__xc3__xqb0 xa__xdut__xcore__xc3__xqb1 xa__xdut__xcore__xc3__xqb2 xa__xdut__xcore__xc3__xqb3
