# LEEF

LEEF is a current-mode, electronically tuned second-order channel filter for the baseband of a
duty-cycled low-IF receiver on IHP SG13G2. One current input gives simultaneous low-pass, band-pass
and high-pass current outputs, and notch and all-pass responses are formed by tying outputs into one
load. It is the translinear biquad of three second-generation current-controlled conveyors (CCCII)
and two grounded 2 pF MIM capacitors. Every conveyor current is a mirror copy of one PTAT current,
so Rx = VT/(2 Io) follows the bias resistor rather than absolute temperature and f0 stays flat.
This repository holds the whole filter on transistors, in hand-written SPICE, and the layout of its
core conveyor CCCII1 with C1, drawn by a KLayout script (Layout of CCCII1, `doc/layout.rst`). The
sign-off simulates the other blocks from their schematics and CCCII1 from its extracted netlist.

## Block diagram

```
            en, fsel, qsel, gsel (vddd)
                     |
               leef_ls x 9 ---------------------------------------------+
                     |                                                  |
   leef_ptat --> leef_bias --> Io1, Io2, Io3, vcl, bias-ready        switch gates
                     |    \--> vref --> leef_vgnd --> vgnd              |
                     v                                                  v
   iin --> X3 [leef_cccii3] -k3 iin --> v1 (C1) <-- -k1 ix1 [leef_cccii1, Y on v1] -ix1 --> v2 (C2)
                                         ^                                                 |
                                         +------------ +ix2 [leef_cccii2, Y on v2] <-------+
   outputs: ilp (-ix2), ibp (-k1 ix1), ihp (the whole current into C1), each into a load at vgnd
```

CCCII1 and CCCII2 are built from `leef_xstage`, an all-npn X stage whose push collectors are folded
into a PMOS common gate, so each output that needs -ix has an X stage of its own and no signal passes
a PMOS gate line. CCCII3 has a push quad at 4 Io, so its X input sits near 4 kOhm. Every conveyor
source and sink is a count of one MOS unit (w = 1 um, l = 2 um at Io/2), which keeps the push
currents a fixed ratio of Iptat over temperature. The cells are in `cells/`, one subcircuit a file.

## Deviation from the specification: the X stage

The specification names an all-npn crossed-quad X stage. A class-AB crossed quad sets its rest
current, and so Rx, by the product of four npn areas, and the kit gives every npn13G2 instance a
10 % area sigma. Sigma of Rx would be about 10 % and sigma of Q about 7 %, so the ten mismatch
samples of q_error_1_mismatch would all pass only about one run in five. Eight instances a
position, or emitter degeneration, would cost eight times the node capacitance or 2.85 times the
current. LEEF therefore uses a class-A loop of two VBE (a Y shift diode and a push pair) whose rest
current is set by MOS sinks, so Rx = VT/(2 Io) rests on MOS unit ratios, and k1 and k3 are ratios
of MOS bias units chosen by the pins. The cell is `leef_xstage`.

## Results

Every figure is taken with iin driven from a current source of 1 MOhm to vgnd and 50 fF to vss,
and each output loaded by the X input of a following stage (`bench/fixture.spice`). With less
capacitance from the source to vss, Q at Ib1/Ia1 = 4 and the shape error are higher: with 500 kOhm
and 100 fF to vgnd and nothing to vss, hand runs of the quality and response decks at typical on
the cells of commit 2b5153a gave Q errors of 4.46 % and 14.7 % and a shape error of 10.4 %, against
3.04 %, 12.99 % and 6.79 % with the bench source.

From `.ci/run` on a clean clone of commit ff34086 with an empty HOME: the whole sign-off
(`signoff run signoff/leef.toml`), which with the rest of CI took 3591 s on eight cores, at the
four corners and over the fixed-seed mismatch samples. The table is copied from `spec/table.md` of
that run. Every figure of the filter comes from the extracted CCCII1
(`build/netlist/leef_cccii1.spice`) with the other blocks on their schematics, which signoff's
status column calls "on the schematic" because those blocks are not drawn. The run ended SIGNOFF
OPEN: 13 of the 23 rows were met at every corner and sample, among them both Q rows and
lp_thd_mismatch. Every row that is missed or not measured stands in `signoff/pending` with its
reason. The Q mismatch rows are missed in four of the ten samples each. function_typical is missed
at 6.79 %. Our own row lp_thd_mismatch_80 is missed in four of eighty samples: in three the DC
part of ix2 leaves CCCII2's X stage a low rest and a second harmonic, and in one the DC offset of
the LP output overdrives the following stage (Design failures, section Room of the npn line and
the damping folds). The model, controller and flow rows are not built yet. The Q, drift and THD
figures come from decks that wake the filter from a supply ramp rather than from an operating
point, and Q and f0 from the band-pass response to a current pulse (Design failures, section Pulse
response of the quality and drift decks). The table gives no figure for a row with a corner or
sample that gave no value.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 change from its 27 C value across -40 to 85 C, 10 MHz setting | at most 3 | 1.7463 | % | slow_hot | 1.1335 | 1.7463 | met on the schematic |
| Q error from its set value at Ib1/Ia1 = 1, 10 MHz setting | at most 12 | 4.6689 | % | fast_cold | 0.74404 | 4.6689 | met on the schematic |
| Q error from its set value at Ib1/Ia1 = 4, 10 MHz setting | at most 25 | 18.175 | % | fast_cold | 4.9721 | 18.175 | met on the schematic |
| enable edge to low-pass output within 2% of final, Q = 1, DC input 0.25 Io1 | at most 1.5 | 1.059 | us | slow_cold | 0.80111 | 1.059 | met on the schematic |
| power-down supply current at 85 C | at most 100 | 4.9802 | nA | fast_cold temp=85 | 0.25761 | 4.9802 | met on the schematic |
| low-pass THD at f0/10, 0.25 Io1 peak input | at most -35 | -38.332 | dBc | slow_hot | -44.273 | -38.332 | met on the schematic |
| power at 3.3 V, 10 MHz setting | at most 0.35 | 0.3206 | mW | typical | 0.3206 | 0.3206 | met on the schematic |
| largest collector-emitter voltage of any npn13G2 at the operating point | at most 1.2 | 1.0476 | V | slow_hot temp=85 | 1.04 | 1.0476 | met on the schematic |
| LP, BP, HP, notch and all-pass against one fitted biquad, f0/10 to 3 f0 | at most 5 | 6.786 | % | typical | 6.786 | 6.786 | missed on the schematic |
| LP, BP, HP, notch and all-pass against one fitted biquad, f0/10 to 3 f0 | at most 10 | 9.0766 | % | fast_cold | 5.5804 | 9.0766 | met on the schematic |
| phase margin of the signal-ground buffer loop with its real load | at least 45 | 92.282 | deg | fast_cold | 92.282 | 93.552 | met on the schematic |
| PTAT current after a slow supply ramp with enable high | at least 0.6 | 1.1298 | uA | slow_hot temp=-40 | 1.1298 | 2.1235 | met on the schematic |
| Q error at Ib1/Ia1 = 1 over mismatch samples | at most 12 | 33.91 | % | typical sample 2 | 1.9958 | 33.91 | missed on the schematic |
| Q error at Ib1/Ia1 = 4 over mismatch samples | at most 25 | 56.915 | % | typical sample 2 | 1.206 | 56.915 | missed on the schematic |
| low-pass THD at f0/10 over mismatch samples | at most -35 | -40.17 | dBc | typical sample 5 | -45.039 | -40.17 | met on the schematic |
| Verilog-A model f0 against the transistors at the same corner, 10 MHz setting | at most 3 |  | % |  |  |  | not measured |
| failed checks of the self-checking controller bench | at most 0 |  |  |  |  |  | not measured |
| controller outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| router violations of the controller layout | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| untrimmed f0 at the 10 MHz setting | at least 8.5, at most 11.5 | 6.9594 | MHz | slow_hot | 6.9594 | 10.638 | missed on the schematic (stretch) |
| lowest f0 reached by the Io setting (model) | at most 2.5 |  | MHz |  |  |  | not measured (stretch) |
| highest f0 reached by the Io setting (model) | at least 20 |  | MHz |  |  |  | not measured (stretch) |
| largest collector-emitter voltage of any npn13G2 through en 1, 0, 1 with the input held | at most 1.2 | 1.0836 | V | fast_cold | 1.0554 | 1.0836 | met on the schematic |
| low-pass THD at f0/10, 0.25 Io1 peak input, over eighty mismatch samples | at most -35 | -28.88 | dBc | typical sample 47 | -46.453 | -28.88 | missed on the schematic |

The drawn block alone (`signoff run signoff/cccii1.toml`, the same CI run) ended SIGNOFF PASS: DRC
clean, LVS matched and the k1 error of CCCII1 within 5 % at the four corners on its extracted
netlist.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| error of k1 from 1/4 at qsel = 3, BP copy against the v2 copy | at most 5 | 2.3407 | % | slow_hot | 0.019081 | 2.3407 | met |

## Supply current by block

From `make power_blocks` (`signoff sim bench/cases/cases.toml power_blocks --corner typical`) on
commit 2b5153a, at the 10 MHz setting (fsel = 5, Q = 1) with a copy of the core in the deck that has
one vdd net a block.

| Block | Current (uA) |
|---|---|
| leef_ptat | 3.69 |
| leef_bias | 8.23 |
| leef_vgnd | 16.90 |
| leef_cccii1 | 26.52 |
| leef_cccii2 | 24.93 |
| leef_cccii3 | 16.88 |
| leef_ls, nine together | 0.000013 |
| all, the whole vdd current | 97.15 |

At 3.3 V this is 0.321 mW against the 0.35 mW of the power row.

## Use

Tools this project needs: `signoff` (the project's sign-off command, which runs Magic and Netgen for
the drawn block), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with its Python
module in `$PYTHON_EXE`, Python 3 with numpy and scipy (pytest for the tests), and make. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, `signoff/pending`, which CI prints.

| Command | What it runs |
|---|---|
| `make layout` | draws CCCII1 into `build/gds/leef_cccii1.gds` |
| `make netlist` | extracts it through `signoff extract` and writes `build/netlist/leef_cccii1.spice`, Magic's netlist with selft=0 on every npn13G2 as in the schematic |
| `make picture` | the layout picture `doc/leef_cccii1_layout.png` |
| `make rules` | our own checks of the kit rules LU.b and wide-line spacing on the drawn block (`doc/rules.rst`) |
| `make sim` | every bench through `signoff sim` at one corner (`CORNER=typical` by default) |
| `make cases` | the cases outside the locked rows (Q at fsel = 0 and 15, wake at the slowest settings, overload) |
| `make start` | the running state from two different sets of starts, which must agree within 1 mV |
| `make power_blocks` | the supply current of every block |
| `make drift_parts` | Iptat, its resistor, the Io copies and the push currents at -40, 27 and 85 C |
| `make crossings` | each block's shortest bench at four crossings of the specification's ranges, results in `doc/crossings.rst` |
| `make mismatch` | the quality deck's mismatch samples with sizing variants, results in Design failures, section Mismatch of Q |
| `make signoff` | the whole sign-off, every corner and the mismatch samples |
| `python3 -m pytest -q tests` | the tests of the measurement code and of the operating-point comparison |
| `python3 -m leef.netlist` | writes `bench/wake_vce.spice`, the wake deck's Vce vector of every npn13G2, from the cells |

CI (`.ci/run`) installs the Python packages, draws and extracts CCCII1, runs the rule scripts and
the tests, then the whole sign-off of both configurations (`signoff/leef.toml`, the filter, and
`signoff/cccii1.toml`, the drawn block alone), and prints `signoff/pending` and its wall time.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| layout/ | the KLayout script that draws CCCII1, the picture script and the rule scripts in layout/rules/ |
| tools/ | the mismatch-variant runner of `make mismatch` |
| bench/ | ngspice testbenches, their shared fixture and the starts written by rule |
| bench/cases/ | benches of the cases outside the locked rows |
| leef/ | measurement code in Python, run after the benches |
| signoff/ | the sign-off configuration, the copied limits and the pending list |
| tests/ | pytest tests |
| doc/ | design review, design failures, drift of f0, the loop and enable-edge benches, the cases outside the locked rows, the layout of CCCII1, the rule scripts and the crossings |
