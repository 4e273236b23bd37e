Cases outside the locked rows
=============================

Some cases from the plan review reach no locked row, and some checks of the benches themselves
are worth keeping. Each is a bench of ``bench/cases/cases.toml`` with a make target, run at one
corner (``CORNER=typical`` by default), and its result is written here, failures too. Every run
below is ``signoff sim bench/cases/cases.toml BENCH --corner typical``. Every bench of ``make
cases``, ``make start`` and ``make power_blocks`` ran on the cells of commit 2b5153a, with
CCCII2's npn line at 2 Io and the damping folds of CCCII1 at six units, in a working tree whose
cells differed from that commit in comments only. drift_parts ran on commit 0026915.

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
     - on commit 2b5153a the largest difference over every node is 1.8e-6 mV (at the internal
       collector of an npn of the drawn CCCII1), so the running state does not depend on the
       starts; both runs give vgnd = 1.0419 V. On commit 637a7f0 it was 1.2e-6 mV, and on commit
       42ca512, with the PTAT core 4:32 and the narrower LP fold, 2.2e-6 mV.
   * - q_fsel0 (``make cases``)
     - Q at Ib1/Ia1 = 1 and 4 with fsel = 0 (Io = Iptat/6), so that Rz, the resistor in series with
       C2, is checked at the lowest code
     - Q = 1.089 (8.9 % high) and Q = 4.566 (14.1 % high), from the band-pass pulse response on
       commit 2b5153a, against 1.096 and 4.826 on commit 637a7f0, before the 2 Io npn line of
       CCCII2. The AC sweep on commit 775f758, before the LP fold change, gave 1.0895 and 4.760,
       and the pulse deck on those cells 1.0905 and 4.756.
   * - q_fsel15 (``make cases``)
     - the same at fsel = 15 (Io = 2.67 Iptat)
     - Q = 0.981 (1.9 % low) and Q = 5.019 (25.5 % high) on commit 2b5153a, against 0.982 and
       5.468 on commit 637a7f0. The AC sweep on commit 775f758 gave 0.979 and 5.434, and the pulse
       deck on those cells 0.984 and 5.481.
   * - overload (``make cases``)
     - an input of 4 Io1 held while en goes 1, 0, 1, then the LP settling after the second edge
     - LP settles within 2 % 0.96 us after the second edge (0.86 us on commit 407eb5f). The input
       pin stays at vgnd through the power-down: the largest input current is 0.09 nA beyond the
       held 6.3 uA
   * - wake_q4_g4 (``make cases``)
     - wake at qsel = 3 and gsel = 3, DC input of +0.25 Io1 and then -0.25 Io1
     - on commit 2b5153a LP settles within 2 % 1.79 and 2.06 us after the enable edge, at -1.14
       and +2.00 uA, and 0.50 and 1.05 us after the input reverses at 4 us. The polarity that
       ends negative dips to -7.0 uA at that edge. On commit 407eb5f, with CCCII2's npn line at
       Io, the polarity that drives LP negative did not settle: at gain 4 that input put ix2 at
       Io, the rest of the line, and the line cut off.
   * - wake_f0_q4 (``make cases``)
     - wake at fsel = 0 and qsel = 3, the slowest setting, DC input of 0.25 Io1 at that code
       (67 nA), against the release by bias-ready
     - on commit 2b5153a LP settles within 2 % 9.05 and 10.04 us after the enable edge, before the
       input reverses at 12 us. It dips to -3.55 uA before 1.5 us, its swing stays near 0.4 uA peak
       to peak from 2 to 5 us, and then it decays to 1 nA by 10 us. Why the swing holds from 2 to
       5 us is not known. After the input edge LP ends at 72 and -57 nA. On commit 407eb5f,
       with CCCII2's npn line at Io, LP fell to -7.5 uA between 1.5 and 3 us and still swung by
       up to 0.6 uA at 12 us.
   * - power_blocks (``make power_blocks``)
     - supply current of each block of the running filter at the 10 MHz setting, from a copy of the
       core in the deck with one vdd net a block
     - in uA: PTAT 3.69, bias 8.23, vgnd buffer 16.90, CCCII1 26.52, CCCII2 24.93, CCCII3 16.88,
       and 13 pA for the nine level shifters together; the blocks add up to 97.15 uA, the whole
       vdd current of the deck
   * - drift_parts (``make drift_parts``)
     - Iptat, its resistor, the Io copies and the push currents at -40, 27 and 85 C
     - tabled in Drift of f0, section The repaired circuit
