Cases outside the locked rows
=============================

Some cases from the plan review reach no locked row, and some checks of the benches themselves
are worth keeping. Each is a bench of ``bench/cases/cases.toml`` with a make target, run at one
corner (``CORNER=typical`` by default), and its result is written here, failures too. Every run
below is ``signoff sim bench/cases/cases.toml BENCH --corner typical`` on commit 0026915, except
wake_f0_q4, which ran on commit 9c47329 after its input was scaled to the code in use.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Bench (target)
     - Case
     - Result
   * - start_a, start_b (``make start``)
     - the running operating point solved from ``bench/start.spice`` and again from a second,
       different rule set (``bench/cases/start_b.spice``: VBE 0.85 V, vref and vgnd at vdd/3,
       v1 and v2 0.1 V either side of it, bias-ready left to the circuit)
     - the largest difference over every node is 7.4e-7 mV (at the PTAT cell's wp node), so the
       running state does not depend on the starts; both runs give vgnd = 1.0423 V
   * - q_fsel0 (``make cases``)
     - Q at Ib1/Ia1 = 1 and 4 with fsel = 0 (Io = Iptat/6), so that Rz, the resistor in series with
       C2, is checked at the lowest code
     - Q = 1.043 (4.3 % high) and Q = 4.113 (2.8 % high)
   * - q_fsel15 (``make cases``)
     - the same at fsel = 15 (Io = 2.67 Iptat)
     - Q = 0.951 (4.9 % low) and Q = 4.049 (1.2 % high)
   * - overload (``make cases``)
     - an input of 4 Io1 held while en goes 1, 0, 1, then the LP settling after the second edge
     - LP settles within 2 % 1.03 us after the second edge; the input pin stays at vgnd through
       the power-down (largest input current 0.18 nA beyond the held 6.3 uA)
   * - wake_q4_g4 (``make cases``)
     - wake at qsel = 3 and gsel = 3, DC input of +0.25 Io1 and then -0.25 Io1
     - failed: for the input polarity that drives LP negative (about -1.6 uA, which is Io1), LP does
       not settle and swings between -1.95 and +0.40 uA until the input reverses. At gain 4 this
       input puts ix2 at Io, the rest current of CCCII2's npn line, so the line cuts off. The other
       polarity settles near +2.05 uA and then swings again after the input reversal.
   * - wake_f0_q4 (``make cases``)
     - wake at fsel = 0 and qsel = 3, the slowest setting, DC input of 0.25 Io1 at that code
       (67 nA), against the release by bias-ready
     - failed: after the wake LP swings by about 1 uA, fifteen times the expected -67 nA, in both
       polarities until the input reverses with its 1 ns edge at 12 us; after that edge LP settles
       near 86 nA and -42 nA. The large swing after the enable edge is not understood yet.
   * - power_blocks (``make power_blocks``)
     - supply current of each block of the running filter at the 10 MHz setting, from a copy of the
       core in the deck with one vdd net a block
     - in uA: PTAT 3.91, bias 8.24, vgnd buffer 16.93, CCCII1 24.13, CCCII2 15.29, CCCII3 16.90,
       and 13 pA for the nine level shifters together; the blocks add up to 85.41 uA, the whole
       vdd current of the deck
   * - drift_parts (``make drift_parts``)
     - Iptat, its resistor, the Io copies and the push currents at -40, 27 and 85 C
     - tabled in Drift of f0, section The repaired circuit
