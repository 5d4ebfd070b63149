bogwood-duoband datasheet
=========================

bogwood-duoband is a dual-band GPS receive front end for IHP SG13G2 at 1.2 V. One LNA amplifies L1
(1575.42 MHz) and L2 (1227.60 MHz) together, and one quadrature mixer converts both to a 173.91 MHz
first IF with a 1401.51 MHz LO between the bands. Each band is the other's image, so two RC
polyphase filters split the bands: the L1 port passes the sequence of a tone above the LO and the
L2 port the sequence of a tone below it. The image rejection between the bands is untrimmed. By
moving the LO, the same chain serves Galileo E1/E5b and GPS L1/L5 (see Frequency plans).

The mixer's I and Q switching quads share one transconductor, the technique of "CMOS Front-End
Circuits of Dual-Band GPS Receiver" (Utsurogi et al., section 2.2). Each transconductor drain
current goes to whichever of its four switches has the highest gate, so a quadrature error of the
LO moves both edges of a conduction quarter alike. At tt the LO's 2 degree error leaves 1.31
degrees of I/Q phase error at the mixer for the L1 tone and 1.30 degrees for the L2 tone (model
bench, every block extracted, the CI run of 2026-12-24 on commit eaffd3f).

Every figure below names its run and its netlist. "Extracted" means, for runs of commit eaffd3f,
that every drawn block (LNA, both LO buffers, core and bias) is the capacitance extraction of its
layout with each device's fingers folded into one instance (``make extracted``), and, for the
earlier runs that some sections still quote, that only the core (mixer, both filters and their
dummy loads) is, with the other blocks as schematics. The folded netlist reads the drawn LNA's match
better than Magic's own netlist, on which the LNA's own row lna_s11 reads -9.16 dB at tt (see
Results). "Model" means the numpy model of ``duoband/model.py`` with its parameters from block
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
            [core: transconductor pair, PMOS bleed, I and Q quads, 1 kohm loads, LO coupling]
                 |  i_p i_n q_p q_n                            |
                 +--[polyphase, 3 stages]--> if1_p, if1_n      |
                 +--[polyphase, 3 stages, Q swapped]--> if2_p, if2_n
                 (dummy IF loads on each filter's 90 and 270 degree outputs)

    lo_ip, lo_in --[lo_buffer I: 50 ohm, AC coupling, two CML stages on a pd header]--2 pF--> I quad gates
    lo_qp, lo_qn --[lo_buffer Q]------------------------------------------------2 pF--> Q quad gates
                   (all eight gates biased from one node, sw_bias, through 20 kohm each)
    [bias: beta multiplier with start-up, LO tail reference] --> ib_lna, ib_mix, ib_bleed, ib_lo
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

Each block carries its own decoupling on the die, of thick-oxide MOS (sg13_hv_nmos) in
single-finger units or cmim, because thin-oxide MOS draws gate current in power-down and a
many-finger instance carries about 35 ohm in series in the kit's model. A fifth of each 100 pF sits
directly on the supply, and the rest behind a few ohms of rsil, which damps the resonance with the
bond wire near 500 MHz. The mixer's decoupling is drawn inside the core: 20 pF of cmim directly on
vdd_mix over 80 pF of sg13_hv_nmos (90 units of 100 um by 2 um) behind 2.3 ohm of rsil. Its supply
impedance on the die peaks at 5.96 ohm near 550 MHz (.ac at tt, schematic core, in the package).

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

Mean current of each supply over the tone window of the tones bench (every block extracted, the CI
run of 2026-12-24 on commit eaffd3f). The LO buffers' shared tail reference draws about 0.11 mA of the
bias block's current at tt.

.. list-table::
   :header-rows: 1

   * - Block (pin)
     - tt (mA)
     - slow_cold (mA)
     - slow_hot (mA)
     - fast_cold (mA)
   * - LNA (vdd_lna)
     - 4.53
     - 3.96
     - 4.13
     - 3.38
   * - Mixer, bleed included (vdd_mix)
     - 3.00
     - 2.19
     - 2.38
     - 3.84
   * - Both LO buffers (vdd_lo)
     - 2.64
     - 2.39
     - 2.51
     - 2.79
   * - Bias, with the LO tail reference (vdd_bias)
     - 0.40
     - 0.31
     - 0.34
     - 0.48
   * - Total
     - 10.56
     - 8.84
     - 9.36
     - 10.49

The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C), slow_hot (ss, 1.08 V, 85 C) and
fast_cold (ff, 1.32 V, -20 C), with the resistor and capacitor corners that go with them. The
specification bounds supply current at tt only (16 mA); the project's rows hold it to 11 mA at tt
and 16 mA at every corner.

Results
-------

All figures are from the CI run of 2026-12-24 (``.ci/run`` on a clean clone with an empty HOME,
commit eaffd3f), which ended SIGNOFF PASS for every drawn block's configuration, the modes and the
crossed corners, and SIGNOFF OPEN for the whole receiver, whose one unmet row (irr_mismatch_worst)
is listed in ``signoff/pending``. The run took 22.4 minutes on 8 cores. Every bench places the die in
its package. "Extracted" rows simulate every drawn block (LNA, both LO buffers, core and bias) as
its extraction with the fingers folded; the top level, the IF loads and the power-down buffer are
schematics. Every conversion gain is the IF port's differential voltage over V_emf/2, the voltage
that the 50 ohm source gives a matched load. Referred to the source's EMF, each gain reads 6.02 dB
lower.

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
     - 17.81
     - 17.30
     - 15.88
     - 18.55
     - extracted
   * - gain_l2: conversion gain to the L2 port (dB)
     - at least 14
     - 18.31
     - 17.97
     - 16.66
     - 18.82
     - extracted
   * - irr_l1: image rejection at the L1 port (dB)
     - at least 30 at tt
     - 38.45
     -
     -
     -
     - extracted
   * - irr_l2: image rejection at the L2 port (dB)
     - at least 30 at tt
     - 39.82
     -
     -
     -
     - extracted
   * - core_irr: worse channel, core configuration (dB)
     - at least 30 at tt
     - 39.70
     -
     -
     -
     - core as Magic's netlist, other blocks schematic
   * - irr_mismatch: share of 10 runs at 26 dB or more
     - at least 0.9 at slow_cold
     -
     - 1.0 (worst 31.68 dB)
     -
     -
     - extracted
   * - irr_mismatch_worst: worse channel in every run (dB)
     - at least 33 at slow_cold
     -
     - 31.68 (unmet, pending)
     -
     -
     - extracted
   * - s11: worst over 1227.6 to 1575.42 MHz (dB)
     - at most -9
     - -11.39
     - -11.16
     - -10.64
     - -10.99
     - extracted
   * - nf_l1: LNA noise figure at L1 (dB)
     - at most 5
     - 1.31
     - 1.20
     - 1.62
     - 1.23
     - extracted
   * - nf_l2: LNA noise figure at L2 (dB)
     - at most 5
     - 1.08
     - 0.94
     - 1.33
     - 1.02
     - extracted
   * - bias_settle: worst current or gate error after start-up (%)
     - at most 5
     - 0.0007
     - 0.0112
     - 0.0079
     - 0.0001
     - extracted
   * - supply_current (mA)
     - at most 16 at tt
     - 10.56
     -
     -
     -
     - extracted
   * - supply_current_all (mA)
     - at most 16
     - 10.56
     - 8.84
     - 9.36
     - 10.49
     - extracted
   * - supply_current_goal (mA)
     - at most 11 at tt
     - 10.56
     -
     -
     -
     - extracted
   * - lna_stability: least mu, 0.1 to 20 GHz
     - at least 1
     - 1.043
     - 1.032
     - 1.046
     - 1.040
     - extracted
   * - lna_kick: ring, tenth cycle over first
     - at most 0.1
     - 0.000006
     - 0.000009
     - 0.000007
     - 0.000024
     - extracted
   * - model_agreement (dB)
     - at most 2
     - 0.34
     - 0.82
     - 0.48
     - 0.29
     - model
   * - irr_stretch: worse channel (dB), stretch
     - at least 33 at tt
     - 38.45
     -
     -
     -
     - extracted
   * - p1db: input 1 dB compression, one tone (dBm), stretch
     - at least -28 at tt
     - -26 (not reached)
     -
     -
     -
     - extracted

The s11 figures above are the folded netlist's, not the drawn LNA's match. The locked s11 row is
specified on the schematic LNA and is met there at every corner, at -11.06 dB in the worst (tt,
``signoff sim`` of lna_ac with the LNA, LO buffers and bias as schematics, 2026-12-21,
``doc/design_notes.rst``, Receiver with every block drawn). With the LNA as Magic's netlist and the
other blocks folded, the drawn LNA misses -9 dB at slow_hot and ff_hot, over 1227.6 to 1575.42 MHz
and over the widened span alike, with its worst point at 1575.42 MHz (``signoff sim`` of lna_ac
through a scratch copy of ``signoff/modes.toml``, 2026-12-21, circuits of commit d747fa8, and the
same decks run by hand at slow_hot and ff_hot for the worst point):

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - ff_hot
   * - S11, worst over either span, Magic's netlist (dB)
     - -9.29
     - -9.24
     - -8.64
     - -9.03
     - -8.72

Each drawn block's own configuration holds one row on that block alone, in a deck with ideal
sources around it:

.. list-table::
   :header-rows: 1
   :widths: 14 44 12 10 20

   * - Configuration
     - Row
     - Limit
     - tt
     - Netlist
   * - lna
     - lna_s11: worst S11 over L2 to L1, the LNA with its inductors, pad and ESD pair (dB)
     - at most -9
     - -9.16
     - Magic's netlist
   * - lo_buffer
     - lo_drive: LO fundamental at the switch gates, one buffer into the core's gate load (mV)
     - at least 202
     - 463.7
     - Magic's netlist
   * - bias
     - bias_settle: worst output current error 5 us after a 1 us supply ramp (%)
     - at most 5
     - 0.00015
     - Magic's netlist

The rows of ``signoff/modes.toml``, with ff_hot (ff, 1.32 V, 85 C, wcs passives) as a fifth corner:

.. list-table::
   :header-rows: 1
   :widths: 30 14 8 9 9 9 9 12

   * - Row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - ff_hot
     - Netlist
   * - pd_current_tt: current in power-down (uA)
     - at most 1 at tt
     - 0.240
     -
     -
     -
     -
     - extracted
   * - pd_current: current in power-down (uA)
     - at most 10
     - 0.240
     - 0.009
     - 0.500
     - 0.186
     - 5.315
     - extracted
   * - wake_settle: worst block or gate error 5 us after pd falls (%)
     - at most 5
     - 0.002
     - 0.023
     - 0.024
     - 0.0002
     - 0.011
     - extracted
   * - restart_settle: the same after a 200 ns pd pulse (%)
     - at most 5
     - 0.002
     - 0.015
     - 0.017
     - 0.0001
     - 0.009
     - extracted
   * - pd_lo_current: power-down with the LO running (uA)
     - at most 10 at tt
     - 0.168
     -
     -
     -
     -
     - extracted
   * - s11_wide: worst over 1176.45 to 1575.42 MHz (dB)
     - at most -9
     - -10.14
     - -10.69
     - -10.27
     - -10.16
     - -10.71
     - extracted
   * - gain_plan2: plan 2, gain of the weaker port (dB)
     - at least 14 at tt and slow_hot
     - 17.64
     -
     - 15.73
     -
     -
     - extracted
   * - gain_plan3: plan 3, gain of the weaker port (dB)
     - at least 14 at tt and slow_hot
     - 17.49
     -
     - 15.62
     -
     -
     - extracted
   * - irr_plan2: plan 2, worse port image rejection (dB)
     - at least 30 at tt
     - 38.42
     -
     -
     -
     -
     - extracted
   * - irr_plan3: plan 3, worse port image rejection (dB)
     - at least 30 at tt
     - 38.42
     -
     -
     -
     -
     - extracted

The s11_wide figures are the folded netlist's. The drawn LNA's match on Magic's netlist is given
under the s11 row above.

The ten mismatch runs at slow_cold gave 41.82, 35.39, 33.20, 40.33, 36.62, 31.68, 37.18, 34.81,
39.40 and 38.64 dB in the worse channel. The sixth misses the project's 33 dB row
(irr_mismatch_worst) by 1.32 dB: its Q/I gain ratio at the mixer outputs is 0.960, and the
switches' threshold mismatch sets the spread of that ratio. The seeds are fixed, but they fall on
the devices in the order of the folded extraction, so a drawing that renumbers the devices gives
each run other draws. The same seeds gave 32.97 dB at worst on the drawing before the substrate-tie
columns. The locked row (nine of ten at 26 dB) holds. The faults planted in the
same run were caught on the extracted blocks: F1 (start-up held on) fails bias_settle, F2 (a
stage-1 resistor with the third stage's segment count) fails irr_l1, F3 (a capacitor unit wired to
its neighbouring phase) fails LVS, F4 (the start-up's power-down gating left out) fails pd_current,
and F5 (the LNA's decoupling left out) fails lna_stability.

Power-down
----------

pd high powers the receiver down. The bias block holds its beta multiplier at zero current with
the start-up disabled, and clamps every reference line where it leaves the block (ib_lna, ib_mix,
ib_lo to vss, ib_bleed to vdd), so no mirror drains slowly through its own diode.
The LNA's cascode gate is pulled to vss, so its stack holds two off devices. Each LO buffer's PMOS
header opens, which is the second off device of every CML stack. The mixer's transconductor and
bleed are off through their reference lines, and the IF ports rise to vdd_mix through the mixer
loads. When pd falls, the start-up restarts the loop from zero as at power-up. The LO may keep
running at its pins in power-down.

Current of each supply in power-down, averaged over the last 1 us of 10 us with pd held high since
the supply ramp (``power_down`` bench, CI run of 2026-12-24 on commit eaffd3f, every block extracted).
The ff_hot corner is ff, 1.32 V, 85 C with wcs passives, where the devices leak most.

.. list-table::
   :header-rows: 1

   * - Supply
     - tt (uA)
     - slow_cold (uA)
     - slow_hot (uA)
     - fast_cold (uA)
     - ff_hot (uA)
   * - vdd_lna
     - 0.014
     - 0.000
     - 0.021
     - 0.010
     - 0.907
   * - vdd_mix
     - 0.085
     - 0.006
     - 0.053
     - 0.112
     - 0.329
   * - vdd_lo
     - 0.007
     - 0.000
     - 0.011
     - 0.007
     - 0.723
   * - vdd_bias, pd driver included
     - 0.133
     - 0.003
     - 0.415
     - 0.057
     - 3.356
   * - Total
     - 0.240
     - 0.009
     - 0.500
     - 0.186
     - 5.315

Every block is back within 0.2% of its settled current 5 us after pd falls, both from power-up
with pd held high and after a 200 ns pd pulse in the running receiver (rows wake_settle and
restart_settle in the results). With the LO running at its pins, the receiver in power-down draws
0.17 uA at tt (``pd_lo``, same run). A 1 us pd pulse with the LO and both tones running (``make
pd-toggle`` at tt on the schematic core, commit 59e2b45, before the LNA's bias shunt was added)
took the four supplies from 10.47 mA to about 0.1 uA in all and back to within 0.01% of their
first values 6 us after pd fell. vdd_lo took 51 nA back from the running LO through the pads'
diodes while pd was high. The IF swing measures of that run failed, because meas took a
difference of nodes; the bench was mended afterwards and has not been run again, since the run
takes about an hour on one thread.

Frequency plans
---------------

The LO comes from the integrator, so the same chain serves any pair of bands placed symmetrically
about its LO. The polyphase filters' poles at 0.66, 1 and 1.5 times 173.91 MHz span all three IFs.

.. list-table::
   :header-rows: 1

   * - Plan
     - Upper band (MHz)
     - Lower band (MHz)
     - LO (MHz)
     - IF (MHz)
   * - 1, GPS L1/L2
     - 1575.42
     - 1227.60
     - 1401.51
     - 173.91
   * - 2, Galileo E1/E5b
     - 1575.42
     - 1207.14
     - 1391.28
     - 184.14
   * - 3, GPS L1/L5 and Galileo E1/E5a
     - 1575.42
     - 1176.45
     - 1375.935
     - 199.485

The upper band leaves at the if1 port and the lower band at the if2 port in every plan. The tones
bench takes the plan as a parameter and puts each test tone one step above its band centre (f0 for
plans 1 and 2, f0/2 for plan 3). Figures from the CI run of 2026-12-24 on commit eaffd3f, every
block extracted:

.. list-table::
   :header-rows: 1

   * - Plan
     - Gain upper / lower, tt (dB)
     - Image rejection upper / lower, tt (dB)
     - Gain upper / lower, slow_hot (dB)
     - Image rejection upper / lower, slow_hot (dB)
   * - 1, GPS L1/L2
     - 17.81 / 18.31
     - 38.45 / 39.82
     - 15.88 / 16.66
     - 37.64 / 39.43
   * - 2, Galileo E1/E5b
     - 17.64 / 18.07
     - 38.42 / 39.75
     - 15.73 / 16.46
     - 38.29 / 38.56
   * - 3, GPS L1/L5, Galileo E1/E5a
     - 17.49 / 17.61
     - 38.42 / 39.48
     - 15.62 / 16.07
     - 38.85 / 36.89

IF ports and the next stage
---------------------------

Each IF port is the output of a passive RC filter, so it is a high impedance: about
2050 - j1940 ohm differential at the L1 IF and 2200 - j2020 ohm at the L2 IF (``make port-load``,
tt, schematic core, 2026-12-20). The next stage's input resistance therefore sets part of the gain.
Gain at tt with a resistor across each port beside the if_load of the benches (same run; the
schematic core reads about 1.7 dB above the extracted core):

.. list-table::
   :header-rows: 1

   * - Resistor across the port
     - none
     - 20 kohm
     - 5 kohm
     - 2 kohm
   * - L1 port gain (dB)
     - 20.14
     - 19.26
     - 16.83
     - 13.10
   * - L2 port gain (dB)
     - 20.42
     - 19.48
     - 16.92
     - 13.06

A next stage of at least 20 kohm differential costs under 1 dB.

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

Model bench at every corner in the CI run of 2026-12-20 (commit 44ffc10, before the LO coupling, extracted core). The transistors' figure
is the same bench's own tones transient, with 40 ns of settling and reltol 1e-3, which reads
up to 0.2 dB under the tones bench (39.84 and 40.68 dB at tt).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - model.irr_error_db, the row model_agreement (dB, at most 2)
     - 0.15
     - 0.32
     - 0.17
     - 0.41
   * - Image rejection at L1, model (dB)
     - 40.00
     - 41.88
     - 39.61
     - 36.57
   * - Image rejection at L1, transistors (dB)
     - 39.85
     - 41.55
     - 39.43
     - 36.70
   * - Image rejection at L2, model (dB)
     - 40.82
     - 43.19
     - 40.82
     - 36.36
   * - Image rejection at L2, transistors (dB)
     - 40.84
     - 43.08
     - 40.78
     - 36.77
   * - L1 tone's I/Q phase error at 92 degrees (degrees)
     - 1.14
     - 0.86
     - 1.07
     - 1.81
   * - L2 tone's I/Q phase error at 92 degrees (degrees)
     - -1.09
     - -0.85
     - -1.05
     - -1.41
   * - L1 tone's I/Q gain error at 92 degrees (dB)
     - 0.010
     - 0.005
     - -0.004
     - -0.007
   * - L2 tone's I/Q gain error at 92 degrees (dB)
     - -0.021
     - -0.005
     - -0.021
     - -0.093
   * - L1 tone's I/Q phase error at 90 degrees (degrees)
     - -0.005
     - -0.017
     - -0.009
     - 0.049
   * - L2 tone's I/Q phase error at 90 degrees (degrees)
     - 0.005
     - 0.007
     - 0.001
     - -0.004
   * - Image rejection at L1 with a 90 degree LO, model (dB)
     - 67.7
     - 62.1
     - 51.6
     - 50.6
   * - Image rejection at L2 with a 90 degree LO, model (dB)
     - 57.2
     - 53.0
     - 52.7
     - 54.3
   * - LO amplitude on each switch gate (V)
     - 0.263
     - 0.255
     - 0.252
     - 0.273
   * - Front-end gain to the gate at L1, from V_emf/2 (dB)
     - 18.64
     - 18.41
     - 18.44
     - 18.30
   * - Front-end gain to the gate at L2, from V_emf/2 (dB)
     - 18.41
     - 18.38
     - 18.51
     - 17.82
   * - Model bench run time on one thread (s)
     - 685
     - 689
     - 386
     - 361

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

Model bench runs at every corner in the CI run of 2026-12-20 on commit 44ffc10, before the LO coupling (extracted core, with the switch gates held as
described). Excess noise factors are referred to the antenna. The conversion gain of the tones
bench in the same run is 18.41, 16.92, 16.29, 18.77 dB at L1.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - LNA noise figure at L1 (dB)
     - 1.23
     - 1.18
     - 1.47
     - 1.12
   * - LNA noise figure at L2 (dB)
     - 1.06
     - 0.97
     - 1.27
     - 0.96
   * - LO amplitude on each switch gate, from the mixer transient (V)
     - 0.263
     - 0.255
     - 0.252
     - 0.273
   * - Mixer transistors' excess noise factor at L1, estimate
     - 0.20
     - 0.31
     - 0.48
     - 0.14
   * - Mixer loads', filters' and IF loads' excess noise factor at L1
     - 2.09
     - 2.35
     - 4.25
     - 1.53
   * - Receiver noise figure at L1, estimate (dB)
     - 5.58
     - 5.99
     - 7.88
     - 4.72
   * - Receiver noise figure at L2, estimate (dB)
     - 5.50
     - 5.78
     - 7.62
     - 4.60
   * - Conversion gain at L1 that the model finds (dB)
     - 18.50
     - 17.02
     - 16.38
     - 18.88

The passive filters dominate. Their thermal noise at the port, referred through 16 to 19 dB of
conversion gain, is 1.5 to 4.3 times the source's own, and the estimate is highest at slow_hot,
where the gain is lowest and the resistors hottest. The next stage adds its own noise on top, so
an integrator who needs a lower receiver noise figure needs more gain ahead of the filters than this
IP has.

Area and layout
---------------

Every block is drawn from the kit's PCells by its own script under ``layout/`` and checked alone
by its configuration of kind analog (DRC with the kit's KLayout deck, LVS by Magic and netgen,
capacitance-only extraction). The areas come from those LVS runs in the CI run of commit eaffd3f
(2026-12-24). The kit's deck, as signoff runs it, does not report two rules as the kit's design
rules word them: LU.b (every part of an N+ active outside NWell within 20 um of a substrate tie) and
Mn.f (0.6 um beside a line wider than 10 um over a run of more than 10 um). The blocks are drawn to
both: the decoupling rows stand in groups between substrate-tie columns, and the filters' cmim
plates 0.63 um apart. ``make rules`` (``layout/rules.py``) checks the two rules on every drawn
block in CI's build and finds no place.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Matching
   * - core
     - 121,119 um2
     - transconductor pair in one common-centroid row, eight switches interleaved in mirror order
       with end dummies, load resistors interdigitated, load capacitors in a 2 x 2 quad, the four LO
       coupling capacitors in a 2 x 2 group (I on one diagonal, Q on the other) with shields that
       balance every I-to-Q coupling of the LO path, gate resistors in one row with dummies, each
       filter stage's rsil segments and cmim units interleaved by phase with dummies and every phase
       wire between vss shields
   * - lna
     - 56,952 um2
     - input device and cascode as multi-finger rows with their gates contacted at both ends, the
       bias diode in the input device's row and orientation, 90 thick-oxide decoupling units, each
       row in groups between substrate-tie columns
   * - lo_buffer (placed twice)
     - 14,842 um2
     - each pair in one A B B A row with end dummies, loads between dummies, both tails in one row
       of the bias block's 16 um by 2 um reference unit
   * - bias
     - 14,776 um2
     - the beta multiplier's diode centred among its four units, the six PMOS copies interleaved in
       two rows with dummies, the reference resistor in segments with dummy segments

The die area of the blocks is 0.22 mm2 with both LO buffers. The LNA and the LO buffer are over the
plan's aims of 0.05 and 0.012 mm2: the LNA's height is set by its 100 pF of decoupling and its
7.5 pF DC block, and the LO buffer's by the stack from its tail row to its 19 pF of decoupling.
The top level (pads, ESD pairs, Ls and Lload) is a schematic, and Lg is on the board.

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
  leaves the transconductor its V_DS at the low point of each LO crossing. The gates' DC level is
  set once, for all eight gates, one I R drop under vdd_mix (sw_bias, 0.79 V at tt), so the LO
  buffers' own output level does not enter the headroom. The switches are 28 um
  wide, so that doubling their current kept their current density and V_GS; with 16 um the drains
  fell far enough to put the transconductor in triode at a large tone's peak.
- A band-limited LO. The second CML stage of each LO buffer has its output pole near f_LO, so the
  switch gates see near-sinusoids and one phase alone is the highest for most of each quarter. A
  limiting LO with flat tops would let adjacent phases share the current and lose the phase
  compensation of the shared quads.
- AC coupling. The LNA output reaches the transconductor gate through 2 pF, and the gate is biased
  through 20 kohm from a mirror of ib_mix, so the LNA and the mixer set their own DC levels.
- An AC-coupled LO with one gate level. In the shared quads a switch gate's DC level moves its
  crossings with the neighbouring phases, so a DC difference between the I and Q gates widens one
  window and narrows the other (about 0.37% of I/Q gain error per mV). Each LO line therefore
  reaches its two gates through a 2 pF cmim, every gate takes sw_bias through 20 kohm, and both LO
  buffers take their tails from one reference, so that their amplitudes match within 1%.
- One mixer for both bands. Both filters take the same four mixer outputs, the L2 filter in swapped
  quadrature order, so the mixer's I/Q errors reach both ports, and dummy IF loads keep each
  filter's four outputs equally loaded.

Plots
-----

The plots are made by ``make plots`` (``duoband/plots.py``) from bench runs kept under
``build/plots``; each PNG names its runs in its own text chunks. The runs below were made in the
package, on 2026-12-21 with the circuits of commit 43b8d3a for the schematic plots, and on
2026-12-24 with the drawing of commit eaffd3f for the quadrature, yield, core and LNA plots.

.. list-table::
   :header-rows: 1
   :widths: 24 50 26

   * - Plot
     - Run
     - Netlist
   * - ``plots/s11.png``, S11 from 1.0 to 1.8 GHz
     - ``benches/lna_sweep.sp`` at the four corners (07:38 UTC)
     - schematic
   * - ``plots/noise_figure.png``, LNA noise figure over the same span
     - ``benches/lna_sweep.sp`` at the four corners (07:38 UTC)
     - schematic
   * - ``plots/lo_gates.png``, the LO buffers' outputs over two periods, ahead of the coupling
       capacitors
     - ``benches/lo_gates.sp`` at tt (07:38 UTC): 0.639 V differential fundamental on each pair,
       Q 92.05 degrees behind I for a 92 degree source
     - schematic
   * - ``plots/compression.png``, gain against tone level, one tone at a time
     - ``benches/compression_sweep.sp`` at tt (07:33 UTC): -27.17 dBm at L1 and -26.73 dBm at L2
     - schematic
   * - ``plots/quadrature.png``, image rejection against LO quadrature angle
     - tones at tt, 86 to 98 degrees, through ``signoff sim --at lo_q_deg`` (04:54 to 04:56 UTC),
       with the model's curve from ``make yield`` (04:55 UTC)
     - every block extracted; model
   * - ``plots/yield.png``, image rejection against element mismatch
     - ``make yield`` at tt (2000 draws a scale, seed 1, 04:58 UTC)
     - model
   * - ``plots/layout.png``, ``plots/layout_lna.png``, ``plots/layout_lo_buffer.png``,
       ``plots/layout_bias.png``, the drawn blocks
     - ``build/gds/*.gds`` from ``make layout`` (core and LNA 2026-12-24, 04:56 UTC; LO buffer and
       bias 2026-12-21, 05:20 UTC)
     - layout

The model follows the transistors across the LO angle to within 0.25 dB away from 90 degrees
(every block extracted, the runs of the quadrature plot above):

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
     - 32.58
     - 38.67
     - 74.87
     - 38.45
     - 32.47
     - 28.95
     - 26.43
   * - L1 port, model (dB)
     - 32.49
     - 38.62
     - 71.81
     - 38.29
     - 32.37
     - 28.89
     - 26.42
   * - L2 port, transistors (dB)
     - 33.10
     - 38.84
     - 55.77
     - 39.82
     - 33.60
     - 29.98
     - 27.42
   * - L2 port, model (dB)
     - 32.94
     - 38.63
     - 57.01
     - 39.81
     - 33.49
     - 29.86
     - 27.29

At 90 degrees both figures sit on the residual of a few hundredths of a degree, where the
difference says little. The specification's 2 degree error leaves about 8 dB of margin either way;
image rejection reaches 30 dB at about 95 and 85 degrees.

Limits
------

- The widened match keeps 0.05 dB of margin at the crossed corner ss, 1.08 V, 85 C with bcs passives
  (-9.05 dB, row s11_wide_crossed of ``signoff/crossings.toml``, folded netlist, CI run of commit
  eaffd3f).
- The receiver noise figure is an estimate (see Noise), and only the LNA's noise figure is a row.
