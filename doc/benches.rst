Loop and enable-edge benches
============================

The vgnd buffer (``leef_vgnd``) holds the signal ground for X1, X2, Y3 and the capacitor plates.
It compares vgnd with vref in a PMOS pair and senses vgnd at the gate of ``xin_fb``, whose net is
brought out as vfb by ``leef_core_open``. Its load is the whole filter, so its loop gain and its
output impedance Zg can only be measured with every block in place. The second bench on this page
watches the collector-emitter voltage of every npn13G2 while en goes 1, 0, 1, because the headroom
row reads the running operating point only.

Loop gain of the vgnd buffer
----------------------------

The loop is broken at vfb, since every path of the loop passes that gate and nothing else hangs on
it. A 0 V source ``vinj`` from vfb to vgnd keeps the loop closed at DC, so the buffer and the filter
keep their own operating point and no large inductor is needed. ``bench/vgnd.sp`` runs two AC
sweeps in one deck, following Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal
stability", IEEE Circuits and Devices Magazine, January 2001:

1. a voltage run, with 1 V across ``vinj`` and the current source off
2. a current run, with ``vinj`` at 0 V and 1 A from ``iinj`` into vgnd

In each run we record v(vfb) and the current through ``vinj`` from vfb to vgnd. In the current run
the 1 A enters on the vgnd side of ``vinj``, so the deck adds it to the source current to get the
current that the formula expects at vfb. With v1, i1 from the voltage run and v2, i2 from the
current run,

::

    D = 2 (i1 v2 - v1 i2) + v1 + i2
    T = D / (1 - D)

T is the return ratio of the loop, with the loading of both sides of the break included
(``leef.measure.tian_loop_gain``). The current run is a current into the closed loop at vgnd, so
v(vgnd) per ampere is Zg itself, with no formula in between. An earlier version of the bench broke
the loop with a 1 GH inductor and took Zg as the open-loop impedance over 1 + T.

The post script ``python3 -m leef.measure loop vgnd.txt --freq 10meg --ops ...`` prints:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Meaning
   * - phase_margin_deg
     - 180 degrees plus the phase of T where \|T\| crosses 1. Where it crosses more than once, the
       least margin is printed (row vgnd_stability, at least 45 degrees).
   * - ugf_mhz
     - the frequency of that crossing
   * - zg_ohm, zg_phase_deg
     - Zg at 10 MHz, the f0 of the 10 MHz setting

A loop gain that is below unity at 10 Hz, or whose phase there lies more than 90 degrees from zero
(positive feedback, or a break turned round), is an error and gives no figure. Each AC analysis
solves the operating point again, so the deck writes both operating points and the post script
refuses them if any node differs by more than 1 mV.

The measurement code is tested in ``tests/test_loop_gain.py`` on ideal loops in ngspice, each with
resistance on both sides of the break and the same break as the bench
(``tests/cases/break.spice``). The one-pole loop has an exact margin of 96.89 degrees and the loop
with a second pole on its sense side 54.85 degrees, from the return ratio written out by hand. A
reversed break and a loop below unity must fail.

.. list-table:: vgnd bench at 10 MHz setting (fsel = 5, Q = 1)
   :header-rows: 1
   :widths: 16 16 14 14 16 12 12

   * - Corner
     - Phase margin (deg)
     - UGF (MHz)
     - Zg (Ohm)
     - Zg phase (deg)
     - vgnd (V)
     - Commit
   * - typical
     - 93.17
     - 5.04
     - 521
     - 49.1
     - 1.0423
     - c1f590c
   * - slow_cold
     - 93.71
     - 4.19
     - 599
     - 51.3
     - 1.0455
     - 6024e0f

Both come from ``signoff sim signoff/leef.toml vgnd --corner CORNER``. The slow_cold run used the
deck and measurement of commit 6024e0f, which lacks only the operating-point comparison. At
typical the two operating points agree to 0 mV. The loop has about 74 dB at 10 Hz and one pole
near 1 kHz, so it is close to a single-pole loop up to its UGF. Zg at 10 MHz is 521 Ohm, about
6.4 % of Rx = VT/(2 Io) at the 10 MHz setting (8.1 kOhm).

Peak Vce through the enable edges
---------------------------------

``bench/wake.sp`` runs two transients. The first wakes the filter with a DC input of +0.25 Io1 and
stops at 3 us. The second uses -0.25 Io1, reverses the input at 2 us and then holds it, while en
falls at 3 us and rises again at 4 us, and it stops at 6 us. After each run the deck writes the
Vce of every npn13G2 of the filter, collector node minus emitter node, as one vector a device. The
post script ``python3 -m leef.measure vce`` prints the largest value over both records, the power-
down operating point at t = 0 included, as ``vce_peak_v`` with its time ``vce_peak_us``. Row
``vce_enable_edges`` in ``signoff/leef.toml`` holds it to 1.2 V, the limit of vce_max. Note that
the nodes are the terminals of the kit's npn13G2 subcircuit, while the headroom bench reads the
internal junction voltages. The second wake also prints ``rewake_settle_us``, the LP settling after
en rises at 4 us.

The list of devices, ``bench/wake_vce.spice``, is written by ``python3 -m leef.netlist`` from
``cells/`` and ``bench/fixture.spice`` and is not edited by hand. It holds 61 devices. A test fails
when it differs from what the generator gives. The list can still miss the netlist that signoff
actually runs, so the deck also writes ``listing e`` of that netlist, and the post script matches
every bipolar device under the filter instance against the list. A device that ran without a
vector, a vector of a device that did not run, or a collector or emitter net that differs is an
error, and the message names the device.

A drawn block keeps the nets of its schematic but names its devices anew, so a device under the
drawn CCCII1 (such as ``xc1.x100``) is matched to a listed device of the same collector and
emitter nets, one for one, and its vector then reads its Vce.

The fold nodes of CCCII2 and CCCII3 are tied to their Y shifts until bias-ready and pulled to vss
in power-down (Design failures, Collectors at the enable edges). The HP and BP folds of CCCII1 have
neither, and vgnd is taken down over tens of ns, so they follow it (Design failures, Falling vgnd at
the enable edge). The HP pin is held at vgnd until bias-ready, so that it can't lift the HP fold of
CCCII1 in a second wake (Design failures, Room of the npn line and the damping folds). Bias-ready
waits for a replica of the damping Y shift of CCCII1, and io1 and io2 are boosted until that
replica trips (Design failures, Release on a replica of the damping Y shift, and Boost of the Io
lines during the wake). Every figure below comes from ``signoff sim signoff/leef.toml wake
--corner CORNER --samples 0`` on the cells of commit 2b5153a, with CCCII1 extracted. The LP
settling times are those of the +0.25 Io1 and the -0.25 Io1 wake, in that order.

.. list-table:: wake bench on the cells of commit 2b5153a
   :header-rows: 1
   :widths: 14 12 34 22 18

   * - Corner
     - Peak Vce (V)
     - Device, time
     - LP settling (us)
     - Second wake (us)
   * - typical
     - 1.075
     - CCCII3 HP copy ``xc3.xqb2``, 4.550 us
     - 0.814, 0.802
     - 0.804
   * - slow_hot
     - 1.055
     - CCCII3 HP copy ``xc3.xqb2``, 2.005 us
     - 0.801, 0.827
     - 0.811
   * - fast_cold
     - 1.084
     - CCCII3 HP copy ``xc3.xqb2``, 0.794 us
     - 0.827, 0.831
     - 0.821
   * - slow_cold
     - 1.077
     - CCCII3 HP copy ``xc3.xqb2``, 1.008 us
     - 1.024, 1.059
     - 1.018

Rows wake_settle and vce_enable_edges are met at every corner, and the wake is under the 1.2 us
design target at slow_cold too. At every corner the peak is the CCCII3 HP copy ``xc3.xqb2``, whose
collector sits on the HP pin, about one vgnd above its emitter: at the input step at slow_hot, in
the second wake at typical and in the first wake at fast_cold and slow_cold. On commit 80fb388, before
these changes, the wake at slow_cold took 1.68 and 1.54 us and the falling edge gave 1.217 V on
``xc1.xqha`` (``signoff sim`` at slow_cold).

Before the fold ties, on commit c1f590c with the schematic of CCCII1, the row was missed with
1.678 V at typical: the X quad of CCCII3 at 3.007 us, the pushes of CCCII2's X stage at 4.293 us
(1.608 V) and the HP copies of CCCII1 at the falling edge (1.216 V).

The bench runs at four corners. At typical it took 114 s on one thread before the en cycle was
added (commit 2a0538c) and 131 s with it (commit c1f590c), both on a shared machine.
