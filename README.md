# bogwood-duoband

bogwood-duoband is a dual-band GPS receive front end on IHP SG13G2 at 1.2 V. One LNA amplifies
L1 (1575.42 MHz) and L2 (1227.60 MHz) together, and one quadrature mixer converts both to a
173.91 MHz first IF with a 1401.51 MHz LO between the bands. Each band is the other's image, so
two RC polyphase filters split the bands, and the channel separation is the image rejection. The
mixer's I and Q switching quads share one transconductor, which keeps the I and Q conversion
phases 90 degrees apart to first order when the LO has a quadrature error.

```
rf_in --Lg (off chip)--pad/ESD--+--[lna: DC block, cascode]--Lload--+
                                Ls                                  |
lo_ip/lo_in --[lo_buffer I]--+        +--[core: mixer]--+--[polyphase, L1 sequence]--if1_p/if1_n
lo_qp/lo_qn --[lo_buffer Q]--+--------+                 +--[polyphase, L2 sequence]--if2_p/if2_n
[bias] --> reference currents to lna, mixer and both lo_buffers
```

Every block in brackets is drawn (`layout/`), and the receiver is signed off on their extractions
with each device's fingers folded.
The top level, with Ls, Lload, the pads and the ESD pairs, stays a schematic with its own wire
loads; Lg is on the board.

## Results

Every figure below comes from one CI run (`.ci/run` on a clean clone with an empty HOME, on
2026-12-24, commit eaffd3f), which ended SIGNOFF PASS for `signoff/core.toml`, `signoff/lna.toml`,
`signoff/lo_buffer.toml`, `signoff/bias.toml`, `signoff/modes.toml` and `signoff/crossings.toml`, and
SIGNOFF OPEN for `signoff/duoband.toml`, whose one unmet row, irr_mismatch_worst, stands in
`signoff/pending`. It took 22.4 minutes on 8 cores: 38 s of set-up, build and tests, then the seven
configurations side by side. Earlier CI runs of the same benches took 26.0 and 29.0 minutes (commits
43b8d3a and dc82b1a), so the run time varies by several minutes from run to run. For the run of
eaffd3f, signoff reported these check times (a configuration's checks overlap):

| Configuration | Check times |
|---|---|
| duoband | rows 1135 s, faults 173 s |
| modes | rows 610 s, faults 61 s |
| crossings | rows 400 s |
| core | DRC 305 s, LVS 102 s, extraction 102 s, core_irr 621 s, fault 10 s |
| lna | DRC 309 s, LVS 88 s, extraction 40 s, lna_s11 76 s |
| lo_buffer | DRC 146 s, LVS 4 s, extraction 4 s, lo_drive 403 s |
| bias | DRC 184 s, LVS 5 s, extraction 4 s, bias_settle 97 s |

Every bench places the die in its package (`benches/package.sp`). Every block (the LNA, both LO
buffers, the core and the bias) is drawn and simulated as its extraction, with each device's fingers
folded into one instance (`make extracted`), and "extracted" below means that folded netlist. Only
the top level, the IF load and the power-down buffer are schematics. The folded netlist reads the
drawn LNA's match better than Magic's own netlist, on which the LNA's own row lna_s11 reads
-9.16 dB at tt (see the note under the s11 row). signoff's own table labels the whole-receiver rows
"met on the schematic" although the decks hold the extracted blocks; the column Netlist below says
which netlist each figure comes from, and "model" marks the model's figure.

The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C), slow_hot (ss, 1.08 V, 85 C) and
fast_cold (ff, 1.32 V, -20 C), with the resistor and capacitor corners that go with them. Every
conversion gain is the IF port's differential voltage over V_emf/2, the voltage that the 50 ohm
source gives a matched load. Referred to the source's EMF, each gain reads 6.02 dB lower.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | Netlist |
|---|---|---|---|---|---|---|
| gain_l1: conversion gain to the L1 port (dB) | at least 14 | 17.81 | 17.30 | 15.88 | 18.55 | extracted |
| gain_l2: conversion gain to the L2 port (dB) | at least 14 | 18.31 | 17.97 | 16.66 | 18.82 | extracted |
| irr_l1: image rejection at the L1 port (dB) | at least 30 at tt | 38.45 |  |  |  | extracted |
| irr_l2: image rejection at the L2 port (dB) | at least 30 at tt | 39.82 |  |  |  | extracted |
| core_irr: worse channel, core configuration (dB) | at least 30 at tt | 39.70 |  |  |  | core as Magic's netlist, other blocks schematic |
| irr_mismatch: share of 10 runs at 26 dB or more | at least 0.9 at slow_cold |  | 1.0 (worst 31.68 dB) |  |  | extracted |
| irr_mismatch_worst: worse channel in every run (dB) | at least 33 at slow_cold |  | **31.68** (unmet, pending) |  |  | extracted |
| s11: worst over 1227.6 to 1575.42 MHz (dB) | at most -9 | -11.39 | -11.16 | -10.64 | -10.99 | extracted |
| nf_l1: LNA noise figure at L1 (dB) | at most 5 | 1.31 | 1.20 | 1.62 | 1.23 | extracted |
| nf_l2: LNA noise figure at L2 (dB) | at most 5 | 1.08 | 0.94 | 1.33 | 1.02 | extracted |
| bias_settle: worst current or gate error after start-up (%) | at most 5 | 0.0007 | 0.0112 | 0.0079 | 0.0001 | extracted |
| supply_current (mA) | at most 16 at tt | 10.56 |  |  |  | extracted |
| supply_current_all (mA) | at most 16 | 10.56 | 8.84 | 9.36 | 10.49 | extracted |
| supply_current_goal (mA) | at most 11 at tt | 10.56 |  |  |  | extracted |
| lna_stability: least mu, 0.1 to 20 GHz | at least 1 | 1.043 | 1.032 | 1.046 | 1.040 | extracted |
| lna_kick: ring, tenth cycle over first | at most 0.1 | 0.000006 | 0.000009 | 0.000007 | 0.000024 | extracted |
| model_agreement (dB) | at most 2 | 0.34 | 0.82 | 0.48 | 0.29 | model |
| irr_stretch: worse channel (dB), stretch | at least 33 at tt | 38.45 |  |  |  | extracted |
| p1db: input 1 dB compression, one tone (dBm), stretch | at least -28 at tt | -26 (not reached) |  |  |  | extracted |

The LNA's noise figure comes from .noise on the extracted LNA, whose extraction holds capacitance
only; the fingers' gate resistance adds about 0.05 dB by hand (`doc/design_notes.rst`, Layout of the
LNA). The compression staircase stops at -26 dBm, where the gain had fallen by just under 1 dB, so
p1db reads -26 dBm with ip1db_reached = 0: the point lies at or above -26 dBm.

The s11 figures above are the folded netlist's, not the drawn LNA's match. The locked s11 row is
specified on the schematic LNA and is met there at every corner, at -11.06 dB in the worst (tt,
`signoff sim` of lna_ac with the LNA, LO buffers and bias as schematics, 2026-12-21,
`doc/design_notes.rst`, Receiver with every block drawn). With the LNA as Magic's netlist and the
other blocks folded, the drawn LNA misses -9 dB at slow_hot and ff_hot, over 1227.6 to 1575.42 MHz
and over the widened span alike, with its worst point at 1575.42 MHz (`signoff sim` of lna_ac
through a scratch copy of `signoff/modes.toml`, 2026-12-21, circuits of commit d747fa8, and the
same decks run by hand at slow_hot and ff_hot for the worst point):

| Corner | tt | slow_cold | slow_hot | fast_cold | ff_hot |
|---|---|---|---|---|---|
| S11, worst over either span, Magic's netlist (dB) | -9.29 | -9.24 | -8.64 | -9.03 | -8.72 |

Each drawn block's own configuration holds one row on that block alone:

| Configuration | Row | Limit | tt | Netlist |
|---|---|---|---|---|
| lna | lna_s11: worst S11 over L2 to L1, the LNA with its inductors, pad and ESD pair (dB) | at most -9 | -9.16 | Magic's netlist |
| lo_buffer | lo_drive: LO fundamental at the switch gates, one buffer into the core's gate load (mV) | at least 202 | 463.7 | Magic's netlist |
| bias | bias_settle: worst output current error 5 us after a 1 us supply ramp (%) | at most 5 | 0.00015 | Magic's netlist |

The rows of `signoff/modes.toml` (power-down, the widened match and the other two frequency plans)
add ff_hot, ff at 1.32 V and 85 C with wcs passives, where the devices leak most:

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | ff_hot | Netlist |
|---|---|---|---|---|---|---|---|
| pd_current_tt: current in power-down (uA) | at most 1 at tt | 0.240 |  |  |  |  | extracted |
| pd_current: current in power-down (uA) | at most 10 | 0.240 | 0.009 | 0.500 | 0.186 | 5.315 | extracted |
| wake_settle: worst block or gate error 5 us after pd falls (%) | at most 5 | 0.002 | 0.023 | 0.024 | 0.0002 | 0.011 | extracted |
| restart_settle: the same after a 200 ns pd pulse (%) | at most 5 | 0.002 | 0.015 | 0.017 | 0.0001 | 0.009 | extracted |
| pd_lo_current: power-down with the LO running (uA) | at most 10 at tt | 0.168 |  |  |  |  | extracted |
| s11_wide: worst over 1176.45 to 1575.42 MHz (dB) | at most -9 | -10.14 | -10.69 | -10.27 | -10.16 | -10.71 | extracted |
| gain_plan2: plan 2, gain of the weaker port (dB) | at least 14 at tt and slow_hot | 17.64 |  | 15.73 |  |  | extracted |
| gain_plan3: plan 3, gain of the weaker port (dB) | at least 14 at tt and slow_hot | 17.49 |  | 15.62 |  |  | extracted |
| irr_plan2: plan 2, worse port image rejection (dB) | at least 30 at tt | 38.42 |  |  |  |  | extracted |
| irr_plan3: plan 3, worse port image rejection (dB) | at least 30 at tt | 38.42 |  |  |  |  | extracted |

The s11_wide figures are the folded netlist's. The drawn LNA's match on Magic's netlist is given
under the s11 row above.

The ten mismatch runs at slow_cold gave 41.82, 35.39, 33.20, 40.33, 36.62, 31.68, 37.18, 34.81, 39.40
and 38.64 dB in the worse channel. In the sixth the Q/I gain ratio at the mixer outputs is 0.960.
The switches' threshold mismatch sets the spread of that ratio (`doc/design_notes.rst`, Image
rejection over mismatch, with three recorded attempts). The fixed seeds fall on the devices in the
order of the folded extraction, so a drawing that renumbers the devices gives each run other draws
(the same seeds gave 32.97 dB at worst on the drawing before the substrate-tie columns). At tt the
model bench gives 1.31 degrees of residual I/Q phase error for the L1 tone from the 2 degree LO
error, and 0.230 V of LO amplitude at the gates.

Faults F1 to F5 fail their rows in the same run, on the extracted blocks: F1 (start-up held on)
bias_settle at 16.5 to 27.1%, F2 (a stage-1 resistor with the third stage's segment count) irr_l1 at
24.28 dB, F3 (a capacitor unit wired to its neighbouring phase) LVS in `signoff/core.toml`, F4 (the
start-up's power-down gating left out) pd_current at 12.3 to 36.0 uA, and F5 (the LNA's decoupling
left out) lna_stability at 0.54 to 0.82. F1, F4 and F5 change a drawn block, and reach the
simulation through its drawing and folded extraction (build = "make extracted").

The crossed corners of `signoff/crossings.toml` hold every row, the widened match at ss, 1.08 V,
85 C with bcs passives at -9.05 dB on the folded netlist. The datasheet (`doc/datasheet.rst`) gives
the current of each block, the power-down current of each supply, the three frequency plans and the
IF port's output impedance.

The blocks measure 121,119 um2 (core), 56,952 um2 (LNA), 14,842 um2 (each LO buffer) and
14,776 um2 (bias), each from the LVS run of its configuration in the same run. DRC finds no error and
LVS matches in every one. Two of the kit's rules that signoff's DRC does not report as the design
rules word them are checked by `make rules` (`layout/rules.py`), which finds no place in any block
(see Known issues).

`signoff/pending` lists what is not met or not built yet.

## Blocks

| Cell | File | Contents |
|---|---|---|
| duoband | circuits/duoband.sp | top level, Ls and Lload, pads with the 2 kV ESD pairs |
| bias | circuits/bias.sp | beta multiplier with start-up, output mirrors, the LO buffers' shared tail reference, power-down clamps on every reference line |
| lna | circuits/lna.sp | DC block, inductively degenerated cascode, de-Q resistor in series with Lload, damped supply decoupling, cascode gate switched by pd |
| lo_buffer | circuits/lo_buffer.sp | 50 ohm termination, AC coupling, two CML stages on a pd header, tails on the bias block's shared reference, damped decoupling |
| core | circuits/core.sp | the mixer, both polyphase filters and their dummy loads, the mixer's damped supply decoupling |
| mixer | circuits/mixer.sp | pseudo-differential transconductor, PMOS bleed, LO coupling capacitors and one gate bias for all eight switches, two shared switching quads |
| polyphase | circuits/polyphase.sp | three RC stages of rsil and cmim, one instance per drawn segment and unit |
| if_load | circuits/if_load.sp | the next mixer's input, as a load on each IF port |
| lumped_inductor | circuits/inductor.sp | L with its Q as a series resistor |

Every bench places the die in `benches/package.sp`: bond wires on every supply, RF and LO pin,
four down-bonds on vss, board decoupling at each supply pin, Lg on the board, and the power-down
input driven through the kit's sg13g2_buf_2. The package is bench material, not part of the IP.

## Layout

Every block is drawn by a short gdstk script of its own (`layout/core.py`, `layout/lna.py`,
`layout/lo_buffer.py`, `layout/bias.py`) over `layout/kit.py`, which holds what more than one block
needs: the kit's PCells generated one at a time through KLayout's Python, cuts and via stacks,
labels, multi-finger rows with their gate bars, Metal3 lines with shields and the thick-oxide
decoupling rows. Each script reads every device size from its circuit file, so a change there
reaches the drawing. `make layout` writes `build/gds/*.gds`; the GDS is never committed.

| Block | Matching | Area (LVS) | Aim |
|---|---|---|---|
| core | transconductor A B B A with end dummies, eight switches interleaved in mirror order, loads interdigitated, load caps in a 2 x 2 quad, filter segments interleaved by phase with dummies, cmim units A B C D over D C B A, LO coupling caps in a 2 x 2 group with I and Q on the diagonals | 121,119 um2 | 0.13 mm2 |
| lna | input device and cascode as multi-finger rows with their gates contacted at both ends, the bias diode in the input device's row and orientation, 90 thick-oxide decoupling units of 300 um2, each row in groups between substrate-tie columns | 56,952 um2 | 0.05 mm2 |
| lo_buffer | each pair in one A B B A row with end dummies, loads between dummies, both tails in one row of the reference's 16 um by 2 um unit with end dummies | 14,842 um2 | 0.012 mm2 |
| bias | beta multiplier's diode centred among its units with end dummies, the six PMOS copies interleaved in two rows with dummies, the reference resistor's segments with dummy segments, bleed sink and replica A B B A | 14,776 um2 | 0.015 mm2 |

The LNA and the LO buffer are over their aims, and `doc/design_notes.rst` gives what sets each
block's outline. Each block has a configuration of kind analog (`signoff/core.toml`,
`signoff/lna.toml`, `signoff/lo_buffer.toml`, `signoff/bias.toml`): DRC with the kit's KLayout deck,
LVS by Magic and netgen against its circuit file, the capacitance-only extraction, and one row on
that block alone in a deck with ideal sources around it.

| Configuration | Row | Limit |
|---|---|---|
| core | core_irr: image rejection of the whole receiver with the core extracted | at least 30 dB |
| lna | lna_s11: worst S11 over L2 to L1, the LNA with its inductors, pad and ESD pair | at most -9 dB |
| lo_buffer | lo_drive: LO fundamental at the switch gates, one buffer into the core's gate load | at least 202 mV |
| bias | bias_settle: worst output current error 5 us after a 1 us supply ramp | at most 5% |

The receiver configurations simulate each block's extraction with the fingers of each device
folded into one instance of summed width and finger count, and identical decoupling units into one
instance with m (`make extracted`, `layout/merge_fingers.py`, given to signoff through each cell's
`extracted` key). Benches that probe a device inside a block find it by its nets
(`duoband/probes.py`). `make phase-caps` prints the extracted capacitance of the core's four phase
nets at the mixer outputs, at each filter node and at the switch gates, with the I-to-Q difference
(a + c) - (b + d).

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
  `signoff/core.limits.toml` for the drawn core) and the project's own rows (`signoff/modes.toml`,
  `signoff/crossings.toml`, and `signoff/lna.toml`, `signoff/lo_buffer.toml` and `signoff/bias.toml`
  for the other drawn blocks). Its last
  line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
  failed is listed in `signoff/pending`.
- ngspice 45 with the OSDI models of the kit, and the IHP SG13G2 kit under `$PDK_ROOT`.
- KLayout with its Python module in `$PYTHON_EXE` (the kit's PCells and DRC deck), Magic and netgen.
- Python 3.11 with numpy, scipy, pytest, gdstk and matplotlib, from `requirements.txt` (`make install`).

## Running

Set up a fresh machine (the Python packages of `requirements.txt`, the ngspice start-up file, the
gm/ID tables and the drawn blocks with their folded extractions) and run the main job, the tones
bench at tt on the extracted blocks:

```
make
```

Run the tests:

```
python3 -m pytest -q tests
```

`make bench BENCH=lna_ac CORNER=slow_cold` runs another bench at another corner, `make signoff`
runs the whole sign-off, `make rules` checks LU.b and Mn.f on the drawn blocks, `make two-tone` runs the two-tone compression sweep, `make port-load` each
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
| lo_gates.png: the four LO buffer outputs (the LO lines ahead of the coupling capacitors), two periods | benches/lo_gates.sp | tt | schematic |
| compression.png: gain at each port against tone level, one tone at a time | benches/compression_sweep.sp | tt | schematic |
| quadrature.png: image rejection at LO quadrature angles of 86 to 98 degrees | tones through `signoff sim --at lo_q_deg=...` | tt | every block extracted |
| yield.png: image rejection percentiles and yield against mismatch sigma | `build/yield/mismatch.csv` from `make yield` | tt | model |
| layout.png, layout_lna.png, layout_lo_buffer.png, layout_bias.png: the drawn blocks | `build/gds/*.gds` from `make layout` (`python3 -m duoband.plots layouts` redraws them alone) | | |

The quadrature plot draws the model's curve from `build/yield/lo_error.csv` over the transistor
points when `make yield` has written it, and the yield plot is skipped without its table. The
generator says so in both cases. The plain decks run on the schematic core, because extracting
the core is only practical through signoff, which runs the benches of `signoff/duoband.toml` alone.

## Known issues

- signoff's DRC, the kit's KLayout deck, does not report two of the kit's rules as the kit's design
  rules word them: LU.b (every part of an N+ active outside NWell within 20 um of a substrate tie)
  and Mn.f (on Metal2 to Metal5, 0.6 um beside a line wider than 10 um where the two run side by
  side for more than 10 um). `make rules` checks both on every drawn block with `layout/rules.py`
  in CI's build, and finds no place in any block. `tests/test_rules.py` holds planted cases of each
  rule.

## Documents

- `doc/datasheet.rst`: the IP for an integrator, with ports, currents, results, the noise cascade and
  every change made to fit the shared-transconductor mixer to 1.2 V
- `doc/yield.rst`: the model's yield curves, written by `make yield`
- `doc/plots/`: the datasheet's plots, written by `make plots`
- `doc/design_review.rst`: the review of the plan, each finding with the test or run that covers it
- `doc/design_notes.rst`: design failures met on the way, with cause and fix
