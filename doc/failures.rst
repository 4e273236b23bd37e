Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix.
Figures are from hand runs at the typical corner with ideal bias currents unless a sign-off run is named.

Conveyors
---------

Push current sensed by a PMOS diode
   The first X stage sensed the push collector with a PMOS diode through an NMOS clamp, and copied it with
   PMOS and NMOS mirrors. At 3.2 uA every gate line had its pole near 100 MHz, so each conveyor lagged by
   about 0.1 rad at 10 MHz. The fitted Q was 1.27 at the Q = 1 setting and the shape error was 40 to 70 %.
   Fix: the push collectors are folded into a PMOS common gate, and each output that needs -ix has its
   own X stage, so no signal passes a PMOS gate line.

HP output without the damping term
   The first CCCII1 sent -k1 ix1 to C1 and the BP pin only. The HP pin then carried k3 iin - ix2, and the
   notch did not notch (|LP + HP| stayed near 1 at f0). Fix: a third -k1 ix1 copy goes to the HP pin, so
   the HP pin carries the whole current into C1.

Short-channel PMOS copy mirrors
   Inverting copies through PMOS mirrors with L = 0.45 um had their diode at 0.9 V and their outputs at
   2.3 V. Channel-length modulation gave DC errors of 15 to 20 % of 2 Io at the outputs and a gain error of
   8 %, which moved the LP gain against HP. Fix: those mirrors are gone (see above); the remaining PMOS
   current sources have L = 2 um.

Push collector into an npn diode
   A variant with vgnd near 0.4 V tied the push collectors straight to an npn diode line to save the fold.
   Both the collector and the diode draw current from that node and nothing sources it, so the operating
   point collapsed (v1 at 3.3 V, v2 at 0 V). Fix: the fold stays.

Lag of the common gate
   The source node of the fold's common gate sits at about 25 kOhm with 20 fF, which alone gave 6 degrees
   at 30 MHz in CCCII3. Widening the device did not help, since its capacitance grew with its gm. Fix: a
   1 pF MIM capacitor from the source to the drain carries the signal past the node above a few MHz.

Input path of CCCII3
   With CCCII3 at Io, the input pole (Rx3 with the source's 50 fF and the X node's own 20 fF) and the npn
   copy line lagged by about 10 degrees at 30 MHz, common to every output. HP, notch and all-pass were 14 to
   18 % off the fitted biquad near 3 f0. Scaling the X stage alone or the copy line alone changed little;
   both had to run faster. Fix: CCCII3 runs its lines at 4 Io. The cost is about 55 uA, which puts the
   power row out of reach in this cut (see the pending list).

Lead resistor on C1
   A lead resistor in series with C1 compensated the loop but added the same lead to the LP and BP outputs,
   which then led the fit by up to 8 degrees at 3 f0. Fix: the only lead resistor is on C2, 300 Ohm at
   fsel = 5, scaled as 1/(fsel + 1).

Operating point of the whole filter
   The complete filter found no DC operating point with ngspice's default gmin (gmin and source stepping
   failed, then the transient operating point stopped on a too-small step after almost three minutes).
   Fix: the decks that need the running operating point set gmin to 1e-10 S.

Signal ground buffer
--------------------

Miller compensation
   Plain Miller compensation left Zg at 1.1 to 1.4 kOhm at 10 MHz. Fix: the compensation capacitor returns
   to the cascode source, which gave about 2.5 times lower Zg with about 90 degrees of phase margin.

Output quiescent current
   With L = 0.5 um the output devices carried 13.5 uA instead of 8 uA, because DIBL made them differ from
   their replicas at another Vds. Fix: L = 1 um for the output and reference devices and 2 um for the
   floating pair and its replicas.

Systematic offset
   The ivg mirror sinks sat at 0.16 to 0.28 V Vds against 0.77 V on their diode, so the offset was -5 to
   -10 mV. Fix: a 1.0 V cascode bias from a 1u/16u diode and L = 4 um mirror units. Taking the cascode gate
   from ivg to save a branch gave -8 to -22 mV and was reverted.

Wake after a larger compensation capacitor
   Settling reached 0.30 us. Fix: the input tail went from 3.2 to 4.8 uA.

Level shifter
-------------

Leakage of thin-oxide inverters
   Inverters of sg13_lv devices on vddd leaked 5.3 nA at ff and 85 C. Fix: sg13_hv devices, 0.02 nA.

Power-up at cold
   The lo node was left at 1.16 V after power-up at -40 C, coupled up by PMOS gate capacitance, and outb sat
   at 3.37 V with a crowbar path. Fix: a small NMOS clamp gated by hi.

Slow outb edge
   The 0.5u/4u latch PMOS gave 15.5 ns. Fix: 0.5u/2u, 10.1 ns at worst.
