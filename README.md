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

Every figure below comes from one CI run (`.ci/run` on a clean clone with an empty HOME, on
2026-12-20, commit acfd5c3), which ended SIGNOFF PASS for `signoff/duoband.toml`,
`signoff/core.toml` and `signoff/crossings.toml` and took 25 minutes on 8 cores. The core (mixer,
both filters and their dummy loads) is drawn and extracted in every tones, compression and model
run; the LNA, bias and LO buffers are schematics. signoff's own table labels the whole-receiver
rows "met on the schematic", because the decks hold schematic blocks beside the extracted core; the
core's extraction is what those runs simulate, and `signoff/core.toml` labels its core_irr row as
layout.

The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C), slow_hot (ss, 1.08 V, 85 C) and
fast_cold (ff, 1.32 V, -20 C), with the resistor and capacitor corners that go with them.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | Netlist |
|---|---|---|---|---|---|---|
| gain_l1: conversion gain to the L1 port (dB) | at least 14 | 19.05 | 16.25 | 15.84 | 21.52 | extracted core |
| gain_l2: conversion gain to the L2 port (dB) | at least 14 | 19.54 | 16.89 | 16.49 | 21.91 | extracted core |
| irr_l1: image rejection at the L1 port (dB) | at least 30 at tt | 39.88 | 38.46 | 37.56 | 38.81 | extracted core |
| irr_l2: image rejection at the L2 port (dB) | at least 30 at tt | 40.90 | 39.89 | 38.67 | 39.04 | extracted core |
| core_irr: worse channel, `signoff/core.toml` (dB) | at least 30 at tt | 39.83 | | | | extracted core |
| irr_mismatch: share of 10 mismatch runs with both channels at 26 dB or more | at least 0.9 at slow_cold | | 1.0 (worst run 30.56 dB) | | | extracted core |
| s11: worst S11 over both bands (dB) | at most -9 | -12.41 | -10.88 | -11.29 | -11.97 | schematic |
| nf_l1: LNA noise figure at L1 (dB) | at most 5 | 1.06 | 1.13 | 1.40 | 0.82 | schematic |
| nf_l2: LNA noise figure at L2 (dB) | at most 5 | 0.95 | 0.96 | 1.25 | 0.73 | schematic |
| bias_settle: worst current error after start-up (%) | at most 5 | 0.006 | 0.077 | 0.058 | 0.0003 | schematic |
| supply_current (mA) | at most 16 at tt | 14.60 | 9.91 | 11.53 | 18.84 | extracted core |
| model_agreement: model against transistors on image rejection (dB) | at most 2 | 0.09 | 0.06 | 0.03 | 0.31 | model; extracted core |
| irr_stretch: worse channel (dB), stretch | at least 33 at tt | 39.88 | | | | extracted core |
| p1db: input 1 dB compression point, one tone at a time (dBm), stretch | at least -28 at tt | -27.13 | | | | extracted core |

Image rejection and supply current outside tt are printed by the tones bench but are not rows. The
ten mismatch runs at slow_cold gave 33.61, 36.27, 33.49, 31.66, 35.15, 30.56, 33.69, 34.80, 38.21 and
34.71 dB in the worse channel. The tones bench also prints the front-end gain from V_emf/2 to the
transconductor gate at each tone, whose difference stays within 0.39 dB at every corner (0.11 dB at
tt, -0.05 at slow_cold, -0.10 at slow_hot, 0.39 at fast_cold), and the transconductor's least V_DS
over the window (0.23 V at slow_cold, 0.33 V at tt). The compression bench drops by 0.40 and 1.24 dB
at L1 (0.39 and 1.23 dB at L2) at -30 and -26 dBm, and the least quad current over a window is
0.74 mA at -50 dBm, 0.13 mA at -30 dBm and 0.004 mA at -26 dBm, so the quads still compress first.
Faults F1 (start-up held on) and F2 (a stage-1 resistor with the third stage's segment count, irr_l1 24.46 dB at tt) fail
their rows in the same run, and F3 fails LVS in `signoff/core.toml`.

The model bench agrees with its own tones transient to within 0.31 dB at every corner; its figures,
the currents per block and the noise cascade are in `doc/datasheet.rst`. The model bench took 311 to
371 s a corner on one thread in that run, an extracted tones run 350 to 398 s, and the compression
staircase 417 s.

The crossed corners of `signoff/crossings.toml` (schematic) hold as well: S11 is -11.18 dB and the
LNA cascode has 9 mV of V_DS over its saturation voltage at ff, 1.32 V, 85 C with wcs passives, and
the bleed sink has 37 mV at ss, 1.08 V, 85 C with bcs passives, where bias settling is 0.0008%. The
six crossings run once outside CI are recorded in `doc/design_notes.rst`.

The core measures 77908 um2 (core.area_um2 from the LVS run), against an aim of 40000 um2. DRC
finds no error, LVS matches and fault F3 (a capacitor unit wired to its neighbouring phase) is
caught by LVS. `make phase-caps` on the same layout (run on 2026-12-20) gives a largest I-to-Q
difference of 0.84 fF, at the mixer outputs (122.76, 119.93, 116.78 and 120.46 fF on i_p, q_p, i_n
and q_n); every filter node stays within 0.10 fF.

The whole CI run took 25 minutes on 8 cores, against the plan's 15 and the specification's aim of
30. signoff starts the compression and model runs after the tones runs, so the critical path is two
waves of extracted tones runs and then those two command benches. The core's own configuration runs
beside the receiver's.

The tones bench's least switch output-to-drain voltage over the window (a bound that counts off
switches too) is 0.25 V at tt, 0.39 V at slow_cold, 0.35 V at slow_hot and 0.15 V at fast_cold, where
the loads drop most. Image rejection is lowest at slow_hot (37.6 dB at L1, no row there).

A second CI run, on commit 4b8e8da after the repair of the mixer noise estimate, gave the same row
figures, ended SIGNOFF PASS for all three configurations and took 35 minutes beside the release run.
`signoff run --release` on that commit (2026-12-20, one run per configuration) ended SIGNOFF PASS
for `signoff/duoband.toml`, `signoff/core.toml` and `signoff/crossings.toml`.

`signoff/pending` lists what is not met or not built yet, and is empty.

## Blocks

| Cell | File | Contents |
|---|---|---|
| duoband | circuits/duoband.sp | top level, Ls and Lload, pads with the 2 kV ESD pairs, the mixer's supply decoupling |
| bias | circuits/bias.sp | beta multiplier with start-up, output mirrors, power-down clamps on every reference line |
| lna | circuits/lna.sp | DC block, inductively degenerated cascode, de-Q resistor in series with Lload, damped supply decoupling, cascode gate switched by pd |
| lo_buffer | circuits/lo_buffer.sp | 50 ohm termination, AC coupling, two CML stages on a pd header, tails that follow 1/R of the loads, damped decoupling |
| core | circuits/core.sp | the mixer, both polyphase filters and their dummy loads |
| mixer | circuits/mixer.sp | pseudo-differential transconductor, PMOS bleed, two shared switching quads |
| polyphase | circuits/polyphase.sp | three RC stages of rsil and cmim, one instance per drawn segment and unit |
| if_load | circuits/if_load.sp | the next mixer's input, as a load on each IF port |
| lumped_inductor | circuits/inductor.sp | L with its Q as a series resistor |

Every bench places the die in `benches/package.sp`: bond wires on every supply, RF and LO pin,
four down-bonds on vss, board decoupling at each supply pin, Lg on the board, and the power-down
input driven through the kit's sg13g2_buf_2. The package is bench material, not part of the IP.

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

## Model

`duoband/model.py` computes each port's image rejection from the front-end gain of each tone, each
tone's I/Q pair at the mixer outputs and the filters' response to each sequence, and the receiver
noise figure by the Friis cascade. The filters and every load on the mixer outputs are one nodal
network, read element by element from the corner's netlist (`duoband/network.py`), so the extracted
core's wiring capacitance is in it. The `model` bench (`duoband/model_bench.py`, a command bench)
takes the parameters at each corner from its own runs: an .ac and .noise of the front end, the
admittance of every network element, the mixer transient with both tones at once at 92 and at 90
degrees, the mixer's noise with the LO frozen in each quarter of its period (an estimate), and one
tones transient of the whole receiver, which the model is held to (row model_agreement, at most
2 dB). `make yield` runs the model's long curves at tt, image rejection against LO quadrature error
and against the kit's resistor and capacitor mismatch, and writes `doc/yield.rst`.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. It runs the benches at every corner and judges each figure
  against the locked limits (`signoff/duoband.limits.toml` for the whole receiver,
  `signoff/core.limits.toml` for the drawn core) and the rows of `signoff/crossings.toml`. Its last
  line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
  failed is listed in `signoff/pending`.
- ngspice 45 with the OSDI models of the kit, and the IHP SG13G2 kit under `$PDK_ROOT`.
- KLayout with its Python module in `$PYTHON_EXE` (the kit's PCells and DRC deck), Magic and netgen.
- Python 3.11 with numpy, scipy, pytest, gdstk and matplotlib, from `requirements.txt` (`make install`).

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
runs the whole sign-off, `make two-tone` runs the two-tone compression sweep, `make port-load` each
IF port's gain against the next stage's load and its output impedance, `make pd-toggle` a
power-down pulse with the LO running, `make yield` the model's yield curves, `make plots` the
datasheet's plots, and `.ci/run` does what CI does. A deck can also be run by hand from its own folder with
`SPICE_USERINIT_DIR=build/spice ngspice -b DECK` after `make spiceinit`.

## Plots

`make plots` runs the benches below and draws `doc/plots/*.png` with `duoband/plots.py`. Each run
keeps its own folder under `build/plots` with a `run.json` (bench, corner, netlist, date), and each
PNG names its runs in its Description and Source text chunks, which the generator also prints. It
takes about 25 minutes with three ngspice runs at a time (`python3 -m duoband.plots run -j N` sets
the number, and `python3 -m duoband.plots draw` redraws from the runs already there).

| Plot | Bench | Corners | Netlist |
|---|---|---|---|
| s11.png: S11 from 1.0 to 1.8 GHz | benches/lna_sweep.sp | all four | schematic |
| noise_figure.png: LNA noise figure, same span | benches/lna_sweep.sp | all four | schematic |
| lo_gates.png: the four switch-gate LO waveforms, two periods | benches/lo_gates.sp | tt | schematic |
| compression.png: gain at each port against tone level, one tone at a time | benches/compression_sweep.sp | tt | schematic |
| quadrature.png: image rejection at LO quadrature angles of 86 to 98 degrees | tones through `signoff sim --at lo_q_deg=...` | tt | extracted core |
| yield.png: image rejection percentiles and yield against mismatch sigma | `build/yield/mismatch.csv` from `make yield` | tt | model |
| layout.png: the drawn core | `build/gds/core.gds` from `make layout` | | |

The quadrature plot draws the model's curve from `build/yield/lo_error.csv` over the transistor
points when `make yield` has written it, and the yield plot is skipped without its table. The
generator says so in both cases. The plain decks run on the schematic core, because extracting
the core is only practical through signoff, which runs the benches of `signoff/duoband.toml` alone.

## Documents

- `doc/datasheet.rst`: the IP for an integrator, with ports, currents, results, the noise cascade and
  every change made to fit the shared-transconductor mixer to 1.2 V
- `doc/yield.rst`: the model's yield curves, written by `make yield`
- `doc/plots/`: the datasheet's plots, written by `make plots`
- `doc/design_review.rst`: the review of the plan, each finding with the test or run that covers it
- `doc/design_notes.rst`: design failures met on the way, with cause and fix
