Design review
=============

The plan was reviewed before design work, by hand calculation from the kit's model cards, and a
second set of cases came later from a reading of the plan. This table keeps each finding in our own
words with its failing case, its severity, what the design does about it and the test or run that
covers it. A finding whose cover is a part not built yet is listed in ``signoff/pending`` under that
part.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 34 28

   * - #
     - Finding and failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - An inductive Zg on X1 and X2 adds lag to each integrator, and the Q = 4 budget was counted
       twice (Q = 4 became 5.6).
     - serious
     - C1 and C2 and the X terminals of CCCII1 and CCCII2 all return to vgnd, so Zg enters only
       through parasitics. The lag left in each integrator is cancelled by Rz, a resistor in series with C2 that adds a lead.
     - rows q_error_1 and q_error_4 (bench quality); bench vgnd prints zg_ohm and zg_phase_deg
   * - R2
     - Collector clamps set from vgnd leave pull replicas at a Vce of 1.6 to 2.15 V.
     - serious
     - No clamp is set from vgnd any more. Each push collector sits on the source of its fold
       common gate, whose gate vcl is one replica VSG below vgnd + VBE, so its Vce is about one VBE.
       The npn copies drive the output pins, so their Vce is the pin level, about vgnd.
     - row vce_max (bench headroom), every npn13G2 of the filter at -40 and 85 C
   * - R3
     - The PTAT npns sat at a Vce of 2.2 to 2.9 V, where avalanche bends Iptat and f0 by up to 4.6 %.
     - serious
     - leef_ptat carries its own NMOS collector cascodes biased from its own current.
     - rows vce_max and f0_drift
   * - R4
     - A fixed lead resistor gives a lead that grows with Io, so Q = 4 came out 5.7 at 2.5 MHz and
       2.6 at 20 MHz.
     - serious
     - Rz on C2 is 16 equal units of rppd and switch, fsel + 1 of them on, so Rz/Rx holds at every
       code. The first cut needed no lead resistor on C1.
     - ``make cases`` runs Q at fsel = 0 and 15 (bench/cases), results in Cases outside the locked rows
   * - R5
     - A 1 MOhm source resistance returned to vss drew 1.15 uA from the input at vgnd.
     - serious
     - The 1 MOhm returns to vgnd; the source and its 50 fF return to vss (see S2).
     - every bench prints iin_dc_ua
   * - R6
     - LP and the -ix2 term of HP passed through different numbers of mirror stages, so the notch
       had a floor.
     - minor
     - Not removed. ilp comes from an X stage of its own through one fold, while the +ix2 copy into
       C1 and HP passes the fold and one npn line, because one of the two must invert. The npn line
       is the fastest stage in the filter.
     - bench response prints notch_depth_db
   * - R7
     - A settle count sized for 1.5 us raises ready at fsel = 0, qsel = 3 with the output far from
       its final value.
     - serious
     - The controller, with its settle table indexed by fsel and qsel, is not built yet.
     - pending: controller; ``make cases`` runs the wake at fsel = 0 and qsel = 3
   * - R8
     - A start-up kick at the enable edge fires before the cell can run on a slow supply ramp, and a
       dip has no edge.
     - serious
     - The start-up is level-sensitive: it injects while en is high and a copy of Iptat is low.
     - row startup (bench startup: en before, during and after a 50 us ramp, and a dip)
   * - R9
     - The always-on controller's leakage on vddd was left out of standby.
     - serious
     - Standby counts both supplies. The controller is not built yet.
     - row standby_current (bench standby); pending: controller
   * - R10
     - C1 and C2 started at vss, and the input floated until X3 was biased, so an overload could
       reverse-bias the X3 push device.
     - serious
     - In power-down C1 and C2 are shorted and the input is tied to vgnd; bias-ready releases them.
     - row wake_settle; ``make cases`` runs the wake at qsel = 3 and gsel = 3 and an overload held
       across power-down
   * - R11
     - The kit draws every npn13G2 with a 10 % area sigma, so single-device ratios give a Q sigma near
       9 %.
     - serious
     - Q rests on MOS ratios: each -k1 ix1 copy is an X stage of its own biased at Io/(qsel + 1)
       from a PMOS divider, and every Rx rests on its NMOS X sink. The +ix2 copy into C1 still rests
       on one npn pair. The PTAT core is 4:32, four reference devices against thirty-two, since
       its single reference device of 1:8 set about 5 % sigma on every Io and, with the rest of
       CCCII2's X stage, left a THD sample at -34.8 dBc (Design failures, Low-pass THD over
       mismatch samples).
     - rows q_error_1_mismatch, q_error_4_mismatch and lp_thd_mismatch
   * - R12
     - The top code gave 19.5 MHz, and untrimmed f0 spreads by -17 to +23 %.
     - minor
     - Io = (fsel + 1) Iptat/6. The untrimmed row is printed and gates nothing.
     - row f0_untrimmed; tuning rows pending with the model
   * - R13
     - About 95 CPU-minutes of runs, and a 10 us THD run could pass 3 minutes.
     - minor
     - THD on four periods from 3 us, after a supply ramp and a wake; startup on the bias blocks
       alone; standby from the power-down operating point. .ci/run prints its wall time.
     - .ci/run
   * - R14
     - The Q formula was upside down.
     - minor
     - Q = (1/k1) sqrt(Rx1 C1 / (Rx2 C2)).
     - pending: model tests with unequal halves
   * - S1
     - With the clamps up before vgnd at an enable edge, or left up when vgnd falls, a collector
       sees about 2 V; only the operating point is checked.
     - serious
     - vcl is derived from the actual vgnd (vgnd + VBE - VSG) and pulled to vss in power-down.
       That alone left 1.68 V at typical, because vgnd falls within a few ns and the folds hang on
       their bypass. The folds of CCCII2 and CCCII3 are now tied to their Y shifts until
       bias-ready and pulled to vss in power-down. The HP and BP folds of CCCII1 have neither, so
       vgnd is taken down over tens of ns and they follow it through their pins. The peak is 1.05
       to 1.08 V at the four corners (Loop and enable-edge benches).
     - row vce_enable_edges (bench wake), our own row at 1.2 V at every corner; ``make
       crossings``
   * - Crossings
     - The sign-off corners pair slow transistors with slow passives, so a block can fail where the
       ranges cross: slow and cold, fast and hot at low supply, and transistors against passives.
     - serious
     - Each block's shortest bench ran once at four crossings. The signal-ground loop, standby,
       start-up and the enable-edge Vce hold there. Q misses with slow transistors and fast passives,
       DC iteration loses the operating point at ss, 3.0 V and 85 C (headroom) and at ss_cold
       (quality, Q = 4), and the wake is 1.52 us at ss_cold. These stay listed in
       ``signoff/pending`` (Crossings).
     - ``make crossings``, results in Crossings
   * - S2
     - A bench source returned to vgnd cancels the current that the vgnd buffer must sink.
     - serious
     - The source and its 50 fF return to vss and only the 1 MOhm returns to vgnd. The wake bench
       runs both input polarities.
     - row wake_settle (bench wake, +0.25 Io1 then -0.25 Io1)
   * - S3
     - bias-ready sensed Iptat alone, so the shorts could open before vgnd was up.
     - serious
     - bias-ready rises only when a copy of Iptat, a copy of the selected Io and vgnd are all up,
       and a replica of the damping Y shift of CCCII1, in CCCII2, has charged.
     - row wake_settle; ``make cases`` runs the wake at fsel = 0 and qsel = 3

Review of the first circuit
---------------------------

The first cut of the whole filter was run through the whole sign-off on a clean clone and its decks,
logs and responses were read (F1 to F4); the repair plan was then read against the kit's model cards
(P1 to P4). The decisions below are the repairs made to the circuit and the benches.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 34 28

   * - #
     - Finding and failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - F1, P4
     - No trustworthy operating point: q_error gave no value even at typical, the vgnd bench landed
       on the zero-bias state (vgnd 3.27 V), 7 of 10 mismatch samples timed out, and a 0 V source in
       each block supply broke the power deck. Guesses copied from a typical run held the solution up
       by luck. Source stepping raises vddd with vdd, so the latches and then the bias jump to running
       near 2 V, where the stacks have no headroom.
     - serious
     - Every node that only gmin or the 1 pS shunt defined was found by solving without them and
       given a real DC path (rail pulls on the power-down nodes of the bias blocks, long weak holds
       on the conveyor gate lines). The gmin and shunt options and the copied guesses are gone.
       ``bench/start.spice`` writes starts by rule: latch nodes at the levels their pins set, the PTAT
       base at one VBE, vref and vgnd at one VBE plus seven PTAT drops of VT ln 8, the capacitor nodes at vgnd. No deck runs an
       ``op`` before its ``ac`` or ``tran``. The decks run on KLU, which found the running points
       at fast_cold, -40 C that the sparse solver lost on the drawn CCCII1; the response and standby
       decks select the sparse solver with gmin stepping straight away and the wake deck the sparse
       solver with its plain first iteration (Design failures, sections Operating point at
       fast_cold and Low-pass THD over mismatch samples). These are solver settings; no shunt or gmin option is set.
       The thd, quality and drift decks solve no running point: they wake the filter from a supply
       ramp, and the quality and drift decks take the band-pass response from a current pulse
       (Design failures, section Pulse response of the quality and drift decks).
     - no note "an operating point converged only by ngspice's transient fallback" in the whole run;
       every running deck prints vgnd_v; ``make start`` solves the running state from a second rule
       set (``bench/cases/start_b.spice``), results in Cases outside the locked rows
   * - F1
     - f0 drift never measured: -3.6 % at 85 C when run alone, no operating point at -40 C. The plan
       budgeted 2.2 % in all.
     - serious
     - The drift is broken down by part at -40, 27 and 85 C in Drift of f0. The push currents
       followed a narrowed feed and half-width units, so every conveyor source and sink is now a count
       of one MOS unit at Io/2 and each PMOS source line is fed through a cascode. What is left is
       mostly the rppd temperature coefficient of the PTAT resistor.
     - row f0_drift (bench drift), at every corner
   * - F2
     - Power 67 % over the row: 0.585 mW, 177 uA at typical, CCCII3 alone about 70 uA.
     - serious
     - Folds at 2.5 Io, shared Y shifts, CCCII3 with a 4 Io push quad and a 1.5 Io npn line, and
       lower bias and buffer currents. The supply current of every block is tabled in the README.
     - row power; ``make power_blocks``
   * - P3
     - A class-AB crossed quad sets its rest current, and so Rx, by the product of four npn areas. The
       kit draws every npn13G2 with a 10 % area sigma, so sigma of Rx is about 10 % and of Q about
       7 %, and ten samples would all pass q_error_1_mismatch about one run in five. Eight instances
       a position cost eight times the node capacitance, degeneration 2.85 times the current.
     - serious
     - The X stage deviates from the specification's crossed quad: it is a class-A loop of two VBE
       (a Y shift diode and a push pair) whose rest current is set by MOS sinks, so Rx = VT/(2 Io)
       rests on MOS unit ratios. It is named ``leef_xstage``; k1 and k3 are ratios of MOS bias units
       chosen by the pins.
     - rows q_error_1_mismatch and q_error_4_mismatch
   * - F3, P1, P2
     - Shape missed at typical: 8.2 % against 5 %, BP and HP 5.5 and 4.5 degrees late at 30 MHz. The
       CCCII3 input pole and the HP pin into the next X3 cost about 0.1 rad each, and a copy line
       takes C VT/I, so speed and not swing sets the current.
     - serious
     - Power is met first. CCCII3 has a 4 Io push quad (Rx3 about 4 kOhm), one 1.5 Io npn line whose
       copies sit on 21 kOhm emitter resistors with a lead capacitor, and gain units switched at
       the base, so an idle unit loads the line with one switch only. Lags are matched between the
       outputs that are summed, and Rz stays in series with C2. The bench load is now the X3
       input of a real next stage (Rx about 4 kOhm), which is lighter than before. Under it, and
       with the Y-shift bypass halved for the wake at the slow cold corner, the shape missed the
       typical row. A 3 Io line in CCCII3 met it but found no robust operating point. With the
       drawn CCCII1 the leads became 218 fF on the copies into C1 and 137 fF on those to the HP
       pin, which lead every output against the common lag of the pins and the input node, and
       the shape is 4.66 % at typical and at most 5.96 % at the corners.
     - rows function_typical and function; attempts in Design failures, sections Conveyors and
       Layout
   * - F4
     - At fsel = 0 the clamp replica left vcl at 0.03 V, and the case q_fsel0 never finished.
     - serious
     - The clamp replica runs on a fixed copy of Iptat (two D units feed the npn and the replica,
       whose sink takes 3/4 of one D) instead of Io less a copy of Iptat, so vcl no longer follows
       the code.
     - ``make cases`` (q_fsel0 and q_fsel15), results in Cases outside the locked rows
   * - 7
     - No bench drove the input with an edge.
     - minor
     - The wake bench reverses its input with a 1 ns edge at 2 us while the filter runs, through the
       1 MOhm and 50 fF source.
     - bench wake prints step_settle_us for both polarities
   * - 8
     - The notch and the all-pass were formed by adding load currents in the deck, because a second
       filter instance did not converge.
     - minor
     - The response bench ties LP and HP (notch) and LP, BP and HP (all-pass) into one load, as a
       user will. The three sweeps share one operating point: the ties are inductors and capacitors
       that the deck switches between 1 nH and 1 GH and between 1 aF and 1 F.
     - bench response prints notch_depth_db
   * - 9
     - The README results mixed figures from benches run alone with the whole run.
     - minor
     - The README table is copied from spec/table.md of one named whole run.
     - README
   * - 10
     - Under mismatch CCCII2's LP pair took its whole fold, holding LP near -0.9 uA.
     - serious
     - The LP fold has 2 Io of room, its common gate long enough to keep Q.
     - row lp_thd_mismatch_80
   * - 11
     - The results named no input source, though Q and shape depend on its capacitance to vss.
     - minor
     - The README states the source and load of every figure.
     - README, Results
   * - 12
     - Under mismatch CCCII2's npn line, resting at Io, cut off beyond the THD row's twenty samples.
     - serious
     - The line rests at 2 Io, CCCII1's damping folds have k1 Io of room, and the HP pin waits at
       vgnd for bias-ready.
     - row lp_thd_mismatch_80
