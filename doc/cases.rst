Cases outside the locked rows
=============================

Some cases from the plan review reach no locked row. Each is a bench of ``bench/cases/cases.toml``,
run at one corner by ``make cases`` (``CORNER=typical`` by default), and its result is written here,
failures too.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Bench
     - Case
     - Result
   * - q_fsel0
     - Q at Ib1/Ia1 = 1 and 4 with fsel = 0 (Io = Iptat/6), so that Rz, the resistor in series with C2, is checked
       at the lowest code
     - failed: ngspice had not finished the operating point after 15 minutes (typical corner, run of
       ``signoff sim bench/cases/cases.toml q_fsel0``). At this code the clamp replica leaves vcl near
       0 V (see the design failures), and the operating-point guesses were taken at fsel = 5.
   * - q_fsel15
     - the same at fsel = 15 (Io = 2.67 Iptat)
     - Q = 1.057 (5.7 % high) at Ib1/Ia1 = 1 and Q = 4.19 (4.8 % high) at Ib1/Ia1 = 4, typical corner,
       run of ``signoff sim bench/cases/cases.toml q_fsel15``
   * - wake_q4_g4
     - wake at qsel = 3 and gsel = 3, DC input of +0.25 Io1 and then -0.25 Io1
     - not run: no time was left for its transient in this session
   * - wake_f0_q4
     - wake at fsel = 0 and qsel = 3, the slowest setting, against the release by bias-ready
     - not run: no time was left for its transient in this session
   * - overload
     - an input of 4 Io1 held while en goes 1, 0, 1, then the LP settling after the second edge
     - not run: no time was left for its transient in this session
   * - power_blocks
     - supply current of each block of the running filter at the 10 MHz setting, from a copy of the core
       in the deck with one vdd net a block (``make power_blocks``)
     - at the typical corner, in uA: PTAT 3.91, bias 8.24, vgnd buffer 16.76, CCCII1 24.29, CCCII2 15.41,
       CCCII3 17.02, and 13 pA for the nine level shifters together. The blocks add up to 85.63 uA, the
       whole vdd current of the deck
