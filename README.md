# bogwood-duoband

bogwood-duoband is a dual-band GPS receive front end on IHP SG13G2 at 1.2 V. One LNA amplifies
L1 (1575.42 MHz) and L2 (1227.60 MHz) together, and one quadrature mixer converts both to a
173.91 MHz first IF with a 1401.51 MHz LO between the bands. Each band is the other's image, so
two RC polyphase filters split the bands, and the channel separation is the image rejection. The
mixer's I and Q switching quads share one transconductor, which keeps the I and Q conversion
phases 90 degrees apart to first order when the LO has a quadrature error.

```
rf_in --Lg (off chip)--pad/ESD--DC block--+--[lna]--Lload--+
                                          Ls               |
lo_ip/lo_in --[lo_buffer I]--+        +--[core: mixer]--+--[polyphase, L1 sequence]--if1_p/if1_n
lo_qp/lo_qn --[lo_buffer Q]--+--------+                 +--[polyphase, L2 sequence]--if2_p/if2_n
[bias] --> reference currents to lna, mixer and both lo_buffers
```

## Results

Every figure below comes from `signoff run signoff/duoband.toml` on 2026-12-19, on the
transistor schematics of every block (no block is drawn yet, so no figure is from an extracted
layout). The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C), slow_hot (ss, 1.08 V,
85 C) and fast_cold (ff, 1.32 V, -20 C), with the resistor and capacitor corners that go with them.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | Netlist |
|---|---|---|---|---|---|---|
| gain_l1: conversion gain to the L1 port (dB) | at least 14 | 21.29 | 17.05 | 19.80 | 22.41 | schematic |
| gain_l2: conversion gain to the L2 port (dB) | at least 14 | 21.87 | 17.83 | 20.56 | 22.80 | schematic |
| irr_l1: image rejection at the L1 port (dB) | at least 30 at tt | 40.42 | | | | schematic |
| irr_l2: image rejection at the L2 port (dB) | at least 30 at tt | 41.15 | | | | schematic |
| irr_mismatch: share of 10 mismatch runs with both channels at 26 dB or more | at least 0.9 at slow_cold | | 1.0 (worst run 30.4 dB) | | | schematic |
| s11: worst S11 over both bands (dB) | at most -9 | -11.26 | -9.49 | -10.63 | -11.09 | schematic |
| nf_l1: LNA noise figure at L1 (dB) | at most 5 | 1.13 | 1.29 | 1.41 | 0.92 | schematic |
| nf_l2: LNA noise figure at L2 (dB) | at most 5 | 1.02 | 1.09 | 1.26 | 0.83 | schematic |
| bias_settle: worst current error after start-up (%) | at most 5 | 0.0002 | 0.00003 | 0.0003 | 0.0001 | schematic |
| supply_current (mA) | at most 16 at tt | 13.11 | | | | schematic |
| model_agreement (dB) | at most 2 | not measured: the model is not built yet | | | | |
| irr_stretch: worse channel (dB), stretch | at least 33 at tt | 40.42 | | | | schematic |
| p1db: input 1 dB compression point (dBm), stretch | at least -28 at tt | -35.29 (missed) | | | | schematic |

The tones bench also prints the front-end gain from V_emf/2 to the transconductor gate at each
tone. Their difference stays within 0.34 dB at every corner (0.02 dB at tt, -0.19 dB at
slow_cold, -0.23 dB at slow_hot, 0.34 dB at fast_cold). One tones transient took 65 to 78 s on
one thread. S11 has the least margin, 0.49 dB at slow_cold, where the bias delivers about two
thirds of its typical current and the LNA draws 2.24 mA.

The rows that are not met, and every part of the specification that is not built yet, are listed
in `signoff/pending`.

## Blocks

| Cell | File | Contents |
|---|---|---|
| duoband | circuits/duoband.sp | top level, the three lumped inductors, pads with the 2 kV ESD pairs |
| bias | circuits/bias.sp | beta multiplier with start-up, output mirrors |
| lna | circuits/lna.sp | DC block, inductively degenerated cascode, de-Q resistor in series with Lload |
| lo_buffer | circuits/lo_buffer.sp | 50 ohm termination, AC coupling, two CML stages, the second band-limited |
| core | circuits/core.sp | the mixer, both polyphase filters and their dummy loads |
| mixer | circuits/mixer.sp | pseudo-differential transconductor, PMOS bleed, two shared switching quads |
| polyphase | circuits/polyphase.sp | three RC stages of rsil and cmim, one instance per drawn segment and unit |
| if_load | circuits/if_load.sp | the next mixer's input, as a load on each IF port |
| lumped_inductor | circuits/inductor.sp | L with its Q as a series resistor |

## Layout

The core (the mixer, both polyphase filters and the two dummy IF loads) is drawn by
`layout/core.py`, a gdstk script that places the kit's PCells, generated one at a time through
KLayout's Python, and wires them by hand-placed rectangles. `make layout` writes
`build/gds/core.gds`; the GDS is never committed. The script reads every device size of the mixer
and every unit count of the filters from `circuits/mixer.sp` and `circuits/polyphase.sp`, so a change
there reaches the drawing.

- The transconductor pair is one A B B A row with end dummies, the bleed pair sits in its n-well
  beside the switches, and the eight switches form one interleaved row in mirror order with a dummy
  at each end.
- The load resistors are interdigitated with dummies and the load capacitors form a 2 x 2
  common-centroid quad.
- Each filter stage's rsil segments interleave the four phases with a dummy segment at each end, and
  its cmim units are placed A B C D over D C B A. Every phase wire runs between vss shields.
- The two filters are mirrored about the mixer outputs and fed over wires of equal length; the L2
  filter's reordering is made where each feed drops onto its output line, so every phase crosses
  every other phase twice.

`signoff/core.toml` checks the core alone: DRC with the kit's KLayout deck, LVS by Magic and netgen
against `circuits/core.sp`, the capacitance-only extraction, and the row core_irr on the extracted
core. `make phase-caps` prints the extracted capacitance of the four phase nets at the mixer outputs
and at each filter node, with the I-to-Q difference (a + c) - (b + d).

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. It runs the benches at every corner and judges each figure
  against the locked limits (`signoff/duoband.limits.toml` for the whole receiver,
  `signoff/core.limits.toml` for the drawn core) and the rows of `signoff/crossings.toml`. Its last
  line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
  failed is listed in `signoff/pending`.
- ngspice 45 with the OSDI models of the kit, and the IHP SG13G2 kit under `$PDK_ROOT`.
- KLayout with its Python module in `$PYTHON_EXE` (the kit's PCells and DRC deck), Magic and netgen.
- Python 3.11 with numpy, scipy, pytest and gdstk, from `requirements.txt` (`make install`).

## Running

Set up a fresh machine (the Python packages of `requirements.txt`, the ngspice start-up file, the
gm/ID tables and the drawn core) and run the main job, the tones bench at tt on the extracted core:

```
make
```

Run the tests:

```
python3 -m pytest -q tests
```

`make bench BENCH=lna_ac CORNER=slow_cold` runs another bench at another corner, `make signoff`
runs the whole sign-off, `make two-tone` runs the two-tone compression sweep, and `.ci/run` does
what CI does. A deck can also be run by hand from its own folder with
`SPICE_USERINIT_DIR=build/spice ngspice -b DECK` after `make spiceinit`.

## Documents

- `doc/design_review.rst`: the review of the plan, each finding with the test or run that covers it
- `doc/design_notes.rst`: design failures met on the way, with cause and fix
