LEEF drift by part: Iptat and its resistor, the Io copies and the push currents that set Rx, at -40, 27 and 85 C
.include $ROOT/cells/leef_cccii1.spice
.include $ROOT/cells/leef_cccii2.spice
.include $ROOT/cells/leef_cccii3.spice
.include $ROOT/cells/leef_core.spice
.include $ROOT/bench/fixture.spice

.param fsel=5 qsel=0 gsel=0
vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
vsupl vdl 0 {vdd}
ven en 0 {vddd}

xa vdd vddd 0 ina lpa bpa hpa vga en leef_tb fsel={fsel} qsel={qsel} gsel={gsel}
isa 0 sa dc 0
xsa ina vga sa 0 leef_tb_source
xla lpa vga vdl 0 leef_tb_load
xba bpa vga vdl 0 leef_tb_load
xha hpa vga vdl 0 leef_tb_load

.include $ROOT/bench/start.spice

.control
set num_threads=1
foreach celsius -40 27 85
  option temp=$celsius
  op
  if $celsius < 0
    set label = m40
  else
    set label = $celsius
  end

  * Iptat is the emitter current of the eight PTAT npn, and its resistor is their emitter level over it
  let iptat = @q.xa.xdut.xcore.xptat.xq8a.qnpn13g2[ie] + @q.xa.xdut.xcore.xptat.xq8b.qnpn13g2[ie]
  let iptat = iptat + @q.xa.xdut.xcore.xptat.xq8c.qnpn13g2[ie] + @q.xa.xdut.xcore.xptat.xq8d.qnpn13g2[ie]
  let iptat = iptat + @q.xa.xdut.xcore.xptat.xq8e.qnpn13g2[ie] + @q.xa.xdut.xcore.xptat.xq8f.qnpn13g2[ie]
  let iptat = iptat + @q.xa.xdut.xcore.xptat.xq8g.qnpn13g2[ie] + @q.xa.xdut.xcore.xptat.xq8h.qnpn13g2[ie]
  let iptat = abs(iptat)
  let rptat = v(xa.xdut.xcore.xptat.emb) / iptat

  * Io of each conveyor is the current of its diode units, and pb the source line fed from it
  let io1 = @n.xa.xdut.xcore.xc1.xmnd1.nsg13_hv_nmos[ids] + @n.xa.xdut.xcore.xc1.xmnd2.nsg13_hv_nmos[ids]
  let io2 = @n.xa.xdut.xcore.xc2.xmnd1.nsg13_hv_nmos[ids] + @n.xa.xdut.xcore.xc2.xmnd2.nsg13_hv_nmos[ids]
  let pb1 = @n.xa.xdut.xcore.xc1.xmnp1.nsg13_hv_nmos[ids] + @n.xa.xdut.xcore.xc1.xmnp2.nsg13_hv_nmos[ids]

  * push pairs of the two integrators: xqv2 drives C2, xqm drives C1
  let push1 = @q.xa.xdut.xcore.xc1.xqv2.xq3a.qnpn13g2[ic] + @q.xa.xdut.xcore.xc1.xqv2.xq3b.qnpn13g2[ic]
  let push2 = @q.xa.xdut.xcore.xc2.xqm.xq3a.qnpn13g2[ic] + @q.xa.xdut.xcore.xc2.xqm.xq3b.qnpn13g2[ic]
  let beta = @q.xa.xdut.xcore.xc1.xqv2.xq3a.qnpn13g2[ic] / @q.xa.xdut.xcore.xc1.xqv2.xq3a.qnpn13g2[ib]

  * f0 that the push transconductances give with 2 pF on each node, nothing else
  let vt = 1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19
  let f0_gm = sqrt(push1 * push2) / vt / (2 * 3.14159265 * 2e-12)

  let figure = iptat * 1e6
  echo "iptat_ua_$label = $&figure"
  let figure = rptat / 1e3
  echo "rptat_kohm_$label = $&figure"
  let figure = io1 / iptat
  echo "io1_per_iptat_$label = $&figure"
  let figure = io2 / iptat
  echo "io2_per_iptat_$label = $&figure"
  let figure = pb1 / io1
  echo "pb_per_io_$label = $&figure"
  let figure = push1 / (2 * io1)
  echo "push1_per_2io_$label = $&figure"
  let figure = push2 / (2 * io2)
  echo "push2_per_2io_$label = $&figure"
  let figure = beta
  echo "beta_$label = $&figure"
  let figure = f0_gm / 1e6
  echo "f0_gm_mhz_$label = $&figure"
end

let iin_dc_ua = i(v.xsa.vm) * 1e6
let vgnd_v = v(vga)
echo "iin_dc_ua = $&iin_dc_ua"
echo "vgnd_v = $&vgnd_v"
.endc
.end
