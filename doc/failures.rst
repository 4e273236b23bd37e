Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix.
The conveyor figures are from hand runs at the typical corner with ideal bias currents unless a sign-off run
is named. The entries for the bias blocks, the signal ground buffer and the level shifter come from the block
runs made while those blocks were designed, at the corners they name.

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
   which then led the fit by up to 8 degrees at 3 f0. Fix: the only lead resistor is on C2, scaled as
   1/(fsel + 1). The ideal-bias runs chose 300 Ohm at fsel = 5; the units as built give 361 Ohm
   (a small-signal run of one unit and its switch at typical), and the whole-filter runs use that.

Operating point of the whole filter
   The complete filter found no DC operating point: gmin and source stepping failed, and ngspice's
   transient fallback then stopped on a too-small step or, worse, ended with nodes still moving (a
   bench read 0.26 uA through an input whose only DC path carried 0.2 nA). The npn self-heating
   node returns NaN at zero current, so every npn13G2 now runs with selft=0 (the rise is under
   0.2 K at a few uW). The first repair set gmin to 1e-10 S, put a 1 pS shunt on every node and
   started from guesses for 214 nodes copied from one converged typical run. That held the typical
   runs up by luck and still failed at some corners, at -40 C and for 7 of 10 mismatch samples.
   Fix: the decks were solved without the shunt to find the nodes that only gmin defined (about 60
   power-down nodes of the bias blocks and the conveyor gate lines), and each got a real DC path.
   The copied guesses, the shunt and the gmin option are gone, and the decks start from values
   written by rule in ``bench/start.spice``.

Strong power-down holds on the conveyor lines
   The first holds that keep the conveyor gate lines at their rails in power-down were short
   switches. During DC iteration at -40 C a switch half on starved a running line, and the
   operating point fell to the transient fallback. Fix: the holds are long and weak (0.5 um by
   10 um), so they define the lines in power-down and cannot pull a running line.

Load of the following stage
   With each output loaded by a leef_xstage X input at 1.6 uA (Rx about 8 kOhm), the pin capacitance
   (55 fF on the HP pin, 25 fF on LP and BP) made a pole near 300 MHz, and the shape error rose from
   4.8 % with ideal loads to 16 %. The bench load then became four leef_xstage stages in parallel
   (eight push devices, Rx about 2 kOhm), which is stronger than the X3 input of a real next stage.
   Fix: the load is two leef_xstage stages (four push devices at Io, Rx about 4 kOhm, as CCCII3's
   X3) biased from a PTAT current, 1.6 uA at 27 C. With the honest load the shape error rose from
   4.96 % to 7.03 % on the same filter.

Feed ratio of the PMOS source lines
   Each PMOS source line was fed by one NMOS unit narrowed to 1.86 um, because its drain sits about
   1.5 V above its diode's. The narrowing held the ratio at 27 C only: pb/Io went from 1.019 at -40 C
   to 0.989 at 85 C, each integrator's push current (its sources less its sinks) followed it, and
   f0 drifted by 5.8 %. Fix: whole units under an NMOS cascode whose gate sits on a second diode
   stacked on the Io diode, so that the feed sees its diode's drain voltage; f0_drift 1.38 %.

Half-width units
   Half units 1 um wide against whole units 2 um wide changed their ratio with temperature, and
   moved the push currents of the two integrators by 1.6 % and 1.3 % in opposite directions. Fix:
   every conveyor source and sink is a count of one unit (w = 1 um, l = 2 um at Io/2); f0_drift
   1.24 % (Drift of f0).

Operating point with a 3 Io line in CCCII3
   CCCII3's npn line at 3 Io (a 7 Io fold, 10.5 kOhm emitter resistors and 185 fF leads) brought
   the shape at typical to 4.0 % under the honest load. Its operating point did not solve at the
   fast_cold corner at -40 C (dynamic gmin, true gmin and source stepping all failed, then the
   transient fallback), nor for 6 of 10 mismatch samples of the quality bench, and the logs show
   the emitter resistors of the npn lines driven past the model's vmax while Newton searched.
   Other resistor widths moved the failure between the Q = 4 point and the cold corner. The 3 Io
   copy and give-back meet on v1, whose only DC path is the damping stage of CCCII1 (it sinks Io/2
   and sources 2 Io), so during DC iteration a larger difference drove v1 to a rail. The solution
   exists (a ``dc temp`` sweep from 27 C carried it to -40 C). An anti-parallel pair of npn diodes
   from v1 to vgnd, off in operation, made the cold corner solve, with a shape of 4.0 %, but the
   Q = 4 point of the quality bench then failed at typical and for a mismatch sample, with emitter
   nodes of the npn lines of CCCII2 and CCCII3 driven to about 1e10 V by Newton. Not fixed: CCCII3
   keeps its 1.5 Io line, whose operating point solves everywhere, and the shape stays unmet.

Attempts on the shape error at typical
   With the two-stage load and the unit-built conveyors (7.28 % as built), runs of the response
   bench at typical with changed copies of the deck gave: CCCII3 HP leads of 80 fF 9.18 % and
   150 fF 10.81 %; the CCCII2 emitter lead at 60 fF 7.27 % and 100 fF 7.36 %; pairs of v1 and HP
   leads with that lead at 60 fF 7.71 to 9.30 %; vgnd made stiff with 100 pF, as a diagnosis only,
   6.62 %. The 3 Io line of the entry above reached 3.7 to 4.1 % with leads of 170 to 185 fF but
   has no robust operating point. The first cut's attempts under the four-stage load were 7.7 to
   8.3 % (a lighter HP wire estimate, Rz 20 % lower and 30 % higher). The Y-shift bypass then went
   from 1 pF to 0.5 pF for the wake (next entry), which gave 8.44 % at typical. The row stayed unmet
   until the emitter leads of CCCII3 were set again for the drawn CCCII1 (Layout, Shape error of
   the whole filter on the drawn CCCII1).

Wake at the slow cold corner
   With the unit-built conveyors the wake settled in 1.56 us at slow_cold, over the 1.5 us row.
   A run with the inner nodes saved showed three causes in turn. The vgnd buffer's cascode bias
   (0.2 uA into a 0.5 um by 16 um diode) comes up only 0.3 us after its pbias line, so for a while
   the floating driver lifts the npn sink's base with no input stage to hold it, and vgnd, already
   at 0.5 V, collapsed to 10 mV at 0.5 us and took bias-ready back down. The release then came
   only at 1.0 us, and each 1 pF Y-shift bypass needed another 0.6 us to charge its diode's VBE
   from Io, so the integrators were kicked at the release and LP settled at 1.56 us. Smaller
   power-down holds (less charge injected into the source lines) and a cascode bias four times
   faster did not stop the collapse, because pbias itself arrives late. Fix: the Y-shift bypass is
   0.5 pF, and the wake settles in 1.24 us at slow_cold and 0.82 us at typical. It costs shape
   (8.44 % at typical, 9.76 % at fast_cold against the 10 % of the function row). 0.75 pF gave
   1.60 us. The collapse of vgnd at the slow corner is not fixed.

Cost of the 0.5 pF Y-shift bypass in Q, and the attempts to win the 1 pF back
   The whole run on commit cbc6060 showed what the smaller bypass costs in Q. At typical the Q
   error went from 2.04 % and 3.89 % (1 pF, commit fb5734e) to 4.76 % and 14.16 % at Q = 1 and 4,
   and over the mismatch samples to 17.2 % and 52.2 % at sample 8. Both corner rows are still met.
   Three attempts followed, each run at one corner.

   Rz units of 9 um and 12 um instead of 5 um, to give back the phase lead that the bypass took away
   (``signoff sim signoff/leef.toml quality`` and ``response`` at typical): Q errors of 2.81 % and
   5.52 %, then 1.40 % and 0.15 %, but the shape rose to 8.91 % and 9.26 %, which leaves no margin
   under the 10 % of the function row at fast_cold, and with 12 um mismatch sample 3 found no
   operating point. Rz stays at 5 um.

   A hold on the vgnd buffer's output stage (a kicked node, released once the cascode bias is
   up, holds the npn sink base low and the PMOS gate high), on a hand-run copy of the slow_cold
   wake deck with a 1 pF bypass: vgnd still fell to 10 mV at 0.5 us with both output devices held
   off. The collapse is therefore not the floating driver alone. It comes as Io arrives, and the
   likely cause, not yet measured device by device, is that the NMOS sinks of the conveyors on
   vgnd come up before their PMOS sources while nothing drives vgnd until the buffer runs.

   The same hold with a pull of 8 Iptat/2 on pbias while it lasts, so that the buffer runs from
   0.55 us: the dip was short (vgnd back at 0.42 V by 0.55 us), but vgnd then followed vref, which
   itself ramps until about 0.9 us, and the release moved only from 1.0 to 0.95 us. The 1 pF
   bypasses, charged at Io from about 0.45 us, still kicked C2 at 1.15 us and LP settled near
   1.5 us. What sets the wake with 1 pF is the bypass charge at Io and the vref ramp, so a fix
   has to precharge the bypasses or speed up vref. Not done here: the bypass stays at 0.5 pF.


Collectors at the enable edges
   The wake bench on commit c1f590c found push collectors far above the 1.2 V of vce_max. When en
   falls, vgnd is pulled to vss in about 2 ns, while each fold node hangs on its 1 pF bypass,
   because vcl goes to vss and the common gate cuts off with its source near 1.2 V. The X quad of
   CCCII3 (collector f, emitters on iin) saw 1.678 V at 3.007 us. In the wakes vgnd collapses to
   about 10 mV for 0.1 to 0.2 us (see the next entry), and the pushes of CCCII2's X stage, whose
   fold fm stayed near 1.6 V, saw 1.608 V. On the drawn CCCII1 (commit 08a83a6) hand runs of the
   same deck gave 1.665 V and 1.605 V at typical and 1.721 V at slow_cold.

   The first fix (commit 875da47) pulled f, fm and fl to vss in power-down and, until bias-ready,
   clamped each fold one VBE above the push emitters with an npn diode. The peak was 1.06 to 1.10 V
   at the four corners, but the folds then started every wake from vss and charged at their rest
   current, and LP settled in 0.997 us at typical against 0.945 us before (hand runs of the
   -0.25 Io1 wake). Fix (commit d3a7e93): the pulls stay, and until bias-ready each fold is tied
   to its own Y shift by an NMOS switch instead (f to a in CCCII3, fm and fl to am in CCCII2). A
   fold then waits within 20 to 70 mV of its running level and follows vgnd down through the push
   base line. No npn is added, the peak is 1.06 to 1.09 V at the four corners and the wake is
   faster than before (figures in Loop and enable-edge benches).
   The HP and BP copies of CCCII1, whose folds have no pull, reach 1.09 V at the falling edge at
   fast_cold. The schematic of CCCII1 gives 1.286 V there at slow_cold
   (``signoff sim signoff/leef.toml wake --corner slow_cold --schematic`` on commit 875da47), so
   the margin rests on the capacitance of the drawn block.

Wake at slow_cold with the drawn CCCII1
   With the extracted CCCII1 the wake settles in 1.73 us at slow_cold, over the 1.5 us row, on
   commit 08a83a6 as on d3a7e93. The schematic of CCCII1 gave 1.34 us with the same deck (commit
   875da47). A run with the inner nodes saved shows the cause. Bias-ready releases the shorts at
   0.975 us, when the Y shift of the damping stage of CCCII1 (node ad, 0.5 pF bypass and six push
   bases, charged at Io) is still 0.25 V below its level. The damping stage then pushes about Io
   into v1, v1 moves 40 mV from vgnd within 40 ns, ix1 passes Io, the fold fv2 collapses and its
   1 pF bypass drags v2 down by 0.25 V, and LP recovers only as C2 recharges. At typical ad is
   0.12 V short at the release and the kick is small. The fold ties above did not change the
   figure. Three attempts on the release followed, all in ``leef_bias``.

   A weak pull-down on rdyb (0.5 um by 10 um devices in the NAND and 0.15 pF): 1.30 us at
   slow_cold, but 1.10 us at typical, 0.99 us at slow_hot and 1.38 us at fast_cold (``signoff sim
   signoff/leef.toml wake`` at each corner on d3a7e93 with the change). The delay came mostly from
   rdyb coupling back into the weak cmp node through the long device, so it did not track the
   Y shifts.

   A separate rdyb stage after the NAND whose pull-down is a mirror of the vcl sink reference
   (six and then three units of Iptat/8, 50 fF), so that the delay scales as 1/Iptat: with six
   units the release at slow_cold still came before ad was charged and LP was kicked. With three
   units and ``selft=0`` on the extracted npn13G2 (see Benches) the release was smooth and LP
   settled in 1.41 us at slow_cold, but the power-down operating point at typical was not found,
   with or without ``selft=0`` (hand runs of the wake deck, +0.25 Io1 only).

   A weak inverter (0.5 um by 10 um and 0.15 pF) after the NAND: rdyb fell in about 40 ns at
   typical and slow_cold, too soon for ad at slow_cold, and LP was kicked as before.

   None of the three was kept. What the release needed was to wait for the Y shifts of CCCII1
   themselves (next entry).

   To see what such a release could give, hand runs of the slow_cold wake deck drove the shorts
   and the fold ties from an ideal rdyb edge. A release at 1.05 us gave 1.46 us, at 1.10 us 1.29
   and 1.31 us, at 1.15 us 1.17 and 1.21 us, and at 1.20 us 1.20 and 1.30 us (the two input
   polarities). ad reaches its level near 1.15 us, and a clean release still costs about 0.25 us
   of ringing before LP is inside its 2 % band.

Release on a replica of the damping Y shift
   Bias-ready now has a third input, yrdy, from a copy of the damping Y shift of CCCII1 that sits
   in CCCII2: two pb units (Io, the k1 = 1 current) charge an npn diode to vss with 0.5 pF, the
   size of the Y-shift bypass, and 0.25 pF more. The extra capacitance stands for the six push
   bases and the wire on ad, and for the head start of CCCII2's pb line over the k1 line of
   CCCII1, which comes up about 0.1 us later at slow_cold. A second npn reads the diode current
   against Io/2 and trips once it passes Io/4. Figures from ``signoff sim signoff/leef.toml wake
   --corner CORNER --samples 0``.

   The first sense held its collector under an NMOS cascode with its gate on io. With the sense
   device off its collector rose to 1.29 V, over the vce_enable_edges row (slow_cold, a working
   copy that was not committed). An NMOS diode on the collector, mirrored twice against Io/2,
   holds it near one VGS instead. That gave 1.18 and 1.28 us at slow_cold with a peak Vce of
   1.073 V (commit dc535bb). The release came at 1.165 us with ad 6 mV short of its level.

   The power-down operating point at typical was then not found (gmin and source stepping and
   the transient fallback all failed). A hand-run operating point solved once the two replica
   npn were taken out, and again with them in place once the new nodes had starting values, so
   the replica got pulls to vss in power-down and power-down and running starts written by rule
   (commit 6bb5386). The wake then settled in 0.82 and 0.91 us at typical, 0.89 and 0.91 us at
   slow_hot, 0.86 and 0.91 us at fast_cold and 1.18 and 1.28 us at slow_cold, with the peak Vce
   at most 1.08 V. The pull resets the replica in power-down while ad only decays, so the second
   wake at slow_cold took 1.26 us against 1.08 us before. Note that the replica charges at Io
   whatever qsel holds, while the damping Y shift charges at k1 Io, so at qsel = 1 to 3 the
   release still comes before ad is charged. The cases at qsel = 3 were not run again.

Boost of the Io lines during the wake
   With the release on the replica, the charge of ad at Io is what sets the wake at slow_cold.
   Ideal current sources into io1, io2 and io3 during the wake, on hand runs of the slow_cold
   deck of commit 6bb5386, gave these settling times (two input polarities):

   * 0.5 Io until bias-ready: 1.19 and 0.99 us. 1 Io until bias-ready: 1.31 and 1.12 us, because
     the lines step back to Io at the release and kick LP.
   * 0.5 Io until yrdy: 1.08 and 1.01 us. Io/3 until yrdy: 1.08 and 0.97 us. The release then
     waits for vgnd (about 1.0 us), and the lines are back at Io by then.

   The boost was built as two more D units (Iptat/3) into each io line, switched on by en and off
   by yrdy. On all three lines the first wake at slow_cold settled in 1.02 and 1.12 us, but the
   second wake drove the HP fold of CCCII1 (``xc1.xqha``) to 1.207 V at 4.507 us, over the 1.2 V
   row (slow_cold, a working copy of commit 6bb5386 with the boost). vgnd sits near vss for about
   0.2 us in that wake (see vgnd_wake_collapse in the pending list), and the boosted 1.5 Io that
   CCCII3 gives back into the HP pin lifted the pin and the fold above it. On io1 and io2 only, a
   hand run gave 0.93 V there, and the wake bench gave 1.10 and 1.05 us with a peak of 1.075 V at
   slow_cold (commit c09744c). The two switch nodes floated in power-down, and the typical power-
   down operating point failed again until they got pulls (commit 6989ed3).

Falling vgnd at the enable edge
   When en falls, the HP and BP folds of CCCII1 have no pull and follow their pins down through
   the 1 pF bypass and the common gate, while the pins lag vgnd by up to 0.4 V for a few ns. A
   4 um by 0.5 um pull took vgnd down in about 2 ns and gave 1.217 V on ``xc1.xqha`` at slow_cold.
   Hand runs of the slow_cold wake deck with a weaker pull gave 1.137 V (1 um by 0.5 um),
   1.057 V (0.5 um by 2 um), 1.044 V (0.5 um by 5 um) and 1.036 V (0.5 um by 10 um). A weak pull
   on vref as well changed nothing, because the fall of the buffer's tail drags vref down through
   the gate of ``xin_ref`` and the buffer follows it for the first 2 ns. Fix: the pull is 0.5 um
   by 2 um. vgnd then rests at 50 mV in power-down at slow_cold and 69 mV at typical instead of
   3 mV, set by the Y-shift currents of the bench loads, and the second wake is unchanged
   (1.075 us at slow_cold).

Layout
------

Integrator lag of the drawn CCCII1
   On the first floorplan (commit 519ee1c) the whole filter missed both Q rows at typical, with
   15.5 % and 32.6 % against 12 % and 25 %. The v2 transadmittance lagged by 3.54 degrees at
   10 MHz against 0.63 degrees on the schematic. av2 and ad carried 60 and 70 fF of wiring, over
   20 fF of it to their own collectors on the next tracks. The attempts below give the v2 phase
   and the Q errors at Q = 1 and 4, from the cccii1 and quality benches at typical.

   One column for each X stage, with tracks shared by nets that do not overlap (commits 694dd6f
   and 81894f6, figures on the latter): -1.32 degrees, 12.05 % and 32.1 %. The v2 lag was mostly
   gone, but Q hardly moved, because the damping stage (ad, fd) and v1 weigh on Q as much as xqv2
   does.

   Metal4 under every MIM bottom plate, push-base tracks beside v1 (commit 1f3bd2c): -1.38 degrees,
   11.3 % and 30.2 %. An extraction of one capacitor on its own later showed that the Metal4 plate
   leaves the top plate's 3.6 fF to the substrate as it is and only loads the bottom plate.

   Bypasses beside their columns, folds at the PMOS side and guard tracks of the bypass partner on
   both sides of av2, ad, fv2 and fd: -1.15 degrees, 11.6 % and 29.7 %, then 11.4 % and 29.4 % with
   vgnd moved off the v1 track. The guards took up the track capacitance, but most of what was
   left lay in the rows and at the capacitors.

   TopMetal1 rings on the bottom plate's net around the four bypasses: -0.99 degrees, 10.8 % and
   27.1 %, and 10.4 % and 26.4 % with the Metal4 plates removed. Flanked crossings of av2, ad, fv2
   and fd (commit 6301d2f, which holds the three steps): -0.89 degrees, 9.9 % and 24.5 %. The npn
   devices 0.6 um closer to the channel and C1 beside the nk array (commit 66b4a55): -0.88 degrees,
   9.8 % and 24.3 %.

   The HP fold fh lay beside the pk gate line with 11.4 fF. Removing that one capacitor from the
   netlist was worth 2.2 points at Q = 4, because a signal on pk reaches every fold of the damping
   stage and of the copies. With fh moved off pk the errors were 9.1 % and 23.0 %. An ihp guard
   under fh, which then lay beside pk in its turn, gave 23.5 %. The gate lines then went to the
   middle of the channel, behind vgnd, io and vcl (commit c7c9c98): 8.4 % and 22.4 %, but the shape
   error of the response bench rose to 11.7 % (11.2 % on commit 81894f6). Without the ihp guard
   (commit 46aecbe) the figures are -0.88 degrees, 8.4 % and 22.6 %, with a shape error of 11.3 %.

   Fix: the floorplan of commit 63a3cce (Layout of CCCII1). Both Q rows are met at typical. The
   shape and untrimmed f0 rows are still missed there, as they were on commit 81894f6.

Shape error of the whole filter on the drawn CCCII1
   On commit d0a3317 (the drawn block of commit 63a3cce) the response bench gave a shape error of
   11.4 % at typical and 13.3 % at fast_cold, against 7.7 % and 9.76 % on the schematic. The worst
   point was the all-pass at 2.85 f0, where HP was about 4 degrees late. Runs of the response bench
   with chosen capacitors of the extracted netlist removed gave 9.8 % without the loads of ibp and
   ihp to other nets (38 fF), 9.5 % without those of fb and fh (38 fF), 10.9 % without fb to v1
   alone (7.4 fF) and 11.4 % without the ibp to ihp coupling (10.4 fF). A hand-run copy of the deck
   with a sense source at every copy output showed why the folds count as much as the pins. Above
   a few MHz the 1 pF bypass ties each fold to its output, so the fold's load to other nets is
   simply more capacitance on the pin. The BP pin current lagged its push pair by 2.4 degrees at
   25 MHz, against 0.1 degrees with the wiring removed.

   Applying a phase advance to the recorded outputs afterwards showed what kind of fix would work.
   An advance of 0.5 to 0.75 ns on all five outputs took the shape to about 6 %, while one on BP
   alone left it near 10 % and one on HP alone near 8 %. The pins, the X3 inputs of the loads and
   the CCCII3 input node lag every output alike, so the advance belongs in the input path, at the
   emitter capacitors of CCCII3's copy units, which every output passes through, into C1 or
   straight to the HP pin. The attempts below were response runs at typical with those emitter
   capacitors changed on commit d0a3317. The
   figures are the shape error and the Q that the response fit gives at the Q = 1 setting.

   .. list-table::
      :header-rows: 1

      * - Lead into C1
        - Lead to HP
        - Shape
        - Q
      * - 107 fF (as built)
        - 107 fF
        - 11.4 %
        - 1.091
      * - 107 fF
        - 75 fF
        - 13.3 %
        - 1.091
      * - 107 fF
        - 152 fF
        - 13.3 %
        - 1.093
      * - 152 fF
        - 107 fF
        - 9.1 %
        - 1.075
      * - 152 fF
        - 152 fF
        - 10.1 %
        - 1.077
      * - 183 fF
        - 128 fF
        - 6.3 %
        - 1.063
      * - 200 fF
        - 123 fF
        - 5.7 %
        - 1.055
      * - 200 fF
        - 140 fF
        - 5.4 %
        - 1.056
      * - 218 fF
        - 123 fF
        - 5.2 %
        - 1.047
      * - 218 fF
        - 128 fF
        - 4.9 %
        - 1.048
      * - 218 fF
        - 137 fF
        - 4.7 %
        - 1.048
      * - 218 fF
        - 152 fF
        - 5.6 %
        - 1.049
      * - 218 fF
        - 183 fF
        - 10.8 %
        - 1.052
      * - 236 fF
        - 137 fF
        - 5.2 %
        - 1.040
      * - 236 fF
        - 152 fF
        - 5.2 %
        - 1.041
      * - 256 fF
        - 152 fF
        - 5.7 %
        - 1.033
      * - 256 fF
        - 183 fF
        - 10.3 %
        - 1.036
      * - 296 fF
        - 218 fF
        - 15.7 %
        - 1.024

   The HP copies take a shorter lead than the C1 copies, because the HP copy reaches the pin
   without passing C1. With 183 fF on them HP rose over the fitted biquad near 3 f0. With 218 fF
   and 152 fF the shape was 6.15 %, 6.17 % and 6.17 % at fast_cold, slow_hot and slow_cold.

   Fix: 218 fF into C1 and 137 fF to the HP pin (commit fbd892a). The shape error is 4.66 % at
   typical, 5.96 % at fast_cold, 4.75 % at slow_hot and 4.45 % at slow_cold (``signoff sim
   signoff/leef.toml response --corner typical,fast_cold,slow_hot,slow_cold --samples 0``), so
   both function rows are met. The Q errors at typical fell to 3.68 % and 21.1 % at Q = 1 and 4
   (1.72 % and 12.4 % at slow_hot, 2.69 % and 19.2 % at slow_cold), f0 rose from 8.33 to 8.64 MHz, and power (0.282 mW), f0 drift (1.30 %) and LP THD (-41.0 dBc) at
   typical are met on the same commit. The leads are now matched to the loads as drawn. Taking the
   fb and fh loads to other nets out of the extracted netlist now raises the shape to 5.99 %, and
   taking out those of ibp and ihp lowers it only to 4.34 %, so the floorplan stays as it is.

Fold ties of CCCII2 against Q
   The fold ties and pulls of CCCII2 that hold the folds at the enable edges (4 um ties, 1 um
   pulls) load fm, the fold of the v2 integrator's X stage, and fl. With them merged on the drawn
   CCCII1 the Q errors at typical rose from 8.38 % and 22.8 % to 9.95 % and 29.8 % (quality bench on
   commit 3f6cb51, and on the same commit with the ties of d0a3317), and on commit b99df18 the
   quality deck then found no operating point at typical. Ties of 1 um and pulls of 0.5 um gave
   9.04 % and 24.8 % on 3f6cb51, and without the pulls 24.3 %, without the ties 23.3 %. Fix: 1 um
   ties and 0.5 um pulls. On commit c1bad73 with that change the Q errors are 4.33 % and 23.0 % at
   typical, and the wake at slow_cold settles in 1.05 and 1.09 us with a peak Vce of 1.074 V
   (``signoff sim signoff/leef.toml quality --corner typical`` and ``wake --corner slow_cold``).

Mismatch of Q
-------------

These runs use copies of one mismatch sample deck of the quality bench on the schematic (``make
mismatch``), edited by the variant files in ``bench/cases/mismatch``, at typical with seeds 1 to 10
and a nominal run without mismatch. The cells are those of commit 32d464b and the figures come
from commit c093908. A variant that adds instances changes the order of the random draws, so its
seeds are other samples than the same seeds as built. Only the MOS sizing of attempt 1 keeps the
draws, so it compares sample by sample.

Spread of Q over the samples
   The rows q_error_1_mismatch and q_error_4_mismatch are missed. As built, the samples give Q from
   0.854 to 1.161 at Ib1/Ia1 = 1 (sigma 0.115, worst error 16.1 %) and from 3.13 to 6.00 at 4
   (sigma 0.87, worst error 49.9 %), against 1.038 and 4.51 nominal, and seed 3 finds no
   operating point (see Operating point of single mismatch samples under Benches). With the drawn
   CCCII1 the nominal run already gives 1.155 and 5.30, so that netlist misses both rows before
   any mismatch (Layout of CCCII1, section What is left).

   The cause is that every X stage holds its X node on vgnd. The rest current of a push pair is
   then not set by its MOS sinks. It follows the VBE match between the pair and the Y-shift diode
   that sets its base, and the kit draws every npn13G2 with a 10 % area sigma. The integrator loop
   pins only two rests at DC. The balance of C2 pins the rest of xqv2, and with it v1 - vgnd. The
   balance of C1 then leaves every DC current error on v1 (unit mismatch of folds and sinks, the
   offset of the damping stage, the output of CCCII3) to CCCII2's xqm, whose rest sets Rx2. The
   damping stage xqd sits on the same v1 - vgnd as xqv2, so its rest, and k1 with it, is the area
   ratio of its three npn devices to those of xqv2. In the solved operating point of seed 3 the
   rest of xqm is 4.20 uA and that of CCCII2's LP pair 4.48 uA, against 3.13 uA nominal.

   Mismatch on one group of devices at a time (the ``only_*`` variants) gives:

   .. list-table::
      :header-rows: 1

      * - Mismatch on
        - sigma of Q1
        - worst Q1 error
        - sigma of Q4
        - worst Q4 error
      * - everything (as built)
        - 0.115
        - 16.1 %
        - 0.873
        - 49.9 %
      * - npn of CCCII1 and its X stages
        - 0.055
        - 12.7 %
        - 0.741
        - 33.8 %
      * - everything outside CCCII1, CCCII2 and bias
        - 0.041
        - 6.4 %
        - 0.273
        - 17.5 %
      * - MOS of CCCII1 and its X stages
        - 0.036
        - 8.1 %
        - 0.206
        - 20.5 %
      * - MOS of CCCII2 and its X stage
        - 0.025
        - 9.3 %
        - 0.088
        - 18.7 %
      * - npn and rppd of CCCII2 and its X stage
        - 0.017
        - 5.8 %
        - 0.091
        - 15.4 %
      * - PTAT core and Io DAC
        - 0.009
        - 5.5 %
        - 0.060
        - 15.6 %

   The variances of the groups add up to a sigma of 0.084 for Q1 and 0.83 for Q4. The npn of
   CCCII1 carry 43 % of the Q1 variance and 80 % of the Q4 variance. The bias mismatch moves f0
   by -9 to +10 % but Q by under 2 %, because Io1 and Io2 share one PTAT current. The group outside CCCII1
   and CCCII2 holds CCCII3, the vgnd buffer, the level shifters and the bench's source and loads.
   Of these only CCCII3 puts a DC current on v1, so we take it to be mostly CCCII3, but it was not
   run apart.

Attempts on the spread
   Three sizing attempts were run on CCCII1 with its two X stages xqv2 and xqd, and two checks
   followed. The table gives Q1 and Q4 of every seed, with a dash where the solve took the
   transient fallback.

   .. list-table::
      :header-rows: 1

      * - Seed
        - As built
        - 1. MOS units 0.5 um by 8 um
        - 2. npn in pairs
        - 3. 1 and 2
        - four npn in xqv2 and xqd
        - fold margin
      * - nominal
        - 1.038, 4.51
        - 1.017, 4.39
        - 1.071, 4.81
        - 1.049, -
        - 1.077, -
        - 1.045, 4.57
      * - 1
        - 1.029, 4.35
        - 1.022, 4.39
        - 0.881, 3.75
        - 0.873, 3.75
        - 1.045, -
        - 1.046, 4.39
      * - 2
        - 1.093, 4.98
        - 1.068, 4.83
        - 1.102, 4.92
        - 1.069, 4.78
        - 1.150, 6.06
        - 1.126, 5.29
      * - 3
        - -, -
        - 1.066, 4.52
        - 1.311, -
        - 1.218, -
        - 1.362, 8.01
        - 1.116, -
      * - 4
        - 1.151, 4.92
        - 1.096, 4.78
        - 1.253, 6.32
        - 1.172, -
        - 1.237, -
        - 1.126, 5.01
      * - 5
        - 1.049, 4.40
        - 1.025, 4.31
        - 1.114, 5.15
        - 1.085, 4.86
        - 1.345, -
        - 0.968, 4.08
      * - 6
        - 0.856, 3.33
        - 0.841, 3.40
        - 0.943, 3.92
        - 0.935, 3.94
        - 1.105, -
        - 1.200, 5.11
      * - 7
        - 1.112, 4.88
        - 1.073, 4.63
        - 1.102, 4.81
        - 1.062, 4.55
        - 1.114, 5.34
        - 1.013, 4.16
      * - 8
        - 1.161, 6.00
        - 1.190, 5.99
        - 1.047, 4.14
        - 1.053, -
        - 1.056, -
        - 1.220, -
      * - 9
        - 0.979, 4.37
        - 0.956, 4.30
        - 1.096, 4.65
        - 1.077, 4.68
        - 1.092, -
        - 1.191, 5.59
      * - 10
        - 0.854, 3.13
        - 0.857, 3.04
        - 1.079, 4.72
        - 1.030, 4.38
        - 1.089, -
        - 1.144, 5.07
      * - sigma of Q1, Q4
        - 0.115, 0.87
        - 0.108, 0.80
        - 0.126, 0.77
        - 0.100, 0.43
        - 0.115, 1.38
        - 0.083, 0.56

   Attempt 1 (``mos_long.toml``) made every 1 um by 2 um MOS unit of CCCII1 and its X stages
   0.5 um by 8 um, twice the gate area at an eighth of the W/L. It keeps the draws, and every
   sample moved by less than 0.06 in Q1 and 0.25 in Q4, so the MOS units of CCCII1 are not what
   sets the spread. Seed 3 solved with it.

   Attempt 2 (``npn_pairs.toml``) made every npn of CCCII1 and its X stages two separate devices.
   The spread stayed where it was (sigma 0.126 and 0.77 over new draws), the nominal Q rose to
   1.071 and 4.81 with the added capacitance, and the Q = 4 solve of seed 3 fell back.

   Attempt 3 (``mos_long_npn_pairs.toml``) combined the two. Q4 narrowed to a sigma of 0.43 over
   the seven samples that solved, but the Q = 4 solve fell back in the nominal run and in three
   samples.

   The check with four npn a position in xqv2 and xqd (``npn_quads.toml``) raised the nominal Q1
   to 1.077, left sigma of Q1 at 0.115 and lost the Q = 4 solve in eight of eleven runs. The check
   with a sixth fold unit and a second output sink in the stages whose rest no loop pins
   (``fold_margin.toml``, see Operating point of single mismatch samples) gave 0.083 and 0.56,
   with two Q = 4 solves lost, at 3.2 uA more supply current.

What the rows need
   For ten samples inside 12 % around the schematic's nominal Q1 of 1.038, sigma of Q1 must stay
   near 0.04. The 25 % row around a nominal Q4 of 4.51 allows a sigma near 0.25. Against the sums
   of the groups (0.084 and 0.83) that asks for every group's variance to be four times smaller
   at Q = 1 and eleven times smaller at Q = 4, and more against the sigma of the samples as built,
   which includes stages out of their range. The group outside CCCII1 and CCCII2 (0.27) is above
   the Q4 budget on its own. Sigma falls as one over the square root of the npn count and of the
   MOS gate area, so sizes alone would need four to eleven times the npn devices and unit gate
   areas in CCCII1, CCCII2 and CCCII3 alike.

   For the six npn of xqv2 and xqd at ten times their count, that is 54 more npn13G2 cells of
   6.7 um by 7.1 um, about 2,600 um2 or 9 % of the drawn block before wiring. One set of a Y-shift
   diode and a push pair puts about 9 fF of junction capacitance on its Y-shift node, so av2 and ad
   gain about 80 fF, more than the 60 to 70 fF of wiring that already lifts Q in the drawn block.
   Four a position raised the nominal Q1 by 3.8 % and cost the Q = 4 solve in most runs. The MOS
   gate lines, which Io charges at the wake, grow by the same factor as the unit area. The rest
   currents do not change, so f0 stays, and the added charge on the Y-shift nodes is small beside
   their 0.5 pF bypass. We conclude that no sizing of these cells brings the spread inside the
   rows at a cost the nominal Q, the solve and the wake can carry.

   What the figures point to instead is taking k1 and Rx2 off npn area ratios. One way is rppd
   degeneration of the Y-shift diodes and push devices of xqv2, xqd and xqm with gm RE near 2, as
   the copy lines of CCCII2 and CCCII3 already have. It divides the npn-driven rest error and the
   sensitivity of Rx to any rest error by about three each. Rx then grows about threefold, so f0
   needs three times Io (the power row has 20 % left) or C1 and C2 near 0.7 pF, and the damping
   stage's resistors must switch with qsel to keep k1. The other is to take the damping current
   from the push pair of xqv2 through MOS copies selected by qsel, which leaves k1 on MOS ratios
   at the cost of a mirror lag. Neither has been tried.

Low-pass THD over mismatch samples
----------------------------------

Cause
   The run of .ci/run on commit 3505852 missed lp_thd_mismatch with -34.82 dBc at sample 5; the
   other samples gave -35.6 (1), -37.2 (2), -40.2 (3) and -42.2 dBc (4), and the nominal run
   -41.0 dBc. The figures below come from hand runs of copies of those sample decks (typical, one
   thread) with 0 V sources put in series with the devices named. In every run the second
   harmonic dominates: in sample 5 H2 is -34.9 dBc and H3 -53.7 dBc. H2 stands at the same level
   in the current of CCCII2's LP pair (-34.8 dBc) and in the copy of ix2 into C1 (xqo1, -35.1 dBc),
   while CCCII3's copy of the input into C1 (xqa0) carries -57.0 dBc (nominal: -41.6 and
   -60.6 dBc). So the distortion is made inside the integrator loop, not in the output stage or
   the input conveyor.

   It follows the rest current of CCCII2's X stage xqm, which sets Rx2:

   .. list-table::
      :header-rows: 1

      * - Run
        - Rest of xqm (uA)
        - Io1 (uA)
        - LP THD (dBc)
      * - nominal
        - 3.13
        - 1.60
        - -41.0
      * - sample 1
        - 2.14
        - 1.59
        - -35.6
      * - sample 2
        - 2.14
        - 1.59
        - -37.2
      * - sample 3
        - 4.02
        - 1.75
        - -40.2
      * - sample 4
        - 4.20
        - 1.65
        - -42.2
      * - sample 5
        - 2.06
        - 1.39
        - -34.9

   The X stage turns v2 into ix2 = Ir (exp(u) - 1), u = (v2 - vgnd)/VT, with Ir its rest. The loop
   holds ix2 close to the input, so v2 carries a second harmonic of about m/2 of its swing, where
   m is the peak of ix2 over Ir. The current of C2, ix1 (BP), carries it, and the damping copy
   k1 ix1 puts it back on C1, where the loop leaves it in ix2 and at the LP pin. We take this path
   from the phase of H2, about 90 degrees from the fundamental; no run separates it. The rest of
   xqm is 2 Io2 less the DC current that the balance of C1 leaves to ix2 (Mismatch of Q, Spread of
   Q over the samples), the sum of the unit mismatches of folds, sinks and copies on v1, which in
   samples 1, 2 and 5 takes 0.6 to 1.1 uA from it. Sample 5 adds a PTAT current 13 % low (Io1,
   Io2 and Io3 at 1.39, 1.43 and 1.40 uA against 1.60 uA), set by the single reference device of
   the 1:8 PTAT core, while the bench's input stays at 0.25 of the nominal Io1: m rises and f0
   falls towards the test tone.

Attempts
   Each attempt was run with ``signoff sim signoff/leef.toml thd --corner typical --samples 5`` and
   ``quality --corner typical`` on the tree of commit 3505852 with the change.

   1. The NMOS units of the Io lines of CCCII2 and CCCII3 and the X3 sinks of CCCII3 at 2 um by
      4 um, four times the gate area at the same W/L, which keeps the draws. lp_thd_mismatch met,
      -36.6 dBc at sample 5, but q_error_4 at typical rose from 23.0 % to 26.7 %: the sinks of
      CCCII2's stages, still 1 um by 2 um, no longer match the diode of 2 um by 4 um, and that
      ratio error moves the rest of xqm.
   2. Every NMOS unit on the nb line of CCCII3 at 2 um by 4 um. CCCII2 could not follow, since its
      X stage is the leef_xstage of the drawn CCCII1, whose extraction no longer matched the
      schematic. lp_thd_mismatch met, -36.1 dBc at sample 5, but on KLU the Q = 4 solve of the
      quality deck found no operating point at typical and at fast_cold, and a hand run on the
      sparse solver with ``noopiter`` gave a Q4 error of 25.5 % at typical, over the 25 % row.
   3. The PTAT core as 4:32, four reference devices against thirty-two, which takes the sigma of
      Iptat from about 5 % to about 2.5 % at the same Iptat. The added devices change the order of
      the random draws, so the samples are new ones. lp_thd_mismatch met, -38.5 dBc worst over the
      five samples (sigma 1.7 dB against 3.1 dB as built), and Q at typical did not move (4.34 %
      and 23.0 %). A 2:16 core lost the operating point of sample 2 of the thd deck.

   Fix: attempt 3. Two decks lost their power-down point with it: the standby deck at fast_cold,
   85 C on KLU, which then solves on the sparse solver with gmin stepping straight away
   (``noopiter``), as the wake deck did; and the wake deck at typical with ``noopiter``, which then
   solves on the sparse solver with its plain first iteration, at all four corners and for both
   input polarities (hand runs of its operating point). ``signoff run signoff/leef.toml`` on the
   tree of commit 3505852 with the 4:32 core and the standby deck on ``noopiter`` met every row
   that it met as built except the wake rows at typical, which had no power-down point, and met
   lp_thd_mismatch at -38.5 dBc. The quality deck's mismatch samples are new draws as well: 7 of
   10 find no operating point at Q = 4, and the Q = 1 points that solved leave five samples
   outside 12 %. With the wake deck on the plain first iteration, ``signoff sim signoff/leef.toml
   wake --corner`` at each corner met wake_settle (0.80 to 1.06 us) and vce_enable_edges (1.048 to
   1.074 V). The run of .ci/run on commit f8143af, with both deck settings, met every row that
   the run on commit 3505852 met, and lp_thd_mismatch at -38.5 dBc worst (-38.5 to -42.1 dBc over
   the five samples), in 1390 s.

   What the row still rests on: the rest of xqm moves with the DC balance of C1 as before, so the
   THD of a sample still follows the unit mismatch of the conveyors, and a smaller spread of those
   DC currents (attempts 1 and 2) is what would add margin.

Low-pass output room
--------------------

Cause
   Our own row lp_thd_mismatch_20 holds the LP THD to -35 dBc over twenty samples at typical. On
   the cells of commit e2ccf30 (``signoff sim signoff/leef.toml thd``, with the deck started from
   a supply ramp as described below) it was missed in four: samples 10, 14 and 19 gave -8.0,
   -9.7 and -8.0 dBc, and sample 11 gave -34.9 dBc. In the first three the LP output sat at
   -0.96, -0.85 and -0.90 uA, and the 0.4 uA input moved it by about a third as much, clipped.

   CCCII2's LP copy is a push pair on the Y shift of xqm, with its emitters on vgnd, folded
   through five PMOS units (2.5 Io) into the common gate xmlg, and the pin gives Io/2 back to
   xcl. The pair rests at 2 Io + ix2 times its area ratio to the push pair of xqm, so the fold
   had Io/2 of room above the nominal rest. Operating points of copies of the twenty sample decks
   (hand runs, typical) gave the DC part of ix2 from -0.86 to +0.51 Io2 and the area ratio from
   0.87 to 1.25. In sample 10 (ix2 at +0.35 Io2, ratio 1.07) the pair took all of the 4.48 uA
   that the fold gave, fl fell to 1.11 V against 1.69 V nominal, xmlg turned off and the pin was
   left with the sink of xcl alone. The integrator loop ran on; only the LP copy was lost.

   The DC part of ix2 is the sum of the DC errors on v1, which the balance of C1 leaves to xqm
   (Mismatch of Q). Copies of one sample deck with the kit's ``mm_ok=0`` on every device outside
   one group, over seeds 1 to 40 (hand runs, typical, operating point only), gave its sigma:

   .. list-table::
      :header-rows: 1

      * - Mismatch on
        - sigma of ix2 (Io2)
      * - everything
        - 0.33
      * - npn of CCCII1
        - 0.31
      * - the Y-shift diode and push pair of the damping stage xqd
        - 0.20
      * - the Y-shift diode and push pair of xqv2
        - 0.21
      * - MOS of CCCII3
        - 0.16
      * - CCCII2
        - 0.10
      * - MOS of CCCII1
        - 0.09
      * - npn of CCCII3
        - 0.07
      * - bias and PTAT, vgnd buffer, level shifters and bench
        - under 0.01

   The damping stage sits on v1 - vgnd, which xqv2 sets, and its rest goes straight onto v1, so
   the area ratio of its three npn devices to those of xqv2 sets most of the spread. A sample
   with a low ix2 has a low rest in xqm, and so the larger second harmonic of the integrator
   loop (Low-pass THD over mismatch samples), which is what sample 11 shows.

Attempts
   Each was run with ``signoff sim signoff/leef.toml quality response --corner typical`` and
   ``thd --corner typical`` on the tree with the change. The LP fold went from five units to eight
   (4 Io, so 2 Io of room above the pair's rest) and the pin sink from one unit to four (2 Io). Q
   comes from the pulse deck of Pulse response of the quality and drift decks, which gives 4.64 %
   and 23.0 % at typical without the change.

   1. Eight fold units and four sinks with the common gate xmlg as it was (2 um by 0.45 um). No
      sample of forty held its LP output, but Q rose to 5.16 % and 25.1 % error at typical, over
      the 25 % row, and the shape error went from 5.52 % to 5.64 %. The swing of fl reaches the v2
      loop: with fl held by a large capacitor to vss, the unchanged and the widened fold give the
      same Q (5.31 % and 5.29 % at Q = 1 on the AC deck), and a pb line of its own for the LP fold
      took a third of the rise away. At Io/2 the common gate's low gm let fl swing, and that swing
      had lowered Q.
   2. The same with the 1 pF bypass of fl at 0.5, 1.5 and 2 pF (Q4 24.5, 23.7 and 24.1 %, shape
      6.06, 6.15 and 6.10 %) or with xmlg 4 um by 2.4 um (21.3 %, 7.94 %): the bypass hardly
      moves the notch error at 25 MHz that sets the shape, and the long wide gate lags LP.
   3. xmlg 2 um by 1.2 um, which at 2 Io has about the gm that the short device had at Io/2. Q
      error 4.66 % and 23.35 % at typical, the shape error 6.18 % (0.8 um gave 24.1 % and 5.89 %).

   Fix: attempt 3. The supply current rises by 1.5 Io2, 2.4 uA, to 0.297 mW at typical.

What is left
   The row lp_thd_mismatch_20 is still missed, in four of the twenty new samples, none of them by
   the LP copy. In samples 10, 14 and 19 (-32.8, -27.8 and -32.8 dBc) the LP output rests at
   -1.44, -1.48 and -1.14 uA, and with a peak of about 0.5 uA it passes the -1.6 uA that the
   following stage of the bench can take, two leef_xstage whose folds have Io/2 of room each. That stage
   clips, and H3 to H5 rise to between -32 and -42 dBc. In sample 11 (-33.7 dBc) ix2 rests at
   -0.97 Io2, which leaves xqm a rest of 1.03 Io2 and the larger second harmonic of the loop.

   Both follow the DC spread at the LP pin, a sigma of about 0.4 Io1: 0.33 Io2 from ix2 and 0.22
   Io from the LP pair's area ratio. Of the first, 0.29 comes from the damping stage, whose rest
   error goes straight onto v1. That error is the stage's transconductance, k1 times 2 Io/VT,
   times the VBE offset of its four npn positions against those of xqv2, about 17 % of VT. At a
   given Q, emitter degeneration does not reduce it, because the transconductance is fixed, and
   more devices reduce it only as the square root of their count at a capacitance that moves Q
   (Mismatch of Q, attempts 2 and 3). A smaller spread needs a correction of the DC balance of C1,
   which the specification does not ask for, so the row stays in ``signoff/pending``. Eighty
   samples then reached CCCII2's npn line (Room of the npn line and the damping folds).

Deck
   The thd deck solved the running operating point and ran from it. On KLU that solve failed in
   two of the twenty samples (7 and 14), and hand runs of the failing samples on the sparse
   solver, with ``noopiter`` or with ``itl1=1000`` each lost other ones. The deck now starts with
   ``uic`` from a supply ramp over 1 us and an enable edge at 1.5 us, and takes its window from 3
   to 7 us. With 5 ns steps and a window from 4 to 8 us, the ramp gave the THD and LP offset of
   the solved operating point to the fourth digit in the four runs compared (nominal and samples
   1, 3 and 4, with the LP fold of attempt 1 below). At slow_cold the ramp then stopped in the PTAT
   core on a time step that was too small, which 3 ns and 2 ns steps pass. The deck takes 2 ns, as the startup and wake decks do, and runs in about 45 s. Over
   the eighteen samples that solved both ways, the two decks differ by at most 0.11 dB.

Room of the npn line and the damping folds
------------------------------------------

Cause
   The THD row was widened from twenty samples to eighty (lp_thd_mismatch_80), because twenty
   kept the DC part of ix2 between -0.86 and +0.51 Io2. On the cells of commit 9ab7fae
   (``signoff sim signoff/leef.toml thd --corner typical``) twelve of the eighty were missed, worst
   samples 55 and 78 (-23.0 and -8.5 dBc, LP resting at -1.19 and -1.91 uA). xqm folded 3 Io, so
   CCCII2's npn line rested at Io - ix2, and a positive DC part of ix2, which a negative LP offset
   shows, leaves it less room than the tone needs. Copies of the two sample decks with xmfm three
   times as wide and the give-back pairs twice as wide, so that the line rests at 2 Io with the
   same random draws, gave -43.6 dBc for sample 55 and -29.9 dBc for sample 78 (hand runs,
   typical), where LP then rested at -1.55 uA, past what the bench's following stage takes.

Attempts
   Each was run with ``signoff sim signoff/leef.toml thd --corner typical`` over the eighty
   samples and with the quality deck at typical and fast_cold. The response deck ran at typical
   for attempt 1 and at all four corners for attempt 2. Added devices move the random draws, so
   each run has new samples.

   1. The npn line at 2 Io: three fold units in xmfm (4 Io) and four give-back units each on v1
      and on the HP pin. The emitter resistors stay at 31 kOhm, so gm RE is near 4. Six samples
      of eighty missed, none by the line. Node voltages of copies of samples 14, 47 and 78 showed
      the fold of CCCII1's damping stage (fd) at 1.10 to 1.41 V against 1.69 V, and in sample 47
      the BP and HP folds as well: the damping push pair took the whole fold. Samples 70 and 71
      (-33.1 and -34.2 dBc, LP at +1.49 and +1.41 uA) gave a second harmonic alone, and in
      sample 19 (-33.2 dBc) LP reached -2.04 uA, past the -1.6 uA that the following stage
      takes. The faster line lowered the Q errors at typical from 4.66 % and 23.35 % to 2.37 %
      and 12.19 %, and at fast_cold to 3.82 % and 17.18 %. The shape error
      at typical rose from 6.18 % to 6.40 %, and leads of 20 and 45 fF in place of 30 fF gave
      6.38 % and 6.46 %. The supply rose by 3 Io2, to 94.75 uA.
   2. Attempt 1 with a sixth fold unit and a second output sink for the damping stage and its BP
      and HP copies, so that each output rests at k1 Io instead of k1 Io/2. Copies of samples 14,
      47 and 78 of attempt 1 with those units made by width gave -44.1, -44.1 and -42.7 dBc
      (nominal -41.0 dBc). As units in the schematic and the layout of CCCII1, six of eighty new
      samples missed. In sample 17 (-29.1 dBc) LP rested at -2.09 uA, the following stage clipped
      and the HP fold of CCCII1 fell to 1.17 V. The other five (8, 24, 32, 62 and 68, -32.9 to
      -34.6 dBc, LP at +0.50 to +1.57 uA) gave a second harmonic alone. Q errors 3.04 % and
      12.99 % at typical and 4.67 % and 18.18 % at fast_cold, shape error 6.75 % at typical and
      9.03 % at fast_cold, power 0.3206 mW.

   The second wake of the wake deck at slow_cold then drove ``xc1.xqha`` to 1.498 V at 4.49 us,
   over the 1.2 V of vce_enable_edges (1.381 V with attempt 1 alone, 1.072 V before). vgnd was
   still at 10 to 50 mV there, the HP pin rose to 1.28 V and lifted the HP fold with it, and
   CCCII2's npn line, which takes back the give-back that attempt 1 doubled, was still off (d at
   0.1 to 0.2 V). Fix: an NMOS switch holds the HP pin at vgnd until bias-ready, as the C1 short
   holds v1. The wake deck then gave peaks of 1.055 to 1.084 V and settling of 0.80 to 1.06 us at
   the four corners, and the standby deck 4.98 nA at fast_cold and 85 C.

   Fix: attempt 2 with the HP pin tie. The variant ``fold_margin.toml`` of Operating point of
   single mismatch samples is now in the cells and was removed.

What is left
   On the cells of the fix, four of eighty samples miss (``signoff sim signoff/leef.toml thd
   --corner typical``), none by a cut-off. Samples 16, 36 and 62 (-34.2, -34.2 and -34.5 dBc, LP
   at +1.20, +0.98 and +1.14 uA) give a second harmonic alone. A copy of samples 16 and 36 with an
   ideal 1.2 uA drawn from v1 to vss, which moves the DC part of ix2 back near zero and leaves
   every device as drawn, gives -41.6 dBc in both. So the harmonic comes from the low rest that
   a negative DC part of ix2 leaves xqm. In sample 47 (-28.9 dBc) LP rests at -2.03 uA and swings
   to -2.51 uA, and the following stage of the bench, which takes -1.6 uA, clips. The same copy
   with -2.0 uA gives -35.6 dBc.

   The rest of xqm is 2 Io2, because its Rx = VT/(2 Io2) sets f0. More rest at the same Rx needs
   emitter degeneration, and a fixed rppd in the emitters would not follow Io across the fsel
   codes, so Rx and Q would move from code to code. A smaller spread needs the DC correction of
   the previous section. The row stays in ``signoff/pending``.

Benches
-------

Ringing in the transient benches
   The wake bench with trapezoidal integration showed the LP output alternating by 25 nA at every
   time step, so the settling time could not be read. Fix: the transient decks use gear integration.

Temperature changed inside a deck
   The drift deck sets the temperature with ``option temp`` between three AC runs. The operating point
   at -40 C after the 27 C run did not converge (the rppd model reported a singular matrix). It
   converges since the gmin-only nodes got their DC paths, and the drift row is measured.

Power-down operating point of the wake and standby decks
   The wake deck failed its power-down operating point at typical, and the standby deck solved it
   at 85 C but needed the transient fallback at 27 C. The held input was not the cause: its current
   reaches vgnd through the input tie and the pin sits 0.3 mV above vgnd. The following-stage loads
   are biased from their own supply vdl in power-down too, with their Y inputs on a vgnd held at
   vss, and from an all-zero start Newton did not find their bias. Fix: ``bench/start_off.spice``
   writes power-down starts by rule (latches at their pin levels with en low, bias lines off, vgnd
   and the capacitor nodes at vss, the loads at one VBE, VGS or VSG), and both decks include it.

Power-down operating point with the drawn CCCII1
   The extracted netlist of CCCII1 gives its ten npn13G2 no ``selft=0``, so they run with the
   kit's self-heating, whose thermal node returns NaN at zero current. Every power-down operating
   point of the wake deck prints "The temperature limiting function received NaN" and solves only
   in true gmin stepping. With the fold ties it failed at typical until the starts below were
   added (commit d3a7e93). Fix: ``bench/start_off.spice`` starts the tied folds at vss. The same deck with
   ``selft=0`` added to the extracted devices solves at once (a hand run of the operating point).
   The standby deck at typical and 85 C finds no operating point either, with the conveyors of
   commit 08a83a6 as with those of d3a7e93 (``signoff sim signoff/leef.toml standby --corner
   typical`` on d3a7e93 and hand runs of its operating point), and it solves in true gmin stepping
   once the extracted devices have ``selft=0``. Fix: the extracted netlist that the decks run has
   ``selft=0`` on every npn13G2 (Extracted CCCII1, below).

Start-up bench at -40 C
   At -40 C the start-up transient stopped with "timestep too small" at the PTAT npn, 0.5 us after
   the supply dip. With 50 ns steps the 0.5 us supply edge took about ten steps, and gear accepted a
   point from which no step converged, with either solver. Fix: steps of at most 10 ns; the stimulus
   and the check are unchanged.

Start-up bench at fast_cold, -40 C
   In the whole run on commit cbc6060 the same stop came back at fast_cold and -40 C, 3.5 ns after
   the third enable rose. That channel's level shifter switches in about 1 ns and kicks the fsel
   lines, which the three channels of the deck share, and gear with 10 ns steps again accepted a
   point from which no step converged. Channel a itself moved by no more than a 6 % dip in its Io
   for 2 ns. Fix: steps of at most 5 ns, with the stimulus and the check unchanged. The run then
   gives 1.3846 uA in every case (``signoff sim signoff/leef.toml startup --corner fast_cold --at
   temp=-40``, 167 s on one thread).

   The whole run on commit 91cd578 stopped in the same way at fast_cold and -40 C, at 60.0 us, as
   the third enable rose, naming the PTAT npn of that channel; the run of .ci/run on commit 59319a6
   had also stopped at fast_cold and -40 C, after 1.38 uA before and during the ramp.
   A hand run of that deck with the sparse solver and 5 ns steps stopped at the same point; with KLU
   and steps of at most 2 ns it ran to the end and gave 1.3846 uA in every case (about 8 minutes
   on one thread beside other runs). Fix: steps of at most 2 ns, with the stimulus and the check
   unchanged.

Pulse response of the quality and drift decks
   The quality deck took Q from an AC sweep of the band-pass output, which needs ngspice's DC solve
   of the running state. At Q = 4 that solve had failed at fast_cold, -40 C, and in seven of ten
   mismatch samples. With the wider LP fold of Low-pass output room it failed at all four corners,
   and so did it with three idle unit loads added to the pb and nb lines of CCCII2 alone, with the
   common gate of the LP output two times wider, and under every solver setting tried (sparse,
   ``noopiter``, ``itl1=500``, more gmin and source steps, starts by rule for the folds, the Y
   shifts and the bench loads). The solve fails or succeeds with such small changes that it
   cannot carry a row.

   The deck now starts from a supply ramp and an enable edge with ``uic``, as the thd deck does,
   and at 6 us drives the source with a current triangle of 20 ns base and Io1/8 peak. The post
   script takes the band-pass current over the 2 us that follow, less the straight line through
   its level just before the pulse and at the end, and divides its Fourier integral by that of
   the source current at 40 points a decade. It refuses a record that moves by more than 1 % of
   its answer before the pulse or at the end. The fit of the band-pass biquad over f0/2 to 2 f0
   is the one the AC deck used. Times scale with 6/(fsel + 1). Hand runs at typical on the cells
   of commit 775f758, against the AC sweep (Q1 1.0434, Q4 4.9207), the first three with the pulse
   at 5 us:

   .. list-table::
      :header-rows: 1

      * - Steps, pulse peak
        - Q1
        - Q4
      * - 2 ns, Io1/16
        - 1.0514
        - 4.9400
      * - 1 ns, Io1/32
        - 1.0454
        - 4.9258
      * - 1 ns, Io1/16
        - 1.0457
        - 4.9237
      * - 1 ns, Io1/8 (the deck)
        - 1.0464
        - 4.9197

   The deck takes 1 ns steps (2 ns at the slower codes) and runs in about 2.3 minutes on one
   thread. At fsel = 0 the pulse gives 1.0905 and 4.7557 against 1.0895 and 4.7598 from the AC
   sweep, and at fsel = 15 0.9838 and 5.481 against 0.9786 and 5.434 (``make cases`` on this
   deck and on the AC deck of commit 775f758). Every corner and sample now gives a figure: on
   the cells of commit 775f758, q_error_1 is met at every corner (6.01 % worst, at fast_cold) and
   q_error_4 is missed at fast_cold with 28.4 %, while the mismatch samples give Q1 errors up to
   22.4 % and Q4 errors up to 63.0 % (``signoff sim signoff/leef.toml quality``).

   The drift deck then lost its operating point at fast_cold with the LP fold of Low-pass output
   room (``signoff sim signoff/leef.toml drift``), the first of its three AC sweeps at 27, -40 and
   85 C. It now wakes the filter and applies the same pulse once at each temperature, and takes
   f0 from the band-pass peak of each response at 120 points a decade. On the cells of that fix
   it gives 1.33 % at typical, 1.68 % at slow_hot and slow_cold and 1.11 % at fast_cold, where the
   AC deck had given 1.29 % and 1.64 % at the first three; its f0 values lie 0.2 % above those of
   the AC sweep. Both decks share ``bench/pulse.spice``.

Mismatch samples of the quality bench
   Three of ten samples gave no Q in the first circuit. The Q = 4 sweep altered the qsel pins while
   the latch starts stayed at the Q = 1 code. A rebuild with ``alterparam qsel = 3`` and ``reset``
   made the starts follow the code, but that fresh solve at qsel = 3 failed at typical once CCCII3
   had its 3 Io line (see above). With the conveyors built from units and the 1.5 Io line, the deck
   again alters the pins in place and grows the Q = 4 point from the solved Q = 1 state, and all
   ten samples solve.

Operating point of single mismatch samples
   With the drawn CCCII1 (``signoff sim signoff/leef.toml quality --corner typical --samples 6``)
   sample 6 finds no operating point. Dynamic gmin, true gmin and source stepping fail, the
   transient fallback stops on a too-small step, and every node reads NaN. On the schematic, seed 3
   fails the same way. A hand-run deck of sample 6 with ``gminsteps=0 srcsteps=0 noopiter``
   solved at once (vgnd 1.0306 V, vref 1.0265 V), but that option set makes ngspice skip plain
   Newton and every stepping method and go straight to the transient fallback, a short transient
   from the starts. Its end state is not a DC solution. For seed 3 of the schematic the same set
   gave 81.6 uA of supply current, while the DC solution that gmin stepping then found from that
   state draws 91.0 uA.

   Options tried on the op-only deck of each sample (single thread):

   .. list-table::
      :header-rows: 1

      * - Options
        - Schematic, seed 3
        - Drawn CCCII1, sample 6
      * - none
        - fails (165 s)
        - fails
      * - ``gminfactor=3``
        - solves (23 s)
        - fails
      * - ``itl1=500 itl2=500``
        - solves (72 s)
        - fails
      * - ``itl2=500`` or ``itl1=500`` alone
        - not run
        - fails
      * - ``itl1=500 itl2=500 gminfactor=3``
        - not run
        - fails
      * - ``gminsteps=20`` or ``srcsteps=20``
        - fails
        - not run
      * - ``klu``, or ``abstol=1e-11 vntol=1e-5``
        - not run
        - fails

   Both working sets reach the same solution (vgnd 1.08157 V, 91.0 uA), but none solves sample 6,
   so no option set is robust and the ``[spice]`` options of the sign-off stay as they are.

   Sample 6 has a circuit cause. From the transient fallback's end state (reached only when the
   nominal solution is given as starts) a 30 us gear transient settles with fd, the fold node of
   the damping stage, at 1.13 V against 1.69 V nominal, and fb and fh at 1.57 V and 1.64 V. The
   supply holds 81.4 uA from 10 to 30 us. The damping push pair takes the whole fold current and
   saturates, so in this sample the damping stage is out of its class-A range. Newton started
   from the fallback's end state, where fd is already at 1.13 V, still fails, also with a 1 TOhm
   shunt on every node. Seed 3 of the schematic shows the same at CCCII2's LP pair, which carries
   4.48 uA against a fold of 3.9 uA (fl at 1.26 V against 1.69 V). Both follow from the rest currents of the previous section. A
   pair whose rest no loop pins has a fold of 2.5 line currents for a rest of 2, a 25 % margin,
   while the npn area mismatch alone moves that rest by about 12 % (one sigma, from a pair of
   devices against one diode).

   The variant ``fold_margin.toml`` gives those stages (xqd, the BP and HP pairs, CCCII2's LP pair)
   a sixth fold unit and a second output sink, so their output rest goes from half a line current
   to a whole one. Seed 3 then solves at Q = 1, but the Q = 4 solve falls back for seeds 3 and 8.
   For seed 8 a 30 us transient at Q = 4 from the Q = 1 state settles with every fold node within
   0.1 V of nominal, so that failure is numerical, not one of range. Note that every solve in
   these runs, the nominal ones included, went through dynamic gmin stepping, which discards the
   previous solution. The Q = 4 solve therefore does not grow from the Q = 1 state as the deck
   intends, and its only guide is the starts.

   The extracted netlist of CCCII1 carries its ten npn13G2 without ``selft=0``, so on the drawn
   block they run with the kit's self-heating, unlike the schematic. A copy of sample 6 with
   ``selft=0`` added to them failed the same way.

   Not fixed. The fold margin costs 3.2 uA at Q = 1 (85.4 to 88.6 uA nominal) and removed the
   range failure of seed 3, so it belongs in the cells together with a smaller rest spread. The
   numerical failures at Q = 4 are still open.

PTAT and bias
-------------

Leaky start-up device
   A start-up NMOS with its source at vss rested with its gate at VBE and added 7 % to Iptat, more
   when cold. Fix: its source moved to the base line.

Start-up stalled at -40 C
   Injecting into the base line saturated the eight npn, and pcasc left near vdd starved the
   cascodes, so the core stuck at 0.3 nA. Fix: one device lifts vcg from vdd and another pulls pcasc
   down during start-up.

Detector trip over corners
   With the detector pull-up fed from vdd, the trip moved from 0.3 to 1.1 uA over corners, above the
   nominal Iptat at the fast corner and -40 C. Fix: the chain is fed from pcasc, so it also draws
   nothing once the core runs.

Scaled DAC unit
   A unit copy with six times the length gave 6.3 times less current, not 6. Fix: six unit devices
   in the DAC diode behind an NMOS turnaround, so each unit carries Iptat/6.

Slow DAC gate line
   The DAC gate line (about 0.7 pF) slewed at Iptat, so Io reached 2 % only 0.6 to 0.8 us after en.
   Fix: smaller units and turnaround devices, 0.39 to 0.54 us.

vgnd-ok threshold
   The check tripped only at vgnd near vref, and read ready with both inputs at 0 V. Fix: a 1.5:1
   input pair and a second stage matched to its mirror.

Clamp replica at low codes
   The vcl replica pulled Iptat out of vcln, so at fsel = 0 its npn carried Io - 5/6 Iptat and vcl
   fell to 0.03 V. A unit copy that returns Iptat to vcln gave 0.36 V at fsel = 0 and 0.43 V at
   fsel = 15 in block runs, so vcl still moved with the code. Fix: the replica runs on a fixed
   copy of Iptat, two D units for the npn and the replica with a sink of 3/4 of one D, so vcl
   no longer depends on fsel (see Cases outside the locked rows for the runs at fsel = 0 and 15).

Start-node capacitor
   A 50 fF capacitor on the start node slowed the PTAT wake to 1.3 us at the slow corner and -40 C.
   Fix: it is removed.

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

Extracted CCCII1
----------------

Self-heating back on in the extracted netlist
   Magic writes each npn13G2 with its geometry only (nx=1), so the extracted CCCII1 ran with the kit's
   default selft=1 while every schematic device has selft=0. The whole sign-off of commit 5725ba0,
   run as the clean half of the fault check, then found no operating point for drift, thd and headroom
   at fast_cold and -40 C and for standby at 85 C, and quality at fast_cold ran out of time. Fix:
   ``make netlist`` takes Magic's netlist from ``signoff extract`` and writes
   ``build/netlist/leef_cccii1.spice`` with selft=0 on every npn13G2, and both configurations name it
   as the cell's extracted netlist. The drift bench at fast_cold then ran (f0 drift 1.04 %,
   ``signoff sim signoff/leef.toml drift --corner fast_cold``).

Operating point at fast_cold
   The whole sign-off of commit 59319a6 found no operating point at fast_cold and -40 C for the
   drift, thd and headroom decks, and the quality, response and vgnd decks ran out of time there in
   ngspice's transient fallback. The same headroom run fails on commits 3f6cb51, 86f1ec1, c1bad73
   and d39c773 (``signoff sim signoff/leef.toml headroom --corner fast_cold`` on each), while the
   drift deck at fast_cold solved on commit 86216d0, before the floorplan of commit 63a3cce and the
   fold holds of CCCII2 and CCCII3 were merged.

   Hand runs of the operating point of that headroom deck (its run folder, ``op`` only, one
   thread) on commit f130502 showed no circuit fault. The deck solves by dynamic gmin stepping when
   the schematic of CCCII1 stands in for the extracted netlist, and also when the ten dummy devices
   of the extracted netlist (all terminals on one rail) are left out, but not when only the vdd or
   only the vss dummies are, nor when their drain and source areas are set to those of a unit. Every
   failed solve ends with NaN on every node and names xptat.xq1 in the transient fallback. Starts on
   every node at the converged values (a diagnosis only, not kept) fail in the same way, so the
   starts are not the cause. A 1 pS shunt on every node (``rshunt=1e12``), which solved the crossing
   ss, 3.0 V and 85 C, fails here as well. The options that solved it were ``pivtol=1e-18`` and
   ``klu``; ``itl1`` up to 2000, ``gminsteps`` and ``srcsteps`` of 50 to 200, ``pivrel=1e-2`` and
   ``method=gear`` did not.

   Fix: the sign-off decks run on KLU (``[spice] options`` of ``signoff/leef.toml``). Hand runs of
   the operating point on KLU solved drift, thd, headroom, vgnd and quality at Q = 1 at fast_cold,
   and quality at Q = 1 and Q = 4, response and vgnd at slow_hot and slow_cold. The whole
   ``signoff run signoff/leef.toml`` on commit 91cd578 then met f0_drift, lp_thd, vce_max and
   vgnd_stability at all four corners, and the bias fault io_dac_fixed_current was caught.

   What is left. The quality deck at Q = 4 finds no operating point at fast_cold and -40 C. Three
   attempts were recorded, each a hand run of that solve: (1) KLU, which solved every other deck
   there; (2) on KLU and on the sparse solver, ``noopiter``, ``itl1=300`` or 500, ``gminfactor`` of
   1.5 or 2, ``gminsteps=20`` or source stepping alone; (3) starts on every node at the end values
   of a transient that reaches the state (a diagnosis only). All failed. The state exists: a 12 us
   gear transient of the same deck from the Q = 1 point, with the q code switched to 3 at 1 us,
   settles with vgnd at 1.03897 V, v1 steady within 0.1 mV from 11 us, and 66.4 uA from the
   supply against 76.4 uA at Q = 1. So q_error_1 and q_error_4 have no value at fast_cold.

   The response deck, whose three solves had solved on the sparse solver at typical, found none
   there on KLU (run of commit 91cd578), and none at fast_cold on the sparse solver with its plain
   first iteration. On the sparse solver with ``noopiter`` (gmin
   stepping straight away) all three solves ran at all four corners in hand runs, so the response
   deck selects that (``.option sparse noopiter`` in ``bench/response.sp``).

   Mismatch samples of the quality deck, typical, Q = 1 and Q = 4 solves: on the sparse solver
   samples 2, 5, 8 and 10 failed (run of .ci/run on commit 59319a6); on KLU samples 1 to 4 fail at
   Q = 4 and 9 and 10 at both codes (commit 91cd578); on the sparse solver with ``noopiter`` samples
   5, 7 and 8 fail at Q = 4 (hand runs of the operating point). No option set solves every sample,
   so the quality deck stays on the configuration's KLU and the mismatch rows stay open.

Power-down operating point of the wake deck at typical
   The run of commit 59319a6 found no power-down operating point for the wake deck at typical,
   which had solved on commit d39c773 before the fold ties of CCCII2 went from 4 um to 1 um (Fold
   ties of CCCII2 against Q). It fails the same way on KLU and with ``pivtol=1e-18``, and every
   failed solve ends with NaN on every node. Without the plain first iteration (``noopiter``) the
   sparse solver finds it by true gmin stepping, and on KLU it does not. Fix: the wake deck selects
   ``.option sparse noopiter``; hand runs of its power-down point then solved at all four corners,
   and the whole ``signoff run signoff/leef.toml`` on commit 91cd578 met wake_settle (0.77 to
   1.09 us) and vce_enable_edges (1.048 to 1.074 V) at all four corners. With the PTAT core at
   4:32 the point was lost again at typical with ``noopiter`` and solves with the plain first
   iteration, which the deck now takes (Low-pass THD over mismatch samples).
