Latch-up and wide-line spacing
==============================

Two rules of the SG13G2 Layout Rules (Rev. 0.4) get their own scripts, because the PDK's KLayout
deck checks them more loosely than the rules are written. Both scripts run on the klayout Python
module of ``$PYTHON_EXE`` and take a GDS file and its top cell::

    $PYTHON_EXE layout/rules/latchup.py build/gds/leef_cccii1.gds leef_cccii1
    $PYTHON_EXE layout/rules/wide_space.py build/gds/leef_cccii1.gds leef_cccii1

``make rules`` runs both on the drawn block, and CI calls it after ``make all`` has drawn the
layout. A script prints one line for every violation, with the rule and the bounding box of the
marker in um, then a count line (``lu_b.violations = N``, ``wide_space.violations = N``). The exit
status is 0 when the count is zero, 1 on a violation, and 2 when the input can't be judged. A
missing or unreadable file, a missing top cell and an empty anchor layer (Activ for the latch-up
script, Metal1 for the spacing script) are all errors, and the count then reads ``unknown``. An
empty anchor layer is nearly always a wrong file or a wrong layer map, which would otherwise pass.

The rules
---------

The values below are those of the SG13G2 Layout Rules, sections 5.16, 5.17, 5.25 and 7.2.2, and
of the rule table of the PDK's DRC deck. The two agree.

.. list-table::
   :header-rows: 1
   :widths: 14 22 16 16 16

   * - Rule
     - Layer (GDS)
     - Line wider than
     - Parallel run above
     - Space at least
   * - M1.e
     - Metal1 (8/0)
     - 0.30 um
     - 1.0 um
     - 0.22 um
   * - M1.f
     - Metal1 (8/0)
     - 10.0 um
     - 10.0 um
     - 0.60 um
   * - M2.e to M5.e
     - Metal2 to Metal5 (10/0, 30/0, 50/0, 67/0)
     - 0.39 um
     - 1.0 um
     - 0.24 um
   * - M2.f to M5.f
     - Metal2 to Metal5
     - 10.0 um
     - 10.0 um
     - 0.60 um
   * - TM2.bR
     - TopMetal2 (134/0), not under IND (27/0)
     - 5.0 um
     - 50.0 um
     - 5.00 um

LU.b asks that every part of an N+ active area in PWell lies within 20 um of a pSD-PWell tie.
N+ active is Activ (1/0) outside pSD (14/0) and nSD block (7/21). A tie is Activ inside pSD.
PWell is everything outside NWell (31/0) and PWell block (46/21).

How they are measured
---------------------

``latchup.py`` builds the reach of every tie as the tie itself plus a disc of 20 um radius swept
along each tie edge. The disc is a 720-gon whose vertices lie on the circle, so the reach is at
most about 1 nm short of the true 20 um and never longer. Whatever N+ area is left outside the
reach is a violation, and the marker is the box of that leftover part. For example, a 40 um long
N+ strip with a tie 1 um beyond one end gets one marker over its last 21 um.

``wide_space.py`` finds the wide part of each metal by opening it by half the width limit, as the
PDK deck does, and keeps the edges of that part which lie on the metal outline. It then checks the
space from every metal edge to those edges, counting only pairs whose projection is longer than
the run limit. TopMetal2 under IND is left out of the wide part, but still counts as a neighbour.
We check edges rather than polygons because a polygon check is shielded. Two wide lines side by
side then hide each other, which is what the PDK deck does (see below).

Test cases
----------

``tests/cases/rule_layouts.py`` draws 120 small layouts (57 of them must fail), and
``tests/test_rules.py`` checks each script's verdict on every one. For every spacing rule there is a
nominal violation and cases that move the space to its limit and 5 nm below it, and the run and the
width to 5 nm below, at and 5 nm above theirs. Cases on the limit itself pass. The latch-up cases
place a 1 um N+ square at and just beyond 20 um from a tie (along an axis, at 45 degrees and at 22.5
degrees), with ties inside NWell or PWell block, with a guard ring, and with a long N+ strip.
Further tests cover the command line and each bad input.

Comparison with the PDK deck
----------------------------

The tests also run the PDK's own deck on one GDS that holds every case, in batch mode, with only
the tables ``latchup``, ``metal1``, ``metaln`` and ``topmetal2`` (``no_feol``, ``no_beol``, one
thread). For every case, the set of rules flagged by the deck must equal that of the scripts, and
every marker on one side must overlap a marker of the same rule on the other. A case where they
disagree is kept as a strict xfail, with the disagreement as its reason.

The deck and the scripts agree on 114 cases and disagree on six, in each of which the scripts flag a
violation and the deck passes.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Why the deck passes
   * - lu_far_edge_beyond_limit
     - The far edge of the N+ square is 20.005 um from the tie. The deck drops every N+ area that
       touches its tie reach anywhere.
   * - lu_near_edge_at_limit
     - The square spans 20 to 21 um from the tie, and its near edge touches the reach.
   * - lu_diagonal_beyond_limit
     - The far corner is 20.004 um away at 45 degrees, and the square touches the reach.
   * - lu_off_diagonal_21um
     - The nearest point is 21.0 um away at 22.5 degrees. The deck grows its reach in 40
       octagonal steps of 0.5 um, which reaches 21.6 um in that direction.
   * - lu_long_active
     - 21 um of a 40 um N+ strip lie beyond the reach, but the strip touches it at its near end.
   * - m1e_both_lines_wide
     - Two 0.4 um lines 0.2 um apart. The deck's separation check is shielded, so the neighbour's
       own Metal1 edge hides its wide part.

These results came from ``python3 -m pytest -q tests/test_rules.py -rx`` on commit bed520c
(254 passed, 6 xfailed), with KLayout 0.30.8.

Results on the drawn block
--------------------------

The CCCII1 layout was drawn from ``layout/leef_cccii1.py`` at commits 9ebd8a7, 63a3cce and
2b5153a into ``build/gds/leef_cccii1.gds``. On each, ``make rules`` gives
``lu_b.violations = 0`` and ``wide_space.violations = 0``. The PDK deck, run on the same file with
the switches of the test::

    klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc \
        -rd input=$PWD/build/gds/leef_cccii1.gds -rd topcell=leef_cccii1 \
        -rd report=$PWD/build/kit_block/kit.lyrdb -rd log=$PWD/build/kit_block/kit.log \
        -rd "tables=latchup metal1 metaln topmetal2" -rd run_mode=deep -rd threads=1 \
        -rd no_feol=true -rd no_beol=true -rd no_offgrid=true -rd no_angle=true \
        -rd no_pin=true -rd no_forbidden=true

reports no LU.b, M1.e to M5.f or TM2.bR marker either. Note that the deck resolves a relative
report path beside the input file, and exits 0 when it can't write the report.
