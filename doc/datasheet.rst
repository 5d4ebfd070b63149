bogwood-duoband datasheet
=========================

bogwood-duoband is a dual-band GPS receive front end for IHP SG13G2 at 1.2 V. One LNA amplifies L1
(1575.42 MHz) and L2 (1227.60 MHz) together, and one quadrature mixer converts both to a 173.91 MHz
first IF with a 1401.51 MHz LO between the bands. Each band is the other's image, so two RC
polyphase filters split the bands: the L1 port passes the sequence of a tone above the LO and the
L2 port the sequence of a tone below it. The image rejection between the bands is untrimmed.

The mixer's I and Q switching quads share one transconductor, the technique of "CMOS Front-End
Circuits of Dual-Band GPS Receiver" (Utsurogi et al., section 2.2). Each transconductor drain
current goes to whichever of its four switches has the highest gate, so a quadrature error of the
LO moves both edges of a conduction quarter alike. At tt the LO's 2 degree error leaves 1.15
degrees of I/Q phase error at the mixer for the L1 tone and 1.10 degrees for the L2 tone (model
bench, CI run of 2026-12-20).

Every figure below names its run and its netlist. "Extracted" means that the core (mixer, both
filters and their dummy loads) is the capacitance extraction of its layout and the other blocks are
schematics; "model" means the numpy model of ``duoband/model.py`` with its parameters from block
simulations at the same corner.

Block diagram
-------------

::

                 Lg (board)  bond   pad, ESD, 10 pF
    rf_in ---------/\/\/-----))----||-----+--[lna: cascode]--+-- lna_out
                                          |     Ls           |   Lload + 46 ohm to vdd_lna
                                                             |
                                     2 pF |                  |
                      +--------------------||----------------+
                      |
            [core: transconductor pair, PMOS bleed, I and Q quads, 1 kohm loads]
                 |  i_p i_n q_p q_n                            |
                 +--[polyphase, 3 stages]--> if1_p, if1_n      |
                 +--[polyphase, 3 stages, Q swapped]--> if2_p, if2_n
                 (dummy IF loads on each filter's 90 and 270 degree outputs)

    lo_ip, lo_in --[lo_buffer I: 50 ohm, AC coupling, two CML stages on a pd header]--> I quad gates
    lo_qp, lo_qn --[lo_buffer Q]------------------------------------------------------> Q quad gates
    [bias: beta multiplier with start-up] --> ib_lna, ib_mix, ib_bleed, ib_lo_i, ib_lo_q
    pd --> bias (every reference line clamped), lna (cascode gate pulled low), lo_buffer (header off)

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 8 38 38

   * - Pin
     - Direction
     - Level
     - Load or source
   * - rf_pad
     - input
     - RF pad; the antenna port (rf_in, 50 ohm) is on the board side of Lg, and the benches drive it
       with tones of -50 dBm
     - reached through the board's 9.5 nH wire-wound Lg (Q 30) and the 1 nH bond wire; 80 fF pad
       and 2 kV ESD pair; on chip a 10 pF DC block, Ls 2.0 nH and Lload 6.8 nH (Q 10, lumped)
   * - pd
     - input
     - power-down, high powers down; 1.2 V CMOS on the vdd_bias domain
     - gates of a few small switches in the bias, the LNA and both LO buffers; the benches drive it
       from the kit's sg13g2_buf_2 on vdd_bias
   * - lo_ip, lo_in
     - input
     - I pair of the quadrature LO at 1401.51 MHz, 0.8 V peak-to-peak EMF on each pin behind 50 ohm,
       90 ps edges, the pins in antiphase
     - 50 ohm termination and AC coupling in the LO buffer, 80 fF pad and 2 kV ESD pair
   * - lo_qp, lo_qn
     - input
     - Q pair, lagging the I pair by 90 degrees; the benches apply 92 degrees (2 degree error)
     - as lo_ip
   * - if1_p, if1_n
     - output
     - L1 IF at 173.91 MHz, differential, DC level 0.69 V at tt (0.66 to 0.71 V over the corners)
     - built for the next mixer's input: 20 kohm differential (rppd) and two 20 um NMOS gates of
       about 32 fF each (``circuits/if_load.sp``)
   * - if2_p, if2_n
     - output
     - L2 IF, as if1
     - as if1
   * - vdd_lna, vdd_mix, vdd_lo, vdd_bias
     - supply
     - 1.08 to 1.32 V, one pin a block
     - see the current table
   * - vss
     - ground
     - 0 V
     -

Integration
-----------

The benches place the die in the package that the IP is built for (``benches/package.sp``), and
every figure in this datasheet includes it:

- each supply pin, the RF pin and the four LO pins reach the die through a bond wire of 1 nH and
  0.1 ohm, and vss through four down-bonds in parallel (0.25 nH, 0.05 ohm);
- each supply pin has 100 nF of board decoupling with 0.5 nH of ESL and 50 mohm of ESR;
- Lg is a wire-wound part on the board (9.5 nH, Q 30), and the RF bond wire is part of the input
  loop, so Lg must be refitted for another package;
- the IF ports stay on the die and drive the next stage there, on the die's vss.

Each block carries its own decoupling on the die, of thick-oxide MOS (sg13_hv_nmos) in 50 um2
single-finger units, because thin-oxide MOS draws gate current in power-down and a many-finger
instance carries about 35 ohm in series in the kit's model. A fifth of each 100 pF sits directly on
the supply, and the rest behind 3.5 ohm of rsil, which damps the resonance with the bond wire near
500 MHz. The mixer's decoupling stands beside the drawn core in the top level until the core is
drawn again.

ESD
~~~

The RF and LO pads carry the kit's diodevdd_2kv and diodevss_2kv pairs, which discharge into
vdd_lna and vdd_lo. The IP has no rail clamp of its own. It must be placed so that each of its
supply pins is fed from a pad-ring supply cell with its RC rail clamp (the kit's sg13g2_IOPadVdd),
and vss from sg13g2_IOPadVss, which gives the diodes a discharge path to vss. This is a condition
of use. The kit's ESD diode models are small-signal models, so no HBM current has been simulated,
and the ESD rating rests on the kit's cells alone.

Supplies and current
--------------------

Mean current of each supply over the tone window of the model bench's tones transient (extracted
core, CI run of 2026-12-20 on commit acfd5c3). The totals agree with the tones bench's ``idd_ma``
in the same run to 0.01 mA.

.. list-table::
   :header-rows: 1

   * - Block (pin)
     - tt (mA)
     - slow_cold (mA)
     - slow_hot (mA)
     - fast_cold (mA)
   * - LNA (vdd_lna)
     - 4.61
     - 2.84
     - 3.55
     - 5.99
   * - Mixer, bleed included (vdd_mix)
     - 3.01
     - 2.12
     - 2.33
     - 3.94
   * - Both LO buffers (vdd_lo)
     - 6.59
     - 4.66
     - 5.33
     - 8.43
   * - Bias (vdd_bias)
     - 0.40
     - 0.30
     - 0.33
     - 0.49
   * - Total
     - 14.61
     - 9.91
     - 11.54
     - 18.85

The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C), slow_hot (ss, 1.08 V, 85 C) and
fast_cold (ff, 1.32 V, -20 C), with the resistor and capacitor corners that go with them. The
specification bounds supply current at tt only (16 mA).

Results
-------

All figures are from the CI run of 2026-12-20 on commit acfd5c3 (``.ci/run`` on a clean clone),
which ended SIGNOFF PASS for the whole receiver, the drawn core and the crossed corners. "Extracted"
rows simulate the extracted core with the other blocks as schematics; "schematic" rows have no
drawn block in their path.

.. list-table::
   :header-rows: 1
   :widths: 34 16 9 11 10 10 10

   * - Row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - Netlist
   * - gain_l1: conversion gain to the L1 port (dB)
     - at least 14
     - 19.05
     - 16.25
     - 15.84
     - 21.52
     - extracted
   * - gain_l2: conversion gain to the L2 port (dB)
     - at least 14
     - 19.54
     - 16.89
     - 16.49
     - 21.91
     - extracted
   * - irr_l1: image rejection at the L1 port (dB)
     - at least 30 at tt
     - 39.88
     - 38.46
     - 37.56
     - 38.81
     - extracted
   * - irr_l2: image rejection at the L2 port (dB)
     - at least 30 at tt
     - 40.90
     - 39.89
     - 38.67
     - 39.04
     - extracted
   * - core_irr: worse channel, core configuration (dB)
     - at least 30 at tt
     - 39.83
     - 
     - 
     - 
     - extracted
   * - irr_mismatch: share of 10 runs at 26 dB or more
     - at least 0.9 at slow_cold
     - 
     - 1.0 (worst 30.56 dB)
     - 
     - 
     - extracted
   * - s11: worst over both bands (dB)
     - at most -9
     - -12.41
     - -10.88
     - -11.29
     - -11.97
     - schematic
   * - nf_l1: LNA noise figure at L1 (dB)
     - at most 5
     - 1.06
     - 1.13
     - 1.40
     - 0.82
     - schematic
   * - nf_l2: LNA noise figure at L2 (dB)
     - at most 5
     - 0.95
     - 0.96
     - 1.25
     - 0.73
     - schematic
   * - bias_settle: worst current error after start-up (%)
     - at most 5
     - 0.006
     - 0.077
     - 0.058
     - 0.0003
     - schematic
   * - supply_current (mA)
     - at most 16 at tt
     - 14.60
     - 9.91
     - 11.53
     - 18.84
     - extracted
   * - model_agreement (dB)
     - at most 2
     - 0.09
     - 0.06
     - 0.03
     - 0.31
     - model
   * - irr_stretch: worse channel (dB), stretch
     - at least 33 at tt
     - 39.88
     - 
     - 
     - 
     - extracted
   * - p1db: input 1 dB compression, one tone (dBm), stretch
     - at least -28 at tt
     - -27.13
     - 
     - 
     - 
     - extracted

Image rejection outside tt and the current outside tt are printed but are not rows. The faults
planted in the same run were caught: F1 (start-up held on) fails bias_settle, F2 (a stage-1 resistor
with the third stage's segment count) fails irr_l1 with 24.46 dB at tt, and F3 (a capacitor unit
wired to its neighbouring phase) fails LVS. The compression point is bracketed by the staircase's
-30 and -26 dBm levels (0.40 and 1.24 dB of drop at L1), and the switch quads still compress first.
At the crossed corners (schematic) S11 is -11.18 dB with 9 mV of cascode headroom at ff, 1.32 V,
85 C with slow passives, and the bleed sink keeps 37 mV of saturation margin at ss, 1.08 V, 85 C with
fast passives.

Model
-----

The model (``duoband/model.py``) computes each port's image rejection from the front-end gain of
each tone, each tone's I/Q pair at the mixer outputs and the filters' response to each sequence.
The filters and every load on the mixer outputs are solved as one nodal network, read element by
element from the corner's netlist (the extracted core with its wiring capacitance, and the IF
loads), with each element's admittance measured by ngspice at the corner and at the IFs. The mixer
is a Norton source whose currents are found from its output voltages in a transient of the whole
circuit with the RF port quiet and the two tones injected at the LNA output. The L2 tone's I/Q
errors set the L1 port's rejection and the L1 tone's set the L2 port's, because an LO-side phase
error changes sign between a tone above the LO and one below it.

Model bench at every corner in the CI run of 2026-12-20 (commit acfd5c3, extracted core). The
transistors' figure is the same bench's own tones transient, with 40 ns of settling and reltol 1e-3,
which reads up to 0.2 dB under the tones bench (39.88 and 40.90 dB at tt).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - model.irr_error_db, the row model_agreement (dB, at most 2)
     - 0.09
     - 0.06
     - 0.03
     - 0.31
   * - Image rejection at L1, model (dB)
     - 39.79
     - 38.34
     - 37.47
     - 38.78
   * - Image rejection at L1, transistors (dB)
     - 39.70
     - 38.29
     - 37.44
     - 38.92
   * - Image rejection at L2, model (dB)
     - 40.79
     - 39.77
     - 38.52
     - 38.88
   * - Image rejection at L2, transistors (dB)
     - 40.75
     - 39.79
     - 38.56
     - 39.19
   * - L1 tone's I/Q phase error at 92 degrees (degrees)
     - 1.15
     - 1.29
     - 1.41
     - 1.34
   * - L2 tone's I/Q phase error at 92 degrees (degrees)
     - -1.10
     - -1.28
     - -1.39
     - -1.05
   * - L1 tone's I/Q gain error at 92 degrees (dB)
     - 0.004
     - 0.003
     - 0.001
     - -0.011
   * - L2 tone's I/Q gain error at 92 degrees (dB)
     - -0.026
     - -0.013
     - -0.022
     - -0.077
   * - L1 tone's I/Q phase error at 90 degrees (degrees)
     - -0.006
     - -0.005
     - -0.002
     - 0.029
   * - L2 tone's I/Q phase error at 90 degrees (degrees)
     - 0.005
     - -0.001
     - -0.005
     - -0.003
   * - Image rejection at L1 with a 90 degree LO, model (dB)
     - 68.7
     - 60.8
     - 51.4
     - 51.2
   * - Image rejection at L2 with a 90 degree LO, model (dB)
     - 57.1
     - 52.8
     - 52.9
     - 53.6
   * - Front-end gain to the gate at L1, from V_emf/2 (dB)
     - 19.34
     - 18.35
     - 18.44
     - 20.18
   * - Front-end gain to the gate at L2, from V_emf/2 (dB)
     - 19.21
     - 18.38
     - 18.52
     - 19.76
   * - Sequence rejection of the L1 port at the L1 IF, model (dB)
     - 53.3
     - 50.2
     - 54.8
     - 56.8
   * - Model bench run time on one thread (s)
     - 371
     - 346
     - 311
     - 345

Image rejection against LO quadrature error, and against mismatch of the kit's resistors and
capacitors, is in ``doc/yield.rst`` (``make yield``).

Noise
-----

The noise figure is an estimate by the Friis cascade, each later stage's noise referred to the
antenna through the gain ahead of it: the LNA from .noise at its output, the mixer's transistors
from .noise with the LO frozen in each quarter of its period (the switch gates held at the levels
that the mixer transient found, the four quarters averaged; ngspice has no periodic noise
analysis, so this is an estimate), and the mixer loads, filters and IF loads from the thermal noise
of their resistors through the model's network. Only the LNA's noise figure is a row of the
specification (at most 5 dB, from ``lna_noise``).

Model bench runs at every corner (``signoff sim signoff/duoband.toml model``, one a corner, on
2026-12-20, extracted core, with the switch gates held as described). Excess noise factors are
referred to the antenna. The conversion gain of the tones bench in the CI run is 19.05, 16.25,
15.84 and 21.52 dB at L1.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - LNA noise figure at L1 (dB)
     - 1.07
     - 1.15
     - 1.42
     - 0.83
   * - LNA noise figure at L2 (dB)
     - 0.94
     - 0.95
     - 1.25
     - 0.73
   * - LO fundamental on each switch gate, from the mixer transient (V)
     - 0.243
     - 0.170
     - 0.188
     - 0.307
   * - Mixer transistors' excess noise factor at L1, estimate
     - 0.18
     - 0.36
     - 0.55
     - 0.07
   * - Mixer loads', filters' and IF loads' excess noise factor at L1
     - 1.82
     - 2.78
     - 4.77
     - 0.82
   * - Receiver noise figure at L1, estimate (dB)
     - 5.16
     - 6.47
     - 8.26
     - 3.23
   * - Receiver noise figure at L2, estimate (dB)
     - 5.04
     - 6.25
     - 8.04
     - 3.17
   * - Conversion gain at L1 that the model finds (dB)
     - 19.10
     - 16.29
     - 15.88
     - 21.59

The passive filters dominate. Their thermal noise at the port, referred through 16 to 22 dB of
conversion gain, is 0.8 to 4.8 times the source's own, and the estimate is highest at slow_hot,
where the gain is lowest and the resistors hottest. The next stage adds its own noise on top, so
an integrator who needs a lower receiver noise figure needs more gain ahead of the filters than this
IP has.

Area and layout
---------------

The core measures 77908 um2 (0.078 mm2, ``core.area_um2`` from the LVS run of ``signoff/core.toml``).
It is drawn by ``layout/core.py`` from the kit's PCells: the transconductor pair in one common-centroid
row, the eight switches interleaved in mirror order with end dummies, the load resistors
interdigitated and the load capacitors in a 2 x 2 quad, and each filter stage's rsil segments and
cmim units interleaved by phase with dummies, every phase wire between vss shields. DRC finds no
error and LVS matches. The LNA, LO buffers and bias are schematics, and Lg, Ls and Lload are lumped.

Changes made to fit the shared-transconductor mixer to 1.2 V
------------------------------------------------------------

The published mixer stacks a tail source, the transconductor, the switches and the loads on 2.5 V.
At 1.08 V each of these was changed, for the reason given.

- No tail source. The transconductor is a pseudo-differential pair with grounded sources, because
  a tail would take the V_DS that the switches need, and the double-balanced quads reject the
  common-mode current anyway. The RF drives one gate through 2 pF and the other gate is held at AC
  ground by 2 pF.
- A bleed current. A PMOS mirror (8:1 from ib_bleed) feeds 0.4 mA into each transconductor drain,
  a third of its 1.2 mA, so the quads carry 0.8 mA a side and the 1 kohm loads drop about 0.4 V,
  which keeps the switches saturated at 1.08 V. A quad's current reaches zero once the signal
  current exceeds its DC current, which sets the compression point, so the bleed was first two
  thirds of the current (with 1.8 kohm loads and -30.7 dBm of compression) and was cut to a third
  to meet -28 dBm. Both filters' inputs set most of the IF impedance, so the lower load cost only
  0.6 to 1.1 dB of conversion gain.
- One reference for the bleed and the transconductor. Both currents are mirrored from the bias
  block's reference, so their difference, the quad current, tracks over the corners.
- Saturated switches. The transconductor drains sit one switch V_GS under the LO high level, which
  leaves the transconductor its V_DS at the low point of each LO crossing. The switches are 28 um
  wide, so that doubling their current kept their current density and V_GS; with 16 um the drains
  fell far enough to put the transconductor in triode at a large tone's peak.
- A band-limited LO. The second CML stage of each LO buffer has its output pole near f_LO, so the
  switch gates see near-sinusoids and one phase alone is the highest for most of each quarter. A
  limiting LO with flat tops would let adjacent phases share the current and lose the phase
  compensation of the shared quads.
- AC coupling. The LNA output reaches the transconductor gate through 2 pF, and the gate is biased
  through 20 kohm from a mirror of ib_mix, so the LNA and the mixer set their own DC levels.
- One mixer for both bands. Both filters take the same four mixer outputs, the L2 filter in swapped
  quadrature order, so the mixer's I/Q errors reach both ports, and dummy IF loads keep each
  filter's four outputs equally loaded.

Plots
-----

The plots are made by ``make plots`` (``duoband/plots.py``) from bench runs kept under
``build/plots``; each PNG names its runs in its own text chunks. The runs below were made on
2026-12-20 with the present circuits.

.. list-table::
   :header-rows: 1
   :widths: 24 50 26

   * - Plot
     - Run
     - Netlist
   * - ``plots/s11.png``, S11 from 1.0 to 1.8 GHz
     - ``benches/lna_sweep.sp`` at the four corners (08:55 UTC)
     - schematic
   * - ``plots/noise_figure.png``, LNA noise figure over the same span
     - ``benches/lna_sweep.sp`` at the four corners (08:55 UTC)
     - schematic
   * - ``plots/lo_gates.png``, the LO at the switch gates over two periods
     - ``benches/lo_gates.sp`` at tt (08:55 UTC): 0.540 V differential fundamental on each pair,
       Q 92.04 degrees behind I for a 92 degree source
     - schematic
   * - ``plots/compression.png``, gain against tone level, one tone at a time
     - ``benches/compression_sweep.sp`` at tt (08:51 UTC): -27.51 dBm at L1 and -27.46 dBm at L2
     - schematic
   * - ``plots/quadrature.png``, image rejection against LO quadrature angle
     - tones at tt, 86 to 98 degrees, through ``signoff sim --at lo_q_deg`` (08:46 to 08:59 UTC),
       with the model's curve from ``make yield``
     - extracted core; model
   * - ``plots/yield.png``, image rejection against element mismatch
     - ``make yield`` at tt (2000 draws a scale, seed 1)
     - model
   * - ``plots/layout.png``, the drawn core
     - ``build/gds/core.gds`` from ``make layout`` (08:54 UTC)
     - layout

The model follows the transistors across the LO angle to within 0.3 dB:

.. list-table::
   :header-rows: 1

   * - LO angle (degrees)
     - 86
     - 88
     - 90
     - 92
     - 94
     - 96
     - 98
   * - L1 port, transistors (dB)
     - 33.79
     - 39.82
     - 70.36
     - 39.88
     - 33.82
     - 30.29
     - 27.75
   * - L1 port, model (dB)
     - 33.59
     - 39.58
     - 68.68
     - 39.80
     - 33.75
     - 30.23
     - 27.74
   * - L2 port, transistors (dB)
     - 34.29
     - 40.09
     - 57.11
     - 40.90
     - 34.70
     - 31.12
     - 28.55
   * - L2 port, model (dB)
     - 34.15
     - 39.87
     - 57.15
     - 40.77
     - 34.55
     - 30.95
     - 28.39

At 90 degrees both figures sit on the residual of a few hundredths of a degree, where the
difference says little. The specification's 2 degree error leaves about 10 dB of margin either way;
image rejection reaches 30 dB at about 96 and 84 degrees.

Limits
------

- The switches' least output-to-drain voltage over the tone window falls to 0.15 V at fast_cold,
  where the loads drop most (0.25 V at tt), and the transconductor's least V_DS is 0.23 V at
  slow_cold (tones bench, CI run).
- Image rejection is lowest at slow_hot, 37.56 dB at L1, where the specification sets no row.
- The receiver noise figure is an estimate (see Noise), and only the LNA's noise figure is a row.
