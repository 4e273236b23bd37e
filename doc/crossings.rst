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

The headroom, quality, vgnd and standby figures come from ``make crossings`` on the cells of
commit 2b5153a, with CCCII2's npn line at 2 Io and the damping folds of CCCII1 at six units. That
run was stopped before its startup and wake benches, so the rows of those two benches keep the
figures of the run of commit 738164d (the decks on KLU, the response and wake decks on the sparse
solver with ``noopiter``), which were not run again on the 4:32 PTAT core, the pulse decks, the
wider LP fold or this change. Elsewhere the run of commit 738164d is given in brackets where it
differs. The logs of both runs are not committed. Limits are those of the sign-off rows.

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
     - 1.051 V (no operating point)
     - 1.036 V (1.037 V)
     - 1.054 V (1.055 V)
     - 1.033 V (1.034 V)
   * - quality (q_error_1, 12 %)
     - 4.42 % (5.70 %)
     - 1.73 % (2.90 %)
     - 6.53 % (8.17 %)
     - 0.00 % (0.99 %)
   * - quality (q_error_4, 25 %)
     - 17.5 % (**28.4 %**)
     - 8.98 % (17.9 %)
     - 21.7 % (**34.7 %**)
     - 5.81 % (13.6 %)
   * - vgnd (vgnd_stability, 45 deg)
     - 93.0 deg (93.1 deg)
     - 92.8 deg (92.9 deg)
     - 92.4 deg (92.5 deg)
     - 93.4 deg
   * - standby at 85 C (standby_current, 100 nA)
     - 0.26 nA (0.25 nA)
     - 3.16 nA (3.12 nA)
     - 0.27 nA
     - 3.92 nA (3.86 nA)
   * - startup, least Iptat at -40 and 85 C (startup, 0.6 uA), run of 738164d
     - 1.24 uA
     - 1.25 uA
     - 1.38 uA
     - 1.13 uA
   * - wake, both input polarities (wake_settle, 1.5 us), run of 738164d
     - 0.95 and 1.00 us
     - 0.75 and 0.75 us
     - 0.75 and 0.76 us
     - no power-down operating point
   * - wake, peak Vce through en 1, 0, 1 (vce_enable_edges, 1.2 V), run of 738164d
     - 1.062 V
     - 1.044 V
     - 1.063 V
     - no power-down operating point

Every row that ran on commit 2b5153a holds at every crossing. The least start-up current is read
over both temperatures of each crossing.

What the crossings found
------------------------

Operating point at ss, 3.0 V and hot or cold with typical passives
   The headroom deck at ss, 3.0 V and 85 C found no operating point in the runs of commits
   3f6cb51 (sparse solver) and 738164d (KLU). In the older run dynamic and true gmin stepping and
   source stepping all failed, and a 1 pS shunt on every node (``rshunt=1e12``) solved it; at
   fast_cold the same shunt did not (Design failures, section Operating point at fast_cold), and
   the shunt is not used. On the cells of commit 2b5153a it solves without the shunt.

Q with slow transistors and fast passives
   At ss_passives_bcs Q was 8.17 % high at Q = 1 and 34.7 % high at Q = 4 on commit 738164d
   (13.7 % and 43.2 % on commit 3f6cb51), and at ss_cold 28.4 % high at Q = 4. Fast passives give
   a lower Rx and C, so f0 rises and every fixed lag of the conveyors counts for more, while the
   slow HBT and MOS make those lags longer. The quality deck has since moved to a pulse response,
   and CCCII2's npn line, whose pole is one of those lags, runs at 2 Io. On the cells of commit
   2b5153a the two crossings give 21.7 % and 17.5 % at Q = 4.

Wake
   The wake at ss_cold, 1.52 us on commit 3f6cb51, settled in 0.95 to 1.00 us on commit 738164d,
   since bias-ready
   waits for the Y-shift replica of CCCII2 and the Io lines are boosted (Design failures, section
   Conveyors). At ff_passives_wcs the wake deck finds no power-down operating point on the sparse
   solver with ``noopiter``, which is the setting that solved it at the four sign-off corners
   (Design failures, section Power-down operating point of the wake deck at typical). Neither was
   run on commit 2b5153a, and both stay listed in ``signoff/pending`` under crossings.
