# LEEF

LEEF is a current-mode, electronically tuned second-order channel filter for the baseband of a
duty-cycled low-IF receiver on IHP SG13G2. One current input gives simultaneous low-pass, band-pass
and high-pass current outputs, and notch and all-pass responses are formed by tying outputs into one
load. It is the translinear biquad of three second-generation current-controlled conveyors (CCCII)
and two grounded 2 pF MIM capacitors, with every conveyor current a mirror copy of one PTAT current,
so that Rx = VT/(2 Io) tracks the bias resistor rather than absolute temperature and f0 stays flat.
This repository holds the first cut of the whole filter on transistors, in hand-written SPICE.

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

Each conveyor is built from `leef_xstage`: an all-npn translinear X stage whose push collectors are
folded into a PMOS common gate, so that each output that needs -ix has an X stage of its own and no
signal passes a PMOS gate line. The cells are in `cells/`, one subcircuit a file.

## Results

Figures at the typical corner come from `signoff sim signoff/leef.toml BENCH --corner typical` on the
schematic netlist (`cells/`, with estimated wire loads); the status column is the whole sign-off run
(`signoff run signoff/leef.toml`, four corners and the mismatch samples) of the same netlist.

| Row | Limit | Typical | Whole run |
|---|---|---|---|
| function_typical | at most 5 % | 8.2 % | missed (pending) |
| function | at most 10 % | 8.2 % | no value at slow_cold (pending) |
| f0_untrimmed (stretch) | 8.5 to 11.5 MHz | 10.33 MHz | printed |
| lp_thd | at most -35 dBc | -45.7 dBc | met at every corner |
| wake_settle | at most 1.5 us | | met at every corner |
| standby_current | at most 100 nA at 85 C | | met at every corner |
| startup | at least 0.6 uA | | met at every corner |
| vce_max | at most 1.2 V | 1.06 V at 85 C | no value at -40 C (pending) |
| vgnd_stability | at least 45 degrees | 90.3 degrees | no value at three corners (pending) |
| power | at most 0.35 mW | 0.585 mW | missed (pending) |
| f0_drift, q_error_1, q_error_4 and the mismatch rows | | | no value where the operating point fails (pending) |
| model_agreement, ctrl_bench, ctrl_reset, flow rows | | | parts not built yet (pending) |

The response fit at typical gives f0 = 10.33 MHz, Q = 1.04 at the Q = 1 setting, a gain of -0.98 (the
outputs are inverting) and a notch depth of -28.9 dB at f0.

Rows that are not met, and every part not built yet, are listed in `signoff/pending` with the reason.

## Use

Tools this project needs: `signoff` (the project's sign-off command), ngspice 45 with the IHP SG13G2
kit under `$PDK_ROOT`, Python 3 with numpy and scipy, and make. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Run every bench through signoff at the typical corner (`CORNER=slow_hot` and so on for the others):

    make sim

Run the tests:

    python3 -m pytest -q tests

`make signoff` runs the whole sign-off (every corner, the mismatch samples and every check), which is
what CI does after the tests.

## Run times

Wall times of `signoff sim ... --corner typical`, measured while about sixteen ngspice runs shared
the eight cores, so each run had roughly a third of a core: response (AC) 31 to 48 s, power 183 s,
wake 338 s and thd 525 s. The aims are 20 s for an AC deck and 3 minutes for a transient on one
thread; the AC deck and the two long transients miss them, and no uncontended single-thread time was
taken. The whole sign-off run took 30 minutes on eight cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| bench/ | ngspice testbenches, their shared fixture and the operating-point guesses |
| leef/ | measurement code in Python, run after the benches |
| signoff/ | the sign-off configuration, the copied limits and the pending list |
| tests/ | pytest tests of the measurement code |
| doc/ | design review table, design failures and notes |
