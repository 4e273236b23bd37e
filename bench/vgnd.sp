vgnd buffer loop gain and output impedance

* supplies and bias
vsup vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vref vref 0 1.0
iivg 0 ivg 1.6u

xbuf vdd 0 vref ivg en enb vgnd vfb leef_vgnd

* loop break: closed at DC, open with ac injection at vfb
lbreak vgnd vfb 1G
cbreak vfb inject 1
vinject inject 0 dc 0 ac 1
itest 0 vgnd dc 0 ac 0

* load, to be replaced by the filter
cload vgnd 0 2p
rload vgnd vload 10k
vload vload 0 1.0

.control
set num_threads=1

op
let offset_mv = (v(vgnd) - v(vref)) * 1000
let idd_ua = -i(vsup) * 1e6
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"

* loop gain
ac dec 40 10 1G
let loop = -v(vgnd) / v(vfb)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf_hz
let phase_margin_deg = 180 + phase_at_ugf
let ugf_mhz = ugf_hz / 1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_mhz = $&ugf_mhz"
set loop_plot = $curplot

* Zg with the loop closed. With vfb ac-grounded the loop is open, so
* Zg = Zopen / (1 + T) by Blackman's formula at this break point.
alter itest acmag=1
alter vinject acmag=0
ac dec 40 10 1G
let zg = v(vgnd) / (1 + {$loop_plot}.loop)
let zg_mag = abs(zg)
let zg_deg = 180 / pi * cph(zg)
meas ac zg_ohm find zg_mag at=10e6
meas ac zg_phase_deg find zg_deg at=10e6

echo "zg_ohm = $&zg_ohm"
echo "zg_phase_deg = $&zg_phase_deg"
.endc
.end
