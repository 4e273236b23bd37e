Cases outside the locked rows
=============================

Some cases from the plan review reach no locked row, and some checks of the benches themselves
are worth keeping. Each is a bench of ``bench/cases/cases.toml`` with a make target, run at one
corner (``CORNER=typical`` by default), and its result is written here, failures too. Every run
below is ``signoff sim bench/cases/cases.toml BENCH --corner typical``. q_fsel0, q_fsel15, start_a,
start_b and power_blocks ran on commit 637a7f0, with the wider LP fold of CCCII2. The other three
benches of ``make cases`` ran on commit 407eb5f, with the 0.5 pF Y-shift bypass, and drift_parts
on commit 0026915.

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
     - on commit 637a7f0 the largest difference over every node is 1.2e-6 mV (at the internal
       collector of CCCII2's LP pair), so the running state does not depend on the starts; both
       runs give vgnd = 1.0419 V. On commit 42ca512, with the PTAT core 4:32 and the narrower LP
       fold, 2.2e-6 mV.
   * - q_fsel0 (``make cases``)
     - Q at Ib1/Ia1 = 1 and 4 with fsel = 0 (Io = Iptat/6), so that Rz, the resistor in series with
       C2, is checked at the lowest code
     - Q = 1.096 (9.6 % high) and Q = 4.826 (20.6 % high), from the band-pass pulse response. The
       AC sweep on commit 775f758, before the LP fold change, gave 1.0895 and 4.760, and the pulse
       deck on those cells 1.0905 and 4.756.
   * - q_fsel15 (``make cases``)
     - the same at fsel = 15 (Io = 2.67 Iptat)
     - Q = 0.982 (1.8 % low) and Q = 5.468 (36.7 % high). The AC sweep on commit 775f758 gave 0.979
       and 5.434, and the pulse deck on those cells 0.984 and 5.481.
   * - overload (``make cases``)
     - an input of 4 Io1 held while en goes 1, 0, 1, then the LP settling after the second edge
     - LP settles within 2 % 0.86 us after the second edge. The input pin stays at vgnd through
       the power-down: the largest input current is 0.18 nA beyond the held 6.3 uA
   * - wake_q4_g4 (``make cases``)
     - wake at qsel = 3 and gsel = 3, DC input of +0.25 Io1 and then -0.25 Io1
     - failed: for the input polarity that drives LP negative (about -1.6 uA, which is Io1), LP does
       not settle: it swings between -3.40 and +0.51 uA from 1.5 to 3 us and between -2.15 and
       +0.51 uA from 3 us until the input reverses at 4 us. At gain 4 this input puts ix2 at Io,
       the rest current of CCCII2's npn line, so the line cuts off. The other polarity settles at
       +2.05 uA by 3 us and then swings again after the input reversal, down to -13.2 uA. On commit
       0026915 the swing before the reversal was -1.95 to +0.40 uA.
   * - wake_f0_q4 (``make cases``)
     - wake at fsel = 0 and qsel = 3, the slowest setting, DC input of 0.25 Io1 at that code
       (67 nA), against the release by bias-ready
     - failed: after the enable edge LP follows the same path in both polarities up to 1.5 us,
       between -0.88 and +1.06 uA, then falls to -7.5 uA between 1.5 and 3 us. From 3 us until the
       input reverses with its 1 ns edge at 12 us it still swings, between -0.62 and +0.39 uA for
       one polarity and between -0.22 and +0.44 uA for the other, against an expected 67 nA. After
       that edge LP ends at 87 nA and -42 nA. The swing does not depend on the input, so it comes
       from the wake itself. Its cause is not understood yet. On commit 9c47329, with the 1 pF
       bypass, the swing was about 1 uA.
   * - power_blocks (``make power_blocks``)
     - supply current of each block of the running filter at the 10 MHz setting, from a copy of the
       core in the deck with one vdd net a block
     - in uA: PTAT 3.69, bias 8.23, vgnd buffer 16.91, CCCII1 24.11, CCCII2 20.10, CCCII3 16.88,
       and 13 pA for the nine level shifters together; the blocks add up to 89.92 uA, the whole
       vdd current of the deck
   * - drift_parts (``make drift_parts``)
     - Iptat, its resistor, the Io copies and the push currents at -40, 27 and 85 C
     - tabled in Drift of f0, section The repaired circuit
