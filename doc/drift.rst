Drift of f0
===========

f0 is set by the two integrators, f0 = 1/(2 pi sqrt(Rx1 Rx2 C1 C2)) with Rx = n VT/(2 Io) for a
push pair at 2 Io, where n is the npn emission coefficient. Every Io is a mirror copy of Iptat =
n VT ln 8 / R, where R is the rppd resistor of the PTAT cell. Both n and VT cancel, so f0 follows
1/R and the MIM capacitors, and every ratio between the PTAT core and the push pairs must hold
over temperature. This page breaks the drift down by part at -40, 27 and 85 C, at the typical
corner and the 10 MHz setting (fsel = 5, Q = 1).

How the parts are measured
--------------------------

``bench/cases/drift_parts.sp`` solves the operating point of the whole filter at the three
temperatures and prints:

- Iptat, the emitter current of the eight PTAT npn, and R, their emitter level over Iptat
- Io1 and Io2, the current of each conveyor's Io diode, against Iptat
- pb, the PMOS source line fed from Io1, against Io1
- the push current of each integrator against 2 Io (xqv2 of CCCII1 drives C2, xqm of CCCII2
  drives C1), and the beta of a push device
- f0_gm, the f0 that the push currents give as Ic/VT with 2 pF on each node and nothing else

It runs with ``signoff sim bench/cases/cases.toml drift_parts --corner typical``. The measured f0
comes from the drift bench (``signoff sim signoff/leef.toml drift --corner typical``), the peak of
the band-pass response at each temperature.

The first circuit
-----------------

The figures below are from a hand-run operating-point deck with the same probes on the netlist of
commit 81cb8e9, whose device names differ from today's. Its feeds of the PMOS source lines were
single NMOS devices narrowed to 1.86 um for their higher drain voltage, and its half units were
1 um wide against 2 um whole units.

.. list-table::
   :header-rows: 1

   * - Part
     - -40 C
     - 27 C
     - 85 C
   * - Iptat (uA)
     - 1.2466
     - 1.6065
     - 1.9135
   * - Io1 / Iptat
     - 0.9992
     - 0.9985
     - 0.9980
   * - pb / Io (narrowed feed)
     - 1.0187
     - 1.0001
     - 0.9885
   * - push / 2 Io, C2 integrator
     - 1.0033
     - 0.9806
     - 0.9658
   * - push / 2 Io, C1 integrator
     - 1.0748
     - 1.0050
     - 0.9624
   * - push beta
     - 1228
     - 693
     - 513
   * - f0 from the push currents, against 27 C
     - +4.56 %
     - 0
     - -3.11 %
   * - measured f0 (MHz)
     - 9.368
     - 8.855
     - 8.486

The measured drift was +5.8 % and -4.2 %. Almost all of it came from the push currents, because
each integrator's push current is what its sources leave after its sinks, and the source line
followed the narrowed feed, whose ratio moved by 3 % over temperature. The half units added a
further 1.3 to 1.6 % in opposite directions in the two integrators. Base current through the Y
shift diode adds about 2/beta to Rx, which is 0.16 to 0.39 % here and moves f0 by about 0.1 %, so
it needed no repair.

The repaired circuit
--------------------

Every source and sink of the conveyors is now a count of one unit (w = 1 um, l = 2 um at Io/2),
and each PMOS source line is fed by two units under an NMOS cascode whose gate sits on a second
diode stacked on the Io diode, so that the feed sees the drain voltage of its diode. Run of
``signoff sim bench/cases/cases.toml drift_parts --corner typical`` on commit fb5734e:

.. list-table::
   :header-rows: 1

   * - Part
     - -40 C
     - 27 C
     - 85 C
   * - Iptat (uA)
     - 1.2466
     - 1.6065
     - 1.9135
   * - R of the PTAT cell (kOhm)
     - 33.917
     - 34.240
     - 34.619
   * - Io1 / Iptat
     - 0.99916
     - 0.99846
     - 0.99796
   * - pb / Io1
     - 1.0003
     - 1.0002
     - 1.0002
   * - push / 2 Io, C2 integrator
     - 0.98564
     - 0.98780
     - 0.98897
   * - push / 2 Io, C1 integrator
     - 0.97025
     - 0.97507
     - 0.97781
   * - push beta
     - 1227
     - 694
     - 513
   * - f0_gm (MHz)
     - 9.6485
     - 9.6868
     - 9.6837

The push currents now hold within 0.34 % and 0.78 % over temperature, and f0_gm moves by -0.40 %
and -0.03 %. The push currents sit 1 to 3 % below 2 Io at every temperature, which moves f0 but
not its drift.

What is left
------------

R rises by 1.1 % from 27 to 85 C and falls by 0.94 % at -40 C, so f0 moves by about -1.1 % and
+0.95 % from the resistor alone. f0_gm leaves n out, and n rises with temperature (the card's
nf is 1.018 with a coefficient of 1.5e-4/K), which is why Iptat/T and f0_gm stay nearly flat
while the true gm follows 1/R. The drift bench at typical on commit fb5734e gives 8.8368, 8.7533 and 8.6452 MHz, so +0.95 %
and -1.24 % against 27 C, and about 0.3 % at each end is not accounted for by these parts. A
resistor with a lower temperature coefficient in the PTAT cell would take out most of what is
left. The f0 of 8.75 MHz against the 9.52 MHz that the push currents give as Ic/(n VT) is set by the node
capacitances on v1 and v2 and by the emitter and base resistances of the push devices, and it
is trimmed by fsel.

Attempts
--------

Each step was run at the typical corner with ``signoff sim signoff/leef.toml BENCH --corner
typical`` (the shape is function_typical from the response bench).

.. list-table::
   :header-rows: 1

   * - Step
     - f0_drift
     - Shape
     - Power
   * - first circuit, old following-stage load
     - 5.79 %
     - 4.96 %
     - 0.2826 mW
   * - the load made the X3 input of a real next stage (two leef_xstage, PTAT bias)
     - 5.77 %
     - 7.03 %
     -
   * - feeds as whole units under a cascode
     - 1.384 %
     - 6.99 %
     - 0.2830 mW
   * - every source and sink a count of one Io/2 unit
     - 1.235 %
     - 7.28 %
     - 0.2818 mW
   * - CCCII3 npn line at 3 Io, 10.5 kOhm emitter resistors, 185 fF leads
     - 1.276 %
     - 3.999 %
     - 0.3058 mW
   * - CCCII3 back to its 1.5 Io line, because the 3 Io line found no operating point at
       fast_cold and -40 C and for 6 of 10 mismatch samples of the quality bench
     - 1.235 %
     - 7.28 %
     - 0.2818 mW
   * - Y-shift bypass of every X stage at 0.5 pF for the wake at slow_cold; figures from the whole
       run on commit cbc6060 (``.ci/run``), where f0_drift is 1.62 % at worst, at slow_hot
     - 1.268 %
     - 8.44 %
     - 0.2818 mW
