Layout of CCCII1
================

CCCII1 is the one drawn block of the filter. It holds the two X stages (xqv2, which drives C2
through v2, and xqd, the damping stage on C1), the k1 copies to the BP and HP pins, the Io lines,
C1 and its short. ``layout/leef_cccii1.py`` places it from the kit's own cells: the pmosHV, nmosHV,
cmim, ntap1 and ptap1 PCells, evaluated one at a time, and the npn13G2 cell copied from
sg13g2_pr.gds, because the kit's npn generator gives GDS that the DRC deck refuses. The script then
wires the devices and labels the ports. The block is 353 um by 90 um (31,737 um2).

.. figure:: leef_cccii1_layout.png

   leef_cccii1 as drawn, made by ``make picture`` on commit 2b5153a.

Floorplan
---------

The devices sit in two rows on either side of a wiring channel. The upper row is the PMOS row in
one NWell, with the vdd rail on Metal1 along its top. The lower row is drawn mirrored, so its vss
rail is at the bottom. It holds the NMOS devices and the ten npn13G2. The MIM capacitors stand in
the rows between the device groups and reach out beyond the rails.

Each X stage is one column. Its Y-shift sources and fold units are in a PMOS array directly above
its npn devices, and its common gate and fold bypass follow the array in the upper row, while the
Y-shift bypass follows the npn devices in the lower row. The push-base net (av2, ad) and the fold
net (fv2, fd) of a stage therefore cross the channel only at the few places where the PMOS sources
meet the npn bases and collectors. From left to right the rows contain:

.. list-table::
   :header-rows: 1

   * - Row
     - Group
     - Devices
   * - upper
     - k1 array
     - the pk diode, the pk1, pk2 and nk copies, 10 units and 2 dummies
   * - upper
     - xqv2 column
     - pb array (Y-shift sources and fold of xqv2, the pb diode, 9 units and 2 dummies), its
       common gate and its fold bypass (1 pF)
   * - upper
     - xqd column
     - pk fold array (folds of xqd and of the BP and HP copies, the Y-shift sources of xqd, 20
       units and 2 dummies), then the common gate and fold bypass of xqd, BP and HP in turn
   * - upper
     - switches
     - xsk1 and xsk2 (qsel), the pb and pk power-down holds
   * - lower
     - nb array
     - the nb diode, the pn and kn feeds, the sinks of xqv2 and xcv2, 13 units and 2 dummies
   * - lower
     - xqv2 column
     - Y-shift device and push pair of xqv2, its Y-shift bypass (0.5 pF)
   * - lower
     - Io line
     - cascodes xmnt, xmnc and xmkc, the C1 short xsc
   * - lower
     - xqd column
     - xqd's Y-shift device and the push pairs of xqd, BP and HP, its Y-shift bypass (0.5 pF)
   * - lower
     - nk array
     - the nk diode, the sinks of xqd and of the BP and HP copies, 22 units and 2 dummies
   * - lower
     - C1 and holds
     - C1 (36.5 um square, 2 pF), the io, nb and nk power-down holds

Channel
-------

The channel has 22 Metal3 tracks at a 0.7 um pitch. Nets whose spans do not overlap share a track.
The upper row comes down to its tracks on Metal2, and the lower row rises on Metal4 from a Via2 and
Via3 stack at the row's edge, so the two never share a layer where they cross the tracks. The ports
are labelled on Metal3 at the left end of their tracks, and vdd and vss on their Metal1 rails.

The push-base and fold nodes of the X stages are the nodes whose load shows in Q. Each
femtofarad from av2 to a quiet net raised the Q error at Q = 4 by about 0.5 points, from fv2 by
0.4, from ad or fd by 0.25, and from v1 to vss by only 0.07 (hand runs of the quality deck with
single capacitors of the extracted netlist removed). The channel and the capacitors are therefore
drawn so that most of the wiring capacitance of these nodes lands across their own bypass
capacitors, where it does no harm.

- Guard tracks. av2 and ad run between two v1 tracks at the lower edge of the channel, fv2
  between two v2 tracks and fd between two v1 tracks at the upper edge. v1 and v2 are the other
  plates of their bypasses. A guard track takes a via wherever a drop or riser of its own net
  crosses it. The push-base nets lie at the npn side and the folds at the PMOS side, each next to
  the row that holds most of its pins.
- Flanked crossings. Where av2 or ad comes down from the upper row, or fv2 or fd rises from a
  collector, the crossing runs between two lines of the bypass partner on the same metal,
  0.45 um to either side, from the partner's nearest track to the row edge.
- TopMetal1 rings. The bypasses of av2, ad, fv2 and fd carry a TopMetal1 ring on the bottom
  plate's net around the top plate, open only where the top plate's strap leaves. In Magic's
  extraction the top plate of a 1 pF capacitor has 3.6 fF of fringe to the substrate, and the
  ring takes it to 0.3 fF. A Metal4 plate under the bottom plate, tried first, changed nothing on
  the top plate and only loaded the bottom plate, so it is not drawn.
- Gate lines in the middle. pb, pk, nb and nk are gates of whole mirror arrays, so a signal on
  them reaches every copy. They run in the middle of the channel, with vgnd, io, vcl and the
  logic lines between them and the signal tracks. The BP and HP folds and outputs (fb, ibp, fh,
  ihp) sit between the gate lines and the fold tracks, fb and fh each beside its own output.

Matching
--------

Every MOS mirror is built from equal units (1 um by 2 um), and each array has a dummy at either
end, shorted to its rail. The ratios that set the filter are placed as follows:

- k1 array. The order is pk2 nk pk1 pk pk2 pk2 pk pk1 nk pk2, mirror-symmetric about its centre,
  so every group has its centroid in the middle. k1 is the ratio of the nk copy to the pk diode
  together with the switched pk1 and pk2 units.
- nb array. Also mirror-symmetric. The single xcv2 unit sits at the centre with the two nb
  diode units beside it, and the pn, kn, v1 and vgnd units are placed in pairs about it.
- nk array. Mirror-symmetric, with the two ibp and the two ihp output sinks placed as pairs
  about the centre like the rest.
- pb array. Mirror-symmetric, five fv2 fold units alternating with the av2 and pb pairs.
- pk fold array. Six units each of fb, fh and fd and the two ad units, in the order
  fb fh fd fb fh fd ad fb fh fd and its mirror image, so every group has its centroid in the
  middle.
- npn. The three push pairs of xqd, BP and HP are placed fd fb fh fh fb fd, so they share one
  centroid. xqv2's pair sits beside its own Y-shift device.

There are no emitter or degeneration resistors in CCCII1. Its ratios rest on MOS units and on
pairs of single npn devices, because the kit's mismatch model draws every npn13G2 with a 10 %
area sigma whatever its size.

Substrate ties sit every 8 um along both rails, ptap1 on vss under the NMOS and npn devices and
ntap1 on vdd in the NWell. No tie is placed under the capacitors, which have no diffusion. With this
pitch and rows under 10 um tall, every N+ area outside the NWell stays well within the 20 um of a
tie that LU.b allows. Wide Metal1 is used only for the rails.

Building and checking
---------------------

``make layout`` writes build/gds/leef_cccii1.gds, and ``make picture`` renders the figure above
from it with the kit's layer colours. The GDS is never committed.

``signoff run signoff/cccii1.toml`` checks the block on its own: DRC with the kit's deck, LVS
against cells/leef_cccii1.spice, extraction with capacitance only, and the k1 row on the extracted
netlist at the four corners of the filter. The row compares the BP copy with the v2 copy at
qsel = 3 (bench/cccii1.sp). The configuration also plants a fault, a drain Via1 that is drawn only
where the strap needs a Metal2 jog, which leaves the drains of the long mirror units open. LVS must
catch it.

The filter configuration lists leef_cccii1 with its layout, so every whole-filter bench runs on the
extracted block. The estimated wire loads of v1 and ibp were taken out of leef_core, because their
wiring now lies inside the drawn block. The others model the wiring between the blocks and stay.

Results
-------

From ``signoff run signoff/cccii1.toml`` on commit 2b5153a (verdict SIGNOFF PASS), and
``make rules`` on the same GDS:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC
     - no violation (antenna and density rules not run)
   * - LVS
     - 106 devices and 16 ports match
   * - LU.b and wide-line spacing
     - no violation
   * - Extraction
     - 711.2 fF of wiring capacitance
   * - k1 error at qsel = 3 (max 5 %)
     - 0.79 % typical, 2.34 % slow_hot, 0.81 % slow_cold, 0.02 % fast_cold
   * - Fault drain_via
     - caught by LVS

The extracted loads of the X-stage nodes on that commit are below, summed from the wiring
capacitors of build/netlist/leef_cccii1.spice. The part across the node's own bypass (to v1 or v2)
does no harm, and the rest goes to vss, vdd, vgnd and the bias lines.

.. list-table::
   :header-rows: 1

   * - Node
     - Total
     - Across its bypass
     - To other nets
   * - av2 (push bases of xqv2)
     - 28.5 fF
     - 23.4 fF
     - 5.1 fF
   * - fv2 (fold of xqv2)
     - 35.2 fF
     - 28.5 fF
     - 6.8 fF
   * - ad (push bases of xqd, BP and HP)
     - 37.3 fF
     - 28.8 fF
     - 8.5 fF
   * - fd (fold of xqd)
     - 41.9 fF
     - 34.3 fF
     - 7.6 fF
   * - v1
     - 182.2 fF
     -
     - 60.3 fF to vss, 14.2 fF to vgnd

The cccii1 bench at typical (``signoff sim signoff/cccii1.toml cccii1 --corner typical
--samples 0`` on commit 2b5153a) gives Rx1 = 8.34 kOhm on the schematic (``--schematic``) and on
the extracted block. The phase of the v2 transadmittance at 10 MHz is -0.63 degrees on the
schematic and -0.89 degrees extracted (-3.54 degrees on the first floorplan, commit 519ee1c).

The whole filter on the extracted block, from ``signoff sim signoff/leef.toml quality --corner
typical --samples 0`` on commit fbd892a, meets both Q rows at typical. The schematic figures come
from the same command with ``--schematic``, which leaves CCCII1 without the v1 and ibp wire
estimates. On commit 63a3cce, before the longer emitter leads of CCCII3, the extracted block gave
8.37 % and 22.6 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Schematic
     - CCCII1 extracted
   * - Q error at Ib1/Ia1 = 1
     - 12 %
     - 1.36 % (Q = 0.986)
     - 3.68 % (Q = 1.037)
   * - Q error at Ib1/Ia1 = 4
     - 25 %
     - 11.1 % (Q = 4.44)
     - 21.1 % (Q = 4.84)

At the other corners the extracted block gives 1.72 % and 12.4 % (slow_hot) and 2.69 % and
19.2 % (slow_cold).

With the ten mismatch samples (the same command without ``--samples 0``) samples 1 and 5 find no
operating point, as on commit d0a3317 before the change. In sample 6, whose vgnd sits 12 mV low,
the Q = 1 fit does not settle and alternates between Q = 0.818 and 0.828. The seven others give
1.10 to 15.2 % at Ib1/Ia1 = 1, two of them over 12 %, and 1.5 to 30.8 % at Ib1/Ia1 = 4, one of
them over 25 %. On commit d0a3317 the eight samples that solved gave 0.29 to 20.5 % and 3.0 to
32.5 %. Both mismatch rows were already on the pending list. The extracted netlist numbers its
devices differently, so its samples are other draws than those of the schematic.

The response bench on the same commit (``signoff sim signoff/leef.toml response --corner
typical,fast_cold,slow_hot,slow_cold --samples 0``) meets both function rows. The emitter leads of
CCCII3's copies (218 fF into C1, 137 fF to the HP pin) are set for the pin loads as drawn. Design
failures, section Layout, gives the attempts that led there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Shape error
     - f0
     - Notch depth
   * - typical
     - 4.66 %
     - 8.64 MHz
     - -41.5 dB
   * - fast_cold
     - 5.96 %
     - 10.69 MHz
     - -43.3 dB
   * - slow_hot
     - 4.75 %
     - 7.01 MHz
     - -31.4 dB
   * - slow_cold
     - 4.45 %
     - 7.23 MHz
     - -41.4 dB

At typical the schematic gives 5.42 %, 9.07 MHz and -36.8 dB. On commit 63a3cce, with the leads
of 107 fF, the extracted block gave 11.4 % at typical and 13.3 % at fast_cold (7.7 % and 9.76 %
on the schematic).

What is left
------------

The v2 phase is still 0.25 degrees behind the schematic, and the Q error at Q = 4 is 10 points
above it. In hand runs of the quality deck with chosen capacitors of the extracted netlist removed,
the largest remaining terms are v1 to vss (3.8 points at Q = 4), the loads of fv2 and av2 to quiet
nets (2.2 and 2.0 points), and those of ad and fd (1.6 and 1.4 points). Most of what is left on
the X-stage nodes lies inside the rows: the npn base and collector drops, the PMOS drain straps
and the TopMetal1 strap of each top plate. v1 takes its load from the bottom plates and rings of
the three bypasses on it, from its own tracks and from the guards.

The untrimmed f0 row (8.5 MHz at least) is met at typical and fast_cold but missed at slow_hot
and slow_cold (7.01 and 7.23 MHz). The shape at typical has 0.34 points of margin under its 5 %.
With the leads matched to the drawing, lighter BP and HP wiring would no longer help by itself.
Taking the loads of fb and fh to other nets out of the extracted netlist raises the shape to
5.99 %, and taking out those of ibp and ihp lowers it only to 4.34 %. A change of the floorplan
therefore needs the leads set again.

Three figures fail on this commit and on commit d0a3317 before it, so they do not come from the
leads. The quality bench at fast_cold finds no operating point at the Q = 4 setting, on the
extracted block and on the schematic alike. The wake bench at slow_cold settles in 1.68 us against
1.5 us with the extracted block. Its Vce check stops, because bench/wake_vce.spice lists the
devices of the schematic and the extracted netlist names them differently.
