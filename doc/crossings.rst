Crossings
=========

The four sign-off corners pair slow transistors with slow passives and fast with fast. The
specification's ranges also allow the crossings below, which no sign-off corner takes. Each block's
shortest bench was run once at each crossing with ``make crossings``, which runs

.. code-block:: sh

   signoff sim bench/cases/crossings.toml BENCH --corner ss_cold,ff_hot_low,ss_passives_bcs,ff_passives_wcs \
       --samples 0 -j 2 --out build/signoff/crossings_BENCH

for BENCH in headroom, quality, vgnd, standby, startup and wake. ``bench/cases/crossings.toml``
includes the sign-off configuration, so the decks, the rows and the extracted CCCII1 are the same
as in CI. The crossings are never run by CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - rppd and MIM
     - HBT
     - vddd
   * - ss_cold
     - ss
     - 3.0 V
     - -40 C
     - typical
     - wcs
     - 1.08 V
   * - ff_hot_low
     - ff
     - 3.0 V
     - 85 C
     - typical
     - bcs
     - 1.08 V
   * - ss_passives_bcs
     - ss
     - 3.3 V
     - 27 C
     - bcs
     - wcs
     - 1.2 V
   * - ff_passives_wcs
     - ff
     - 3.3 V
     - 27 C
     - wcs
     - bcs
     - 1.2 V

Note that a row with its own temperatures replaces the crossing's temperature. The headroom and
startup rows run at -40 and 85 C and the standby row at 85 C, so the headroom bench at ss_cold also
ran at ss, 3.0 V and 85 C, and the standby bench ran every crossing at 85 C.

Results
-------

All figures come from one ``make crossings`` in the working tree of commit 738164d (the decks on
KLU, the response and wake decks on the sparse solver with ``noopiter``), with the drawn CCCII1
extracted (log of the run kept outside the repository). The start-up deck of that run still took
steps of 5 ns; commit 3599458 then took it to 2 ns for the sign-off corner fast_cold, and the
crossings were not run again on that change, nor after the PTAT core went from 1:8 to 4:32 and the
wake and standby decks changed their solver settings (Design failures, Low-pass THD over mismatch
samples), nor after the quality deck moved to a pulse response and CCCII2's LP fold was widened
(Design failures, Pulse response of the quality and drift decks, and Low-pass output room), nor
after CCCII2's npn line went to 2 Io and the damping folds of CCCII1 got their sixth unit (Room of
the npn line and the damping folds).
Limits are those of the sign-off rows. The earlier
run on commit 3f6cb51, before the wake release, the CCCII3 leads, the fold ties of CCCII2 and the
solver change, is given in brackets where it differs.

.. list-table::
   :header-rows: 1

   * - Bench (row, limit)
     - ss_cold
     - ff_hot_low
     - ss_passives_bcs
     - ff_passives_wcs
   * - headroom (vce_max, 1.2 V), -40 C
     - 1.049 V
     - 1.039 V
     - 1.051 V
     - 1.037 V
   * - headroom (vce_max, 1.2 V), 85 C
     - no operating point
     - 1.037 V
     - 1.055 V
     - 1.034 V
   * - quality (q_error_1, 12 %)
     - 5.70 % (no operating point at Q = 4)
     - 2.90 % (8.58 %)
     - 8.17 % (**13.7 %**)
     - 0.99 % (6.59 %)
   * - quality (q_error_4, 25 %)
     - **28.4 %** (no operating point at Q = 4)
     - 17.9 % (24.2 %)
     - **34.7 %** (**43.2 %**)
     - 13.6 % (19.2 %)
   * - vgnd (vgnd_stability, 45 deg)
     - 93.1 deg (93.0 deg)
     - 92.9 deg (92.8 deg)
     - 92.5 deg (92.4 deg)
     - 93.4 deg
   * - standby at 85 C (standby_current, 100 nA)
     - 0.25 nA (0.24 nA)
     - 3.12 nA (3.05 nA)
     - 0.27 nA (0.26 nA)
     - 3.86 nA (3.78 nA)
   * - startup, least Iptat at -40 and 85 C (startup, 0.6 uA)
     - 1.24 uA
     - 1.25 uA
     - 1.38 uA
     - 1.13 uA
   * - wake, both input polarities (wake_settle, 1.5 us)
     - 0.95 and 1.00 us (1.34 and **1.52 us**)
     - 0.75 and 0.75 us (0.64 and 0.74 us)
     - 0.75 and 0.76 us (0.85 and 0.89 us)
     - no power-down operating point (0.81 and 0.90 us)
   * - wake, peak Vce through en 1, 0, 1 (vce_enable_edges, 1.2 V)
     - 1.062 V (1.184 V)
     - 1.044 V (1.060 V)
     - 1.063 V (1.105 V)
     - no power-down operating point (1.191 V)

The signal-ground loop, the standby current and the start-up hold at every crossing with wide
margins. A figure with no bracket beside it was the same in both runs to the digits shown. The
least start-up current is read over both temperatures of each crossing.

What the crossings found
------------------------

Operating point at ss, 3.0 V and hot or cold with typical passives
   The headroom deck at ss, 3.0 V and 85 C finds no operating point, on the sparse solver in the
   run of commit 3f6cb51 and on KLU in the run of commit 738164d. In the older run dynamic and true
   gmin stepping and source stepping all failed, and a 1 pS shunt on every node (``rshunt=1e12``)
   solved it; at fast_cold the same shunt did not (Design failures, section Operating point at
   fast_cold), and the shunt is not used. At ss_cold the quality deck now solves at Q = 4 on KLU,
   and its Q error there, 28.4 %, misses the row. Both stay listed in ``signoff/pending`` under
   crossings.

Q with slow transistors and fast passives
   At ss_passives_bcs Q is 8.17 % high at Q = 1 and 34.7 % high at Q = 4 (13.7 % and 43.2 % on
   commit 3f6cb51). Fast passives give a lower Rx and C, so f0 rises and every fixed lag of the
   conveyors counts for more, while the slow HBT and MOS make those lags longer. The drawn CCCII1
   already costs 4 and 10 points of Q error at typical against its schematic (Layout of CCCII1),
   and this crossing adds to it. It is not mended and stays listed in ``signoff/pending``.

Wake
   The wake at ss_cold, 1.52 us on commit 3f6cb51, settles in 0.95 to 1.00 us since bias-ready
   waits for the Y-shift replica of CCCII2 and the Io lines are boosted (Design failures, section
   Conveyors). At ff_passives_wcs the wake deck finds no power-down operating point on the sparse
   solver with ``noopiter``, which is the setting that solved it at the four sign-off corners
   (Design failures, section Power-down operating point of the wake deck at typical). It stays
   listed in ``signoff/pending`` under crossings.
