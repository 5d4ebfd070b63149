Design notes
============

Each note records a design failure met while building and checking the design, with its cause and
the fix. Figures come from hand-run ngspice decks or ``signoff sim`` runs on the schematic unless a
note names an extracted layout.

Bias
----

- The first beta-multiplier resistor (1.0 kohm) gave 116 uA instead of 50 uA, because the core
  devices run in moderate inversion, where the square-law estimate is far off. The resistor was
  raised to 1.8 kohm and tuned in simulation.
- A plain NMOS mirror for the bleed reference drifted 7 to 15% over its load range, because NMOS
  gm/gds is only 30 to 60 even at L = 2 to 8 um. The sink is now cascoded, with the cascode gate
  set from a replica branch through a 4.2 kohm rppd.
- The first cascode (W = 32 um) left the mirror device out of saturation at slow_cold and the
  cascode at slow_hot. Both were widened to run in weak inversion, where V_DSsat is PTAT like the
  resistor drop that must cover it.
- A ramp-only start-up test hides the zero-current state, because the ramp itself kicks the loop.
  The start-up was checked with the gate line clamped at vss through a 1 ms ramp and released.
- ``meas ... at=30u`` finds nothing at the very end of a 30 us run. The startup bench reads the
  last point with ``let`` instead.

- The bleed sink left saturation at slow_hot (by 25 mV) and at two crossings (ff 85 C 1.08 V by
  32 mV, ss with bcs passives at 85 C by 92 mV). The bleed reference diode ran at 12.5 uA/um and
  dropped up to 0.82 V once the reference current was high, which pulled ib_bleed under the sink's
  headroom. The diode and the bleed pair were widened twofold at the same 16:1 ratio, which gave back
  0.12 to 0.13 V, and the sink devices were widened twofold, which lowered their V_DSsat by 10 to
  15 mV. The startup bench now prints ``bleed_sat_margin_v``; its least value is 37 mV, at the
  ss/bcs/85 C crossing.
- With an all-rppd beta-multiplier resistor the reference fell to 33 uA at slow_cold against 50 uA at
  tt, so the LNA carried 2.24 mA there and S11 kept only 0.49 dB of margin. Three quarters of the
  resistor is now rsil (+3100 ppm/K), which holds the reference at 42 uA at slow_cold and 47 uA at
  slow_hot (55 uA at tt). An all-rsil resistor would have starved slow_hot by 21%. Supply current at
  fast_cold rose to 18.9 mA as a result; the specification bounds it at tt only (14.65 mA).
- Since the receiver sits in its package, the startup bench reads each block's current at its ideal
  source, and the board capacitor and its ESL form a lossless loop across that source, which the
  supply ramp sets ringing. With reltol 1e-4 the loop still carries about 10 mA at 6 us, so
  bias_settle read 2215 to 3847% at the crossings (``signoff sim`` of startup, schematic,
  2026-12-20), and 3773% at the ss, -20 C, 1.32 V crossing with the bias of the commit before power-down
  was added. A probe copy of the bench that reads the same currents in the bond wires gave 0.0066% at
  tt, 0.079% at slow_cold, 0.060% at slow_hot and 0.00036% at fast_cold (schematic, same day). The
  startup bench itself still reads the sources, so the row fails there until the bench is changed.
- With the power-down clamps in place, the same probe at the six crossings of the table below gave
  at most 0.056% of settling error (ss, -20 C, 1.32 V, wcs) and a bleed sink margin of at least
  36 mV (ss, 85 C, bcs), against 37 mV before (schematic, 2026-12-20).

Power-down
----------

The pd input (high powers down) reaches the bias on the vdd_bias domain. In power-down the bias
holds the beta multiplier in its zero-current state and clamps every line that leaves the block to
its off rail, because a mirror whose reference is only cut keeps draining through its own diode and
its current falls as 1/t. The start-up's pull-up PMOS takes pd on its gate and its sense node is
held at vss, so the start-up carries nothing. When pd falls, the clamps let go with gate_n at vss
and gate_p at vdd, and the start-up restarts the loop from zero as it does at power-up. Each clamp
is L = 0.13 um, where sg13_lv_nmos leaks least per um.

.. list-table::
   :header-rows: 1

   * - Net
     - Held at
     - Device
     - W (um)
   * - gate_p
     - vdd
     - xmoff_gate_p (PMOS, gate on pd_n)
     - 2
   * - gate_n
     - vss
     - xmoff_gate_n
     - 1
   * - sense
     - vss
     - xmsense_off
     - 0.3
   * - ib_lna, ib_mix, ib_lo_i, ib_lo_q
     - vss
     - xmoff_lna, xmoff_mix, xmoff_lo_i, xmoff_lo_q
     - 1
   * - ib_bleed
     - vdd
     - xmoff_bleed (PMOS, gate on pd_n)
     - 2
   * - mirror_n (cascode_n follows through xr_cascode)
     - vss
     - xmoff_mirror_n
     - 1

We added no decoupling to the bias. Its load on vdd_bias is DC apart from the pd driver's edges, and
the die's vdd_bias moved by at most 7 mV around the 200 ns pd pulse (probed copy of the power_down
deck, tt, schematic core, 2026-12-20).

Leakage tally
~~~~~~~~~~~~~

The tally below is the operating point of the receiver in its package with pd_in high (a hand-run
deck, schematic core, 2026-12-20), taken with the LNA and the LO buffers as they are before their
own power-down. Each supply's current is in uA, and vdd_bias includes the sg13g2_buf_2 driver.

.. list-table::
   :header-rows: 1

   * - Supply
     - tt
     - ff, 1.32 V, 85 C, wcs
     - Devices that dominate
   * - vdd_lna
     - 0.063
     - 3.68
     - xmin alone (1000 um at L = 0.13 um), because the cascode is on with its gate at vdd
   * - vdd_mix
     - 0.010
     - 0.32
     - the transconductor pair (0.27 uA at ff) with the IF nodes and drains pulled to vdd, and the
       bleed pair (0.04 uA)
   * - vdd_lo
     - 0.358
     - 12.53
     - the four L = 1 um tails (3.06 and 3.20 uA each at ff), whose pairs stay on with their gates at
       vdd_lo
   * - vdd_bias
     - 0.106
     - 2.75
     - the four beta-multiplier units (1.61 uA at ff) with gate_p at vdd, the bleed sink's two off
       devices under ib_bleed at vdd (0.90 uA) and the six 240 um PMOS outputs (0.19 uA); the pd
       driver and inverter leak under 0.02 uA
   * - Total
     - 0.536
     - 19.29
     -

The vdd_lna and vdd_lo figures will change once the LNA's cascode gate is pulled low and each CML
stack holds a second off device. The vdd_mix and vdd_bias figures do not depend on that work. The
bias and the mixer take 3.1 uA at ff, 85 C, which leaves 6.9 uA of the 10 uA in pd_current for the
LNA and both LO buffers.

The same tally on the merged receiver, with the LNA's cascode gate pulled low and the LO buffers'
headers open, comes from the power_down bench in the CI run of 2026-12-20 on commit 44ffc10 (each
supply read in its bond wire over the last 1 us of 10 us in power-down, core extracted), in uA:

.. list-table::
   :header-rows: 1

   * - Supply
     - tt
     - ff, 1.32 V, 85 C, wcs
     - Devices that dominate
   * - vdd_lna
     - 0.015
     - 0.907
     - xmin under a cascode at vss; the cascode-gate pull-up PMOS (about 0.3 uA at ff, 85 C)
   * - vdd_mix
     - 0.007
     - 0.147
     - the transconductor pair and the bleed pair, as before
   * - vdd_lo
     - 0.008
     - 0.724
     - the two PMOS headers, whose leakage the tails below them set (see LO buffer)
   * - vdd_bias
     - 0.106
     - 2.758
     - the beta-multiplier units and the bleed sink, as before
   * - Total
     - 0.136
     - 4.537
     -

Both rows hold with margin: 0.136 uA against 1 uA at tt, and 4.54 uA against 10 uA at ff_hot. The
bias now takes 61% of the leakage at ff_hot.

Mode changes
~~~~~~~~~~~~

Three changes of mode were each run once:

- pd held high through the 1 us supply ramp and released at 10 us (power_down bench): every block
  is within 0.16% of its settled current 5 us later at every corner of ``signoff/modes.toml``
  (wake_settle, CI run of 2026-12-20).
- pd pulsed for 200 ns in the running receiver (the same bench, at 35 us): within 0.08% 5 us
  after the pulse at every corner (restart_settle), so the loop restarts from zero.
- pd toggled while the LO and both tones run (``make pd-toggle``, tt, schematic core, commit
  59e2b45, before the LNA's bias shunt was added): pd_in high from 0.5 to 1.5 us. The four
  supplies drew 10.47 mA before, about 0.1 uA in all while pd was high (vdd_lo took 51 nA back
  from the running LO through the pads' diodes), and came back to within 0.01% of their first
  values by 7.5 us. The run took 3695 s on one thread. Its IF swing measures failed, because meas
  took a difference of nodes, and the bench was mended to measure a vector.
- The mended bench was run once on commit 9a825a0 (the receiver in its package before the LO
  coupling, tt, schematic core, 3519 s on one thread). The supplies drew 4.573, 3.022, 2.488 and
  0.399 mA (LNA, mixer, LO, bias) before pd rose. With pd high the LNA drew 41 nA, the mixer
  1.6 nA and the bias 112 nA, and vdd_lo took 51 nA back from the running LO. The if1 port swung
  31.42 mV peak to peak before, 0.19 nV with pd high and 31.43 mV at 7.5 us, and every supply was
  back within 0.01% of its first value. This run has not been repeated on the coupled LO path.

Results
~~~~~~~

Figures come from ``signoff sim`` of ``signoff/modes.toml`` on 2026-12-20, before the LNA and the LO
buffers had their own power-down, with the core extracted and the other blocks as schematics. The
ff_hot corner is ff, 1.32 V, 85 C with wcs passives.

.. list-table::
   :header-rows: 1

   * - Corner
     - pd_current (uA)
     - wake_settle (%)
     - restart_settle (%)
   * - tt
     - 0.536
     - 0.017
     - 0.0066
   * - slow_cold
     - 0.010
     - 0.146
     - 0.048
   * - slow_hot
     - 1.47
     - 0.124
     - 0.043
   * - fast_cold
     - 0.264
     - 0.0014
     - 0.0006
   * - ff_hot
     - **19.29**
     - 0.071
     - 0.024

pd_current at ff_hot missed its 10 uA with the LNA and LO buffers as they were before their own power-down (vdd_lo 12.53 uA, vdd_lna
3.68 uA), as the tally predicts. pd_lo reads 0.561 uA at tt. Fault F4 (the start-up's power-down
gating left out) raises pd_current to 22.2 uA at tt, 16.8 uA at slow_cold, 13.2 uA at slow_hot,
36.0 uA at fast_cold and 42.9 uA at ff_hot, nearly all of it in vdd_bias, where xmstart pulls on
gate_p against its clamp.

- The power_down bench first read each supply at its ideal source. The board capacitor and its ESL
  ring across that source after the ramp, and with reltol 1e-4 the ring added about 7 uA to each
  supply's average over 9 to 10 us at tt (26.6 uA in all against 0.536 uA in the bond wires), and
  wake_settle read 35%. The bench now reads every supply in its bond wire.

LNA
---

- With the cascode drain on ``tank`` and the de-Q resistor out to a capacitive ``out``, the
  resistor's whole noise reached ``out`` and the load still rose at least as fast as omega L, so the
  tone difference stayed at 1.2 to 2.9 dB. Bringing it under 0.5 dB took about 780 ohm and cost
  11 dB of gain. The cascode drain now drives ``out`` and the de-Q resistor sits in series with
  Lload, so the load is a low-Q R + L branch resonating above 2 GHz. The ports are unchanged.
- The input loop does not drop the L1 tone by the full 2.15 dB: with S11 near -10 dB the gate
  voltage falls 1.5 to 1.9 dB from L2 to L1, so the tank was tuned to that fall.
- At 520 um the input device left only about 0.6 pF in the loop behind the 5 pF DC block, and S11
  reached only -3.6 dB. The device was widened to 1000 um and Lg and Ls were refitted.
- The series resistance of Ls drops about 6 mV at DC and takes 13% off the current at slow_cold.
  The bias diode is sized for 4.0 mA at tt with that drop included.
- An instance temperature of 16.85 C on the source resistor did not hold it at 290 K in
  ngspice-45: the noise followed the instance temperature plus TNOM. The source resistor is now
  noiseless (``noisy=0``) and NF is computed as 1 + inoise^2 / (4 k T0 50). At slow_hot this gave
  the same 1.277 dB as the ratio of total to source noise with the source held at 290 K by
  ``dtemp``.

- At the crossing of fast transistors with slow passives at 85 C the LNA cascode fell into triode
  (V_DS 0.158 V against V_DSsat 0.179 V), S11 reached -9.86 dB and the tone difference -0.79 dB. The
  cascode's V_DS is its V_GS less the load's DC drop whatever the supply, and DIBL of the input device
  at L = 0.13 um moved the bias mirror ratio from 1:64 (ss, 1.08 V) to 1:101 (ff, 1.32 V). The
  flatter reference and a 46 ohm de-Q resistor mend it with 9 mV to spare, which is kept as a row of
  ``signoff/crossings.toml``.
- A cascode gate set below vdd and decoupled by 5 pF was tried for more headroom. The cascode's 1 pF
  of Cgs against 5 pF is no AC ground, the match reactance moved by about +7 ohm and S11 at tt fell to
  -8.97 dB; about 48 pF would have been needed. Dropped.
- Narrower cascodes (500 to 650 um) gained only 7 to 10 mV of headroom and cost 0.2 to 0.5 dB of LNA
  gain. A larger Ls (2.0 to 2.3 nH) brought the real part closer to 50 ohm but cost 1.1 dB of LNA gain
  at slow_cold and up to 0.2 dB of NF. Both were dropped.
- With the 5 pF DC block, its 23 ohm of reactance moved by 2.3 ohm with the cap corner and the match
  centre spread over 12 ohm, so no Lg reached -9.87 dB at every corner. The block is now 10 pF, Lg
  10.5 nH and Lload 6.8 nH, and the least S11 margin is 1.88 dB (slow_cold).

Figures in the notes below come from ``signoff sim`` runs on 2026-12-20 with the extracted core and
the schematic LNA, unless a note names a hand-run deck on the schematic core.

- In its package the LNA as first landed was unstable. The lna_stability bench at tt gave
  ``mu_min`` = -0.284 at 7.09 GHz and ``kick_decay`` = 0.431, with the kick ringing at 7.65 GHz. The
  cascode gate sat on vdd_lna, so the 1 nH supply bond was in the cascode's gate, and there was no
  decoupling on the die. The cell now carries 100 pF of sg13_hv_nmos between vdd and vss and 20 pF
  on the cascode gate, and at every locked corner ``mu_min`` is 1.036 to 1.046 (at 20 GHz, the top
  of the sweep) and ``kick_decay`` is under 1e-4.
- The first kick measure timed its cycles from the end of the pulse. The first cycle then held the
  load tank's swing of about 90 mV, and the unstable cell read 0.06 against the 0.1 limit. The
  bench now times the ring from its 5th to its 25th crossing of the rest level and starts the first
  cycle at the 5th crossing, which reads 0.43 on the same cell. A response that dies before its 25th
  crossing is measured over tank periods from the end of the pulse.
- A 30 pF decoupling capacitor drawn as one sg13_hv_nmos with 333 fingers measured 0.36 pF and
  35 ohm at 1.4 GHz, because the model puts about 35 ohm in series with every instance. The
  capacitors are built from one-finger units of 10 x 5 um (0.225 pF) in parallel.
- 100 pF on the die against the 1 nH supply bond rings near 420 MHz, with about 3.5 ohm of
  characteristic impedance and 0.1 ohm of loss. Four fifths of the capacitance sit behind 3.5 ohm
  of rsil. With a 1 mA step drawn from the die supply (hand-run deck, tt, schematic core) the
  supply's swing falls from 3.58 mV peak to peak in the first 2 ns to 0.08 mV between 4 and 6 ns
  after the edge. With the resistor shorted it rings at 427 MHz and still swings 0.61 mV 8 ns later.
- The cascode gate was first taken from the supply through a 4 um pull-up with 10 pF on the gate
  (hand-run decks, tt, schematic core, Ls 1.65 nH). S11 reached only -8.88 dB against -10.24 dB
  with the gate on the decoupled supply, and NF at L1 rose from 1.11 to 1.18 dB, because the
  pull-up's resistance sits in the cascode's gate at 1.4 GHz. A 20 um pull-up with 30 pF reached
  -9.66 dB. The pull-up is now 300 um wide, so that the cascode gate is the decoupled supply at RF.
  The 20 pF on the gate are kept because they take 0.14 dB off NF at L1 at tt.
- With the 20 um pull-up and 20 pF on the gate, the cell stayed stable with every decoupling
  capacitor removed (``mu_min`` 1.18 to 1.22 on the schematic core), because the pull-up damps the
  bond wire in the gate. A cell whose stability does not rest on its decoupling would leave
  fault F5 with nothing to catch. With the 300 um pull-up and every decoupling capacitor removed
  (F5), ``mu_min`` is 0.56 to 0.89 at 5.6 to 5.8 GHz at the four corners (hand-run decks, schematic
  core).
- The package moved S11 at tt from -12.41 dB (CI run of 2026-12-20, no package) to -9.08 dB
  (hand-run deck, schematic core), and the decoupling moved it again. A wider input device (1150 um, with Ls 2.29 nH and Lg 9.04 nH fitted
  over the four corners) cost 2.3 dB of LNA gain and raised NF at L1 at slow_hot to 1.76 dB,
  because the matched transconductance falls as 1/Ls. The device stays at 1000 um and Ls is now
  2.0 nH with Lg at 9.5 nH. The slope of the input reactance from 1176 to 1575 MHz already gave
  Q 1.84 and 1.27 pF in the loop for the first cell, and gives Q 1.80, 1.27 pF and a centre of
  1391 MHz now (hand-run deck, tt, schematic core). The LNA gain at tt fell from 20.43 and 20.14 dB
  (L2, L1) to 19.07 and 19.12 dB.
- NF at L1 at slow_hot is 1.59 dB against an aim of 1.5 dB. It was 1.34 dB in the package before
  the decoupling (hand-run deck, schematic core). The decoupling added 0.12 dB and the larger Ls
  0.07 dB. Neither the MOS capacitors nor the damping resistor make that noise: ideal capacitors
  gave 1.52 dB and a noiseless damping resistor 1.51 dB against 1.53 dB.

Gain at the slow corners
~~~~~~~~~~~~~~~~~~~~~~~~

With Ls at 2.0 nH and the switched cascode gate, conversion gain at slow_hot fell to 15.64 and
16.36 dB (L1, L2) against 16 dB, and to 16.23 and 16.91 dB at slow_cold (tones, extracted core,
2026-12-20). The LNA carried 2.82 mA at slow_cold and 3.53 mA at slow_hot against 4.56 mA at tt,
because the reference falls to 42 and 48 uA there and DIBL of the input device moved the mirror
ratio with the supply. The diode sits at V_DS = V_GS, while the input device sees the supply less
the cascode's V_GS.

We now take a share of ib away from the bias diode with a saturated NMOS (xmshunt, W 1.2 um,
L 1 um) whose gate sits at 0.52 of casc through a rhigh divider. Near that bias the device is close
to its zero-temperature-coefficient point, so its current follows the supply and V_th and hardly
the temperature. It takes 26 uA of 57 at tt, 13 uA at ss, 1.08 V and 50 uA at ff, 1.32 V, -20 C.
The diode was narrowed from 13.05 to 8.4 um to keep 4.57 mA at tt. The divider hangs from casc, so
it draws nothing in power-down. The LNA's current and conversion gain are:

.. list-table::
   :header-rows: 1

   * - Corner
     - LNA current (mA), before / after
     - Gain L1 (dB), before / after
     - Gain L2 (dB), before / after
   * - tt
     - 4.56 / 4.57
     - 18.40 / 18.41
     - 18.83 / 18.83
   * - slow_cold
     - 2.82 / 3.54
     - 16.23 / 16.92
     - 16.91 / 17.55
   * - slow_hot
     - 3.53 / 4.47
     - 15.64 / 16.29
     - 16.36 / 16.97
   * - fast_cold
     - 5.89 / 3.78
     - 19.89 / 18.77
     - 20.23 / 19.24

Gain and current are from ``tones`` with the core extracted, the rest below from ``signoff sim``
with the schematic LNA and the core extracted (all 2026-12-20). The ff_hot column is ff, 1.32 V,
85 C with wcs passives from ``signoff/modes.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - ff_hot
   * - Receiver current (mA), ``tones``
     - 10.47
     - 8.16
     - 9.45
     - 10.90
     -
   * - S11 (dB), ``lna_ac``
     - -12.00
     - -13.08
     - -12.26
     - -12.17
     - -12.66
   * - Wide S11 (dB), ``lna_ac``
     - -10.03
     - -10.83
     - -10.18
     - -10.15
     - -11.10
   * - NF at L1 / L2 (dB), ``lna_noise``
     - 1.22 / 1.06
     - 1.17 / 0.97
     - 1.46 / 1.27
     - 1.10 / 0.96
     -
   * - Front-end tilt (dB), ``tones``
     - +0.20
     - +0.00
     - -0.09
     - +0.46
     -
   * - LNA gain difference (dB), ``lna_ac``
     - +0.21
     - +0.01
     - -0.10
     - +0.47
     - -0.17
   * - Cascode margin (V), ``lna_ac``
     - 0.155
     - 0.265
     - 0.144
     - 0.196
     - 0.074

NF at L1 at slow_hot now meets the 1.5 dB aim (1.60 dB before), and the front-end tilt at
fast_cold is under 0.5 dB (+0.58 dB before). At the crossing of slow transistors with bcs passives
at 85 C the LNA now carries 6.28 mA (4.66 mA before), because the reference is high there and the
shunt takes little at 1.08 V. The bleed sink keeps 36 mV of margin at that crossing (startup).
``mu_min`` stays at 1.038 to 1.047 and ``kick_decay`` under 2e-4 at the four corners
(lna_stability), bias_settle is at most 0.09% (startup, slow_cold), and image rejection at tt is
39.84 and 40.68 dB (tones). In power-down the LNA draws 0.015 uA at tt and 0.91 uA at ff_hot
(power_down). The compression bench gives -26.03 dBm at tt on the extracted core. It was not run
again on the cell before the change, but the LNA's current and gain at tt moved by under 0.02 mA
and 0.02 dB.

- A cascode replica of the input stack for the diode was tried first, so that the diode's V_DS would
  follow the supply. At 1.08 V the replica's drain must stay above the replica node plus V_DSsat and
  under vdd less the 0.38 V that the bias PMOS output needs, which left no room for the level shift
  from that drain to the diode gate. Dropped.
- The diode gate was then taken from a divider at 0.92 to 0.95 of ib, which raises the input's gate
  drive by a share of V_GS and so helps the corners where V_th is high. It gave 17.5% more current
  at slow_cold but none at slow_hot relative to tt (lna_ac, hand-run copies of the deck, schematic
  core, 2026-12-20). At 0.92 the operating point at tt also failed to converge within 5 minutes.
  Dropped.
- A triode shunt with its gate on casc tracked the temperature rather than the supply. It took
  23 uA at slow_cold and 14 uA at slow_hot, so slow_cold lost 18% of its current and ff_hot's
  cascode margin fell to 0.2 mV (same decks). The shunt's gate now sits near the
  zero-temperature-coefficient point instead.
- A 1.5 um shunt with a 7.3 um diode left only 2.29 mA at fast_cold and 17.28 dB of LNA gain at
  L1 there, so 1.2 um was kept.

Current over the resistor corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, 1.08 V, 85 C with bcs passives (x_slowmos_fastrc_hot) the reference gives 67.7 uA on
ib_lna, against 47.8 uA with wcs passives at slow_hot. That is 1.42 times for a resistor about 22%
lower, steeper than 1/R. The supply shunt took 12.6 uA at both, so the LNA drew 6.28 mA there and
the widened match reached -8.62 dB at 1176.45 MHz.

- The input impedance at 1176.45 MHz was 52.0 - j40.6 ohm at the crossing against 48.5 - j32.2 ohm
  at slow_hot (hand-run copies of the lna_ac deck, schematic core). The resistance rose with the
  current, but most of the miss is reactance. Less current alone brought the crossing to -9.11 dB
  at 4.34 mA (a 12 um diode) and -9.22 dB at 2.66 mA (a 4 um shunt). The current therefore sets at
  most about 0.6 dB of it, and the rest follows the cap corner of the DC block and the pad.
- A shunt built from the reference's own resistor types takes a fixed share of ib at every corner,
  and ib moves more steeply than 1/R, so such a shunt cannot hold the current. Only rhigh moves
  further with the corner (+-25%, against +-14% for rsil and +-10% for rppd), so every attempt
  below leans on it.

We made three attempts, each run with ``signoff sim`` of ``lna_ac`` (schematic LNA, 2026-12-20)
at the corners of ``signoff/modes.toml`` and ``signoff/crossings.toml``:

1. The divider's lower leg was changed from rhigh to rppd (0.5 x 660 um, the same ratio at tt), so
   the shunt gate rises about 80 mV with bcs passives. The shunt is small and took only 20 uA there.
2. The original divider was kept, and a rhigh resistor (0.5 x 6 um, xrtrack) was added from ib to
   vss. It takes V_GS/R, which grows with bcs passives and at 85 C. The shunt was narrowed to 0.9 um
   and the diode to 5 um to hold tt.
3. Both were combined: the rppd lower leg, xrtrack at 1 x 13 um, the shunt at 0.8 um and the diode
   at 5.5 um. This is the present cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - Crossing current (mA)
     - Crossing wide S11 (dB)
     - slow_hot current (mA)
     - fast_cold current (mA)
     - ff_hot cascode margin (V)
   * - before
     - 6.28
     - -8.62
     - 4.47
     - 3.78
     - 0.074
   * - attempt 1
     - 5.62
     - -8.78
     - 4.45
     - 3.19
     - 0.077
   * - attempt 2
     - 5.22
     - -8.88
     - 4.36
     - 3.61
     - 0.047
   * - attempt 3
     - 4.20
     - -9.14
     - 4.10
     - 3.49
     - 0.041

The sizes of attempt 3 came from a sweep of the shunt width and the xrtrack length on hand-run
copies of the lna_ac deck. A wider shunt (2.4 um), or a shorter xrtrack beside the 1.2 um shunt,
took fast_cold under 2 mA, because fast_cold has bcs passives too and its shunt already takes half
of ib at 1.32 V. A shorter xrtrack with a 4.5 um diode reached -9.21 dB at the crossing but left
the diode only 6 uA at fast_cold.

The diode now carries 17 to 18 uA at tt, slow_cold, slow_hot and the crossing, 14 uA at ff_hot and
10 uA at fast_cold, under a third of ib. An error in ib therefore reaches the LNA current about
three times larger. Over 10 mismatch samples of lna_ac the LNA current spreads by 0.36 mA (sigma)
at the crossing and 0.35 mA at fast_cold, against 0.29 and 0.25 mA before. The widened match at
the crossing stayed between -9.22 and -9.05 dB over those samples.

The figures of the present cell are below. LNA current, S11, the cascode margin, NF and stability
come from ``signoff sim`` with the schematic LNA. Conversion gain, front-end tilt and receiver
current come from ``tones`` on the schematic core, through a scratch copy of the deck and
configuration with the core's hierarchical net names, because the drawn core does not yet carry
the LO ports of the coupled switch gates and cannot be extracted. Runs are of 2026-12-20 and 21.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - ff_hot
     - crossing
   * - LNA current (mA), before / after
     - 4.57 / 4.54
     - 3.54 / 3.93
     - 4.47 / 4.10
     - 3.78 / 3.49
     - 4.02 / 4.79
     - 6.28 / 4.20
   * - S11 (dB)
     - -11.96
     - -12.66
     - -12.32
     - -12.35
     - -13.27
     - -10.93
   * - Wide S11 (dB)
     - -10.02
     - -10.57
     - -10.22
     - -10.28
     - -11.05
     - -9.14
   * - Cascode margin (V)
     - 0.156
     - 0.247
     - 0.160
     - 0.206
     - 0.041
     - 0.187
   * - NF at L1 / L2 (dB)
     - 1.22 / 1.07
     - 1.12 / 0.93
     - 1.51 / 1.31
     - 1.14 / 0.99
     -
     -
   * - ``mu_min``
     - 1.053
     - 1.044
     - 1.051
     - 1.050
     -
     -
   * - ``kick_decay``
     - 6.0e-5
     - 3.5e-5
     - 4.8e-6
     - 1.6e-4
     -
     -
   * - Gain L1 / L2 (dB), before
     - 19.95 / 20.21
     - 19.04 / 19.51
     - 18.55 / 19.06
     - 20.70 / 20.80
     -
     -
   * - Gain L1 / L2 (dB), after
     - 19.93 / 20.19
     - 19.34 / 19.78
     - 18.32 / 18.85
     - 20.48 / 20.60
     -
     -
   * - Front-end tilt (dB), before / after
     - +0.22 / +0.22
     - +0.02 / +0.06
     - -0.06 / -0.08
     - +0.46 / +0.43
     -
     -
   * - Receiver current (mA), before / after
     - 10.49 / 10.46
     - 8.31 / 8.70
     - 9.59 / 9.22
     - 10.80 / 10.51
     -
     -

- NF at L1 at slow_hot rose from 1.46 to 1.51 dB with 0.37 mA less current there, just over the
  1.5 dB aim.
- The schematic core gives 2.26 dB more conversion gain at slow_hot than the 16.29 dB of the
  extracted core above. With attempt 3 costing 0.23 dB there, the extracted figure is expected
  near 16.1 dB. It was not run.
- The LNA settles within 0.10% at slow_cold, 0.011% at tt and 0.002% at the crossing (startup,
  schematic). Fault F5 still fails lna_stability, with ``mu_min`` at 0.60 at tt and 0.80 at
  slow_hot (schematic, patch applied to a copy).

LO buffer
---------

Each buffer is two CML stages on a PMOS header. The first stage (0.33 mA at tt, 1.4 kohm loads and
90 fF per side, pole near 0.7 f_LO) gives the second a rounded triangle. The second (0.96 mA,
930 ohm loads) drives the switch gates through the mixer's 2 pF coupling capacitors, and its output
pole sits near 0.9 f_LO. Both buffers take their tails from one reference in the bias block, which
holds V_GS of an L = 1 um device across a replica of the load rppd, so the tail currents follow 1/R
of the loads. Its output, ib_lo, is the tails' gate line of both buffers, which the bias block
clamps to vss in power-down. Each tail is a row of the reference's 16 um by 2 um unit (13 units in
the first stage, 37 in the second). pd opens the header, which is the second off device of every
stack, and whose on-resistance (about 17 ohm) damps the 1 nH bond wire against the 20 pF of
sg13_hv_nmos decoupling behind it. pd drives the header's gate directly, so no inverter is needed.

The table and the notes that follow it describe the buffers as they were before the LO coupling
(each with its own reference, driving the gates directly, commit 9a825a0). The present buffers'
figures are in the section LO coupling and I/Q gain match. The figures below come from ``signoff
sim`` runs on 2026-12-20 with the core extracted and the other blocks as schematics. The gate
fundamental is the 137 f0 line of lo_i_p minus lo_i_n (the Q pair agrees within 0.1%), from the
testbench ``benches/lo_buffer_gates.sp``, which settles for 30 ns and takes the DFT over 20 LO
periods. Through ``signoff sim`` with the core extracted it takes about 90 s at tt. The model
bench's figure (``lo_gate_amplitude_v``) is the mean single-ended amplitude of the four gates.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - Gate fundamental, I pair (V), ``lo_buffer_gates``
     - 0.527
     - 0.513
     - 0.508
     - 0.549
   * - Change from tt
     -
     - -2.8%
     - -3.8%
     - +4.0%
   * - HD3 at the gates, I pair (dB), ``lo_buffer_gates``
     - -23.5
     - -24.1
     - -24.7
     - -22.5
   * - Both buffers' current (mA), ``lo_buffer_gates``
     - 2.49
     - 2.26
     - 2.38
     - 2.64
   * - Conversion gain L1 / L2 (dB), ``tones``
     - 19.54 / 20.40
     - 17.42 / 18.32
     - 16.80 / 17.71
     - 20.99 / 22.01
   * - Receiver current (mA), ``tones``
     - 10.50
     - 7.45
     - 8.52
     - 13.10

At tt the model bench gives 0.263 V of gate amplitude at a mean of 0.790 V, and a residual I/Q
phase error of 1.142 degrees for the L1 tone and -1.089 degrees for the L2 tone from the 2 degree
LO error (1.15 and -1.10 degrees with the earlier 6.59 mA buffers). The tones bench at tt gives
39.42 and 41.11 dB of image rejection and 2.49 mA on vdd_lo.

- A pulse source starts at its low level, so the operating point charged the coupling capacitors
  with a 0.2 V differential offset, and with 20 kohm bias resistors the outputs took about 20 ns
  to recover. Each gate was then biased through 2 kohm from the opposite first-stage output, which
  recovered in 2 ns and cancelled the pair offset (changed again below).
- A hard limiter into a single pole left HD3 near -17 dB. The first stage was given a rounded
  triangle to pass on, and in the 6.59 mA buffers a series rppd into the switch gates added a
  second pole, which brought HD3 to -22 to -24 dB at every corner.
- A near-sinusoidal output cannot swing more than its common-mode drop, so 0.27 V of amplitude at
  under -22 dB HD3 set the output common mode 0.35 V under vdd in the 6.59 mA buffers. Each output
  peaked 0.08 to 0.10 V under vdd, not at vdd.
- With a 0.65 V first-stage swing and an L = 0.35 um mirror, the second tail had only 0.15 to
  0.20 V at slow_cold and the chain lost 15 to 20% of its current. The swing was cut to 0.46 V, the
  second pair widened and the mirror lengthened to 1 um.
- The rppd heads add about 35 ohm um / W at each end, so the first 50 ohm termination measured
  57 ohm. It was shortened to l = 1.65 um.
- The old buffers drew 6.59 mA, because the first stage drove 0.34 pF cmims through 320 ohm loads
  and the second stage drove the gates through 480 ohm loads and a 670 ohm series resistor. The
  gate swing needs about I / (omega C) with the pole near f_LO, so the second stage now drives the
  gates from its own 930 ohm loads at 0.83 mA, and the first stage runs at a quarter of its
  current into 1.4 kohm.
- Each gate was first biased through 2 kohm from the opposite first-stage output, as before. With
  1.4 kohm loads that resistor fed each output with its own inverted input, and the first stage's
  fundamental fell to a third (0.067 V against 0.20 V). The gates now take the outputs' common
  mode through 2 kohm from a 10 kohm divider. The pair offset is no longer cancelled, which a stage
  driven by 0.48 V of differential LO does not need.
- The first reference added ib across a 2 kohm rppd to V_GS. ib falls by a quarter at the slow
  corners and rises at fast_cold, so the gate fundamental ended 8.0% low at slow_cold and 8.3%
  high at fast_cold. With V_GS alone it stays within 4% (the table above).
  An L = 0.13 um sense device overshot the other way (+7% at slow_cold, -7.5% at slow_hot).
- The first decoupling device had its drain on the rail and its gate on vss, which gives junction
  capacitance alone (0.3 pF for the whole array). The supply impedance at the die then rose as
  omega L to 66 ohm at 6.7 GHz. With the gate on the rail the array gives 20 pF, the rail's
  impedance peaks at 2.4 ohm near 630 MHz and the die node's at 22 ohm near 6.3 GHz (ac at tt).
- At 0.248 V of gate amplitude (model bench, tt) the residual phase error was 1.22 degrees for the
  L1 tone, against 1.15 degrees before. Lowering HD3 by more first-stage capacitance or a series
  resistor into the gates (-24 dB instead of -23.5 dB) cost 8 to 9% of swing per dB, and a third
  more output current bought only 0.5 dB. The tail reference was raised by 5% instead, which gave
  0.263 V and 1.142 degrees, so a larger swing at the same shape serves the shared quads better
  than a cleaner but smaller one.
- Image rejection at fast_cold fell from 38.81 and 39.04 dB to 35.99 and 37.05 dB (tones, core
  extracted), and the switches' least output-to-drain voltage there from 0.15 to 0.11 V. The gate
  swing at fast_cold is 0.274 V against 0.307 V before, with HD3 at -22.5 dB, the worst of the four
  corners. Image rejection is a row at tt alone, where it rose to 39.42 and 41.11 dB. The model
  bench was not run at fast_cold, so the phase error there is not known.

Power-down
~~~~~~~~~~

Leakage of vdd_lo in power-down, from an operating point with pd at vdd, both ib lines held at vss
and the LO pins static (hand-run decks of the whole receiver with the core extracted, 2026-12-20).
The rail settles where the header's leakage meets that of the stacks below it, so each stack sees
only 65 to 90 mV.

.. list-table::
   :header-rows: 1

   * - Device, one buffer
     - tt, 1.2 V, 27 C (nA)
     - ff, 1.32 V, 85 C, wcs (nA)
   * - header, the sum of the rows below
     - 3.82
     - 361
   * - second-stage tail (256 um, L 1 um)
     - 2.68
     - 244
   * - first-stage tail (104 um, L 1 um)
     - 1.15
     - 104
   * - reference branches (unit device, PMOS pair)
     - 0.08
     - 8
   * - vdd_lo, both buffers and the LO pads' diodes
     - 7.7
     - 725

Without the header the two tails would see the whole supply, and at ff, 85 C they alone leak
about 8 uA a buffer (360 um at 22.8 nA/um). A 20 ns transient at tt that starts in power-down with
the LO running at its pins draws 8.7 nA from vdd_lo on average over its last 10 ns, so the running
LO draws nothing through the buffers.

Crossed corners
~~~~~~~~~~~~~~~

The testbench ``lo_buffer_gates`` was run once at the six crossings of the section below
(``signoff sim`` with a scratch configuration of those corners, core extracted, 2026-12-20).
Slow transistors ran at 1.08 V and fast ones at 1.32 V unless the name says otherwise.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gate fundamental (V)
     - Change from tt
     - HD3 (dB)
     - Gate mean (V)
     - Both buffers (mA)
   * - ss, -20 C, 1.32 V, wcs
     - 0.517
     - -1.9%
     - -24.1
     - 0.910
     - 2.30
   * - ff, 85 C, 1.08 V, bcs
     - 0.546
     - +3.5%
     - -22.8
     - 0.651
     - 2.85
   * - ss, -20 C, bcs
     - 0.687
     - **+30.2%**
     - -22.2
     - 0.630
     - 2.98
   * - ss, 85 C, bcs
     - 0.689
     - **+30.6%**
     - -22.7
     - 0.600
     - 3.15
   * - ff, -20 C, wcs
     - 0.395
     - **-25.1%**
     - -23.8
     - 0.977
     - 1.95
   * - ff, 85 C, wcs
     - 0.394
     - **-25.3%**
     - -24.3
     - 0.946
     - 2.09

- The swing holds within 4% wherever the transistor and resistor corners go together, as the
  locked corners pair them, but moves by +30% with slow transistors and fast passives and by -25%
  with fast transistors and slow passives. Two effects add there. The bias block's ib follows
  1/R of its own beta-multiplier resistor (60 uA at ss, -20 C, bcs against 43 uA at slow_cold),
  and V_GS of the sense device rises with it (0.586 against 0.543 V). And the output pole moves
  with the load rppd, so I times the magnitude of Z at f_LO goes as R to about the 0.5 power, where 1/R tails
  hold only I times R. This is not mended. The candidate is a sense device fed from its own
  tail current (a self-biased V_GS over R loop, with ib kept for start-up and the pd clamp),
  which takes the bias block's resistor out of the swing.
- The tones bench was then run once at the four crossings where the swing moves most, on the
  merged receiver (``signoff sim`` with a scratch configuration of those corners, core extracted,
  2026-12-20). No row fails there, so the swing is recorded and not kept as a row.

  .. list-table::
     :header-rows: 1

     * - Crossing
       - Gain L1 / L2 (dB)
       - Image rejection L1 / L2 (dB)
       - Switches' least V_DS (V)
       - Receiver (mA)
     * - ff, -20 C, 1.32 V, wcs
       - 18.35 / 18.98
       - 37.08 / 38.19
       - 0.176
       - 9.82
     * - ff, 85 C, 1.32 V, wcs
       - 16.60 / 17.56
       - 34.51 / 35.79
       - 0.136
       - 11.11
     * - ss, -20 C, 1.08 V, bcs
       - 18.03 / 18.14
       - 41.23 / 41.03
       - 0.358
       - 10.01
     * - ss, 85 C, 1.08 V, bcs
       - 17.02 / 17.17
       - 39.84 / 40.16
       - 0.319
       - 11.40

LO coupling and I/Q gain match
------------------------------

The LO buffers drove the switch gates directly, so each gate's DC level was vdd_lo less its
load's drop, and mismatch of the tails, the replica loops and the loads moved it. In the shared
quads a gate's DC level moves its crossings with the neighbouring phases, so the I and Q windows
change width. Over the ten mismatch samples at slow_cold the worst channel fell to 26.95 dB (CI run
on commit 9a825a0), with the Q/I gain ratio at the mixer outputs between 0.924 and 1.039 and the
phase error at 0.6 to 1.3 degrees. Gain error, not phase error, was what mismatch added.

Each LO line now reaches its two switch gates through a cmim coupling capacitor in the mixer, and
all eight gates take one DC level (sw_bias) through equal rppd resistors. sw_bias is one I R drop
under vdd, from a copy of the mixer's reference current, which the bias block clamps to vss in
power-down, so the source then draws nothing.

Two slopes size the rest. Both come from hand-run copies of the tones deck at tt on the schematic
core (the provisional coupling of commit b86ae4a, 1.5 pF and 20 kohm, with the LO buffers as they
were), 2026-12-20, one change a copy:

- A smaller Q coupling capacitor (1.2 pF against 1.5 pF) lowered the Q/I amplitude ratio at the
  gates to 0.9917 and the Q/I gain ratio at the mixer outputs by 0.55% for the L1 tone and 0.48%
  for the L2 tone, a slope of 0.57 to 0.66. The gate phase moved by 0.18 degrees with it.
- A 10 mV source in series with the gate of one switch (xsa_ip), which acts as a 10 mV higher
  threshold, raised the Q/I gain ratio by 2.50% (L1) and 2.38% (L2), about 0.25% per mV at
  0.262 V of single-ended gate amplitude.

The kit gives sg13_lv_nmos a threshold sigma of 3.9 mV um over the square root of the area, which
is 2.04 mV for a 28 um by 0.13 um switch. With eight switches at 0.25% per mV, the switches alone
spread the I/Q gain ratio by about 1.4% at one sigma.

Image rejection over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The row irr_mismatch_worst holds every one of the ten samples at slow_cold to 33 dB. It shares the
tones runs of the locked irr_mismatch, so the receiver's configuration runs 14 tones transients (four
corners and ten samples), as before. Every figure below comes from ``signoff sim`` of the tones bench
at slow_cold with the ten fixed seeds, on the core's folded extraction (2026-12-21). The mismatch
draws follow the instances of the extracted netlist, so a sample of the extracted core is not the
same draw as the sample of the same number on the schematic.

- Attempt 1, the shared LO reference, the 2 pF coupling and the first drawing of the coupling group.
  On the schematic core every sample reached at least 37.05 dB (37.05 to 42.97 dB). On the extracted
  core nine samples gave 41.37 to 51.73 dB and sample 10 gave 31.48 dB, with a Q/I gain ratio of
  0.953 at the mixer outputs and 0.73 degrees of phase error. At the nominal point the extracted
  core had a Q/I amplitude ratio of 0.9877 at the gates (1.0001 on the schematic).
- Attempt 2, the coupling group redrawn so that every I net couples to qp and qn alike (shields in
  the group, equal Metal3 leads from the gate resistors). The extracted I-to-Q coupling of the LO
  lines fell from 2.32 fF to zero and that of the gates from 2.58 fF to 0.02 fF in balance, and the
  gates' amplitude ratio at tt came to 0.9996. The unbalanced coupling had also turned the LO phase
  by about half a degree against the bench's 2 degree error, so the residual phase error at tt rose
  from 0.65 to 1.16 degrees, as the model bench found before the coupling (1.14 degrees). Nine
  samples gave 38.74 to 42.61 dB and sample 10 gave 32.14 dB (Q/I gain ratio 0.963, 1.19 degrees).
  This is the design as built.
- Attempt 3, five more units in each buffer's second tail (42 against 37, 1.09 mA), for more LO
  amplitude. The gate fundamental at tt rose by only 2.6% (0.513 against 0.500 V) and the LO
  buffers drew 2.88 mA from vdd_lo, 2.99 mA with the reference, over the 2.8 mA budget. The phase
  error fell (1.06 degrees in sample 10), but the gain error of sample 10 stayed at 3.7% (Q/I
  0.963), and the sample gave 32.36 dB, with the other nine at 39.07 to 43.85 dB. It was not kept.

The row therefore stays unmet, at 32.14 dB in one sample of ten, and stands in ``signoff/pending``.
The locked irr_mismatch (nine of ten at 26 dB) holds in every attempt with all ten samples.

The budget of I/Q gain error comes from the same ten samples of attempt 1 with the mismatch of one
group of devices turned off in a scratch copy of the extracted netlist (mm_ok = 0 on those
instances):

.. list-table::
   :header-rows: 1

   * - Mismatch left out
     - Worst sample (dB)
     - Spread of the Q/I gain ratio (L1)
   * - none
     - 31.48
     - 0.953 to 1.010
   * - the eight switches
     - 38.95
     - 0.985 to 0.995
   * - the four mixer loads
     - 30.98
     - 0.953 to 1.010
   * - both filters' rsil and cmim units
     - 31.18
     - 0.953 to 1.009

The switches' thresholds set the spread. Without their mismatch the Q/I gain ratio stays within
0.5% of its nominal value, and sample 10's 4.7% falls to 1.3%. The loads, the filters and the LO
amplitude ratio (within 1% over the samples, slope 0.6) add little. The switches' share follows the
slope above (0.25% per mV of one switch's threshold at 0.26 V of gate amplitude) and the kit's
2.04 mV of threshold sigma. It scales with the threshold sigma over the gate amplitude, and the gate
amplitude follows the LO buffers' current over the gate capacitance, of which the switches are
about three fifths and the wiring two fifths. A larger switch therefore gains little: twice the
area halves the variance but, at the same LO current, lowers the amplitude by about a fifth (a
hand estimate from the buffer's output pole, not simulated).
Reaching 33 dB in a sample with 1.2 degrees of phase error needs the Q/I gain error under 3.9%,
which the switches alone exceed in one sample of ten at about 1.4% at one sigma.

Shared LO reference
~~~~~~~~~~~~~~~~~~~

The buffers' tails now mirror one reference in the bias block, so the loop's own mismatch moves both
buffers alike. With that alone and the old 8 um by 1 um tail units, the Q/I amplitude ratio at the
gates still spanned 0.996 to 1.015 over the ten samples at slow_cold (``lo_buffer_gates``, schematic
core, 2026-12-20). Four times the load area changed nothing (1.014 in the worst sample). The error
came from the first stage's amplitude and passed through one for one, and tail units of four times
the area (16 um by 2 um) brought the ratio to 0.995 to 1.009. A wider pair, a longer pair or larger
loads in the first stage each left it unchanged. The ten samples of the present buffers give 1.0096,
0.9989, 0.9922, 1.0044, 0.9980, 1.0009, 1.0024, 0.9974, 1.0039 and 0.9978 (same bench and core,
2026-12-21), which is within 1% in every sample, but only by 0.04% in the first.

- A larger second-stage load bought little swing (+1.2% with 1.1 kohm) and a wider second pair lost
  2%, because at the low peak the conducting device sits at the edge of triode (tail node 0.34 V,
  output minimum 0.48 V at tt). The tail current sets the swing, so the second stage has 37 units
  (0.96 mA) against 32. With 38 units the LO took 2.797 mA, at the limit of 2.8 mA.
- A 60 fF first-stage capacitor gave 8% more amplitude, but HD3 rose to -21.2 dB and the residual
  phase error to 1.34 degrees. A stronger first stage (16 and 34 units at the same current) gave 9%
  more amplitude and -25 dB of HD3, but 1.31 degrees of phase error, and was not taken.
- vdd_bias has no header, so with the reference on it the leakage of vdd_bias at ff_hot rose from
  2.76 to 3.36 uA.
- xmgb is 1 um by 0.13 um, so sw_bias spreads by 34 mV at one sigma over the ten samples (gate mean
  0.708 to 0.810 V, schematic core). The spread is common to all eight gates and moves no crossing,
  and the transconductor and switches kept their headroom in every sample.

Both buffers draw 2.64 mA from vdd_lo at tt, and the reference 0.11 mA from vdd_bias, 2.75 mA
in all. The gate fundamental (I pair, differential, ``lo_buffer_gates``, schematic core,
2026-12-21) over the locked corners and the six crossings:

.. list-table::
   :header-rows: 1

   * - Corner
     - Fundamental (V)
     - Change from tt
     - HD3 (dB)
     - Gate mean (V)
     - vdd_lo (mA)
   * - tt
     - 0.5695
     -
     - -23.0
     - 0.792
     - 2.638
   * - slow_cold
     - 0.5797
     - +1.8%
     - -24.2
     - 0.771
     - 2.382
   * - slow_hot
     - 0.5528
     - -2.9%
     - -25.6
     - 0.720
     - 2.497
   * - fast_cold
     - 0.5851
     - +2.7%
     - -21.3
     - 0.848
     - 2.800
   * - ss, -20 C, 1.32 V, wcs
     - 0.5880
     - +3.3%
     - -23.9
     - 0.947
     - 2.445
   * - ff, 85 C, 1.08 V, bcs
     - 0.5499
     - -3.5%
     - -20.3
     - 0.625
     - 3.036
   * - ss, -20 C, bcs
     - 0.7303
     - **+28.2%**
     - -21.4
     - 0.731
     - 3.084
   * - ss, 85 C, bcs
     - 0.7072
     - **+24.2%**
     - -20.9
     - 0.680
     - 3.173
   * - ff, -20 C, wcs
     - 0.4480
     - **-21.3%**
     - -23.7
     - 0.893
     - 2.082
   * - ff, 85 C, wcs
     - 0.4338
     - **-23.8%**
     - -24.7
     - 0.840
     - 2.248

The locked corners hold within 3.5%. The crossings where transistor and resistor corners go
opposite ways still move by +28% and -24% (R4.4), because the bias block's own resistor sets the
reference current, and that is not mended. No row fails there.

Mixer
-----

- A wider transconductor (72 um) gave only 0.4 dB more conversion gain at slow_cold, because its
  gate capacitance cost front-end gain. The mixer kept its sizes apart from the bleed change above,
  and the gain at slow_cold came from the flatter reference instead (+2.1 dB there from 17% more
  current in every block).

Crossed corners
---------------

Each block's shortest bench (startup for the bias, lna_ac and lna_noise for the LNA, tones for the LO
buffers, the mixer and the filters) was run once at six crossings that the specification's ranges
allow beyond the locked four, through ``signoff sim`` with a crossing configuration of its own, on
the schematic with the core's old wire-load estimates (before the filters were rewritten in drawn
units and the core was drawn). Slow transistors ran at 1.08 V and fast ones at 1.32 V unless the
name says otherwise; hbt follows res. Each cell gives the figure before the repairs of the bias and
the LNA, then after.

.. list-table::
   :header-rows: 1

   * - Crossing
     - S11 (dB)
     - NF L1 / L2 (dB)
     - bleed margin (V)
     - gain L1 / L2 (dB)
     - rejection L1 / L2 (dB)
     - tilt (dB)
     - supply (mA)
   * - ss, -20 C, 1.32 V, wcs
     - -11.07, -12.91
     - 1.09/0.95, 0.97/0.84
     - 0.042, 0.087
     - 20.19/20.86, 21.82/22.42
     - 39.75/40.81, 41.70/42.33
     - -0.09, 0.04
     - 10.01, 12.35
   * - ff, 85 C, 1.08 V, bcs
     - -10.76, -11.46
     - 1.20/1.11, 1.16/1.06
     - **-0.032**, 0.092
     - 21.48/22.18, 21.35/21.98
     - 39.98/40.45, 40.43/41.01
     - -0.07, 0.03
     - 17.73, 18.01
   * - ss, -20 C, bcs
     - -10.72, -12.07
     - 1.13/1.01, 0.97/0.85
     - 0.025, 0.082
     - 19.21/19.39, 21.24/21.44
     - 39.79/39.67, 41.14/40.76
     - 0.43, 0.45
     - 10.23, 13.60
   * - ss, 85 C, bcs
     - -10.15, -11.18
     - 1.27/1.20, 1.23/1.14
     - **-0.092**, 0.037
     - 21.15/21.31, 20.79/21.00
     - 40.34/40.47, 40.46/40.82
     - 0.41, 0.40
     - 15.52, 15.76
   * - ff, -20 C, wcs
     - -10.48, -12.03
     - 1.01/0.87, 0.92/0.79
     - 0.059, 0.106
     - 20.75/21.66, 22.19/23.06
     - 39.31/40.53, 40.82/41.13
     - -0.29, -0.14
     - 11.54, 14.11
   * - ff, 85 C, wcs
     - **-9.86**, -11.21
     - 1.18/1.06, 1.16/1.04
     - 0.090, 0.090
     - 21.57/23.08, 21.38/22.55
     - 37.24/39.69, 38.29/39.98
     - **-0.79**, -0.44
     - 16.52, 15.74

- No locked row failed at any crossing, before or after. Two blocks stopped working as designed: the
  bleed sink left saturation at two crossings, and the LNA cascode fell into triode at fast
  transistors with slow passives at 85 C (S11 1.0 dB from its limit, tilt -0.79 dB). Both are mended
  (see Bias and LNA above), and both cases are kept as rows of ``signoff/crossings.toml``, which CI
  runs: S11 and the cascode headroom at ff/wcs/85 C, the bleed headroom and bias settling at
  ss/bcs/85 C.
- Start-up settled within 0.06% at every crossing after the repairs.
- The LNA in its package, with its decoupling, the cascode gate from pd and Ls at 2.0 nH, was run
  once at the six crossings with lna_ac, lna_noise and lna_stability (hand-run decks on
  2026-12-20, schematic core). No row failed and nothing needed mending. S11 stays at -11.07 dB or
  lower over both bands, and the widened band's worst is -9.19 dB (ss, 85 C, bcs). NF is at most
  1.42 dB, ``mu_min`` at least 1.042 and ``kick_decay`` under 1e-4. The cascode keeps 12 mV over its
  saturation voltage at ff, 85 C, wcs and 23 mV at ff, 85 C, 1.08 V, bcs. The tone difference
  reaches -0.503 dB at ff, 85 C, wcs (-0.427 dB through ``signoff sim`` with the extracted core).

Layout of the mixer
-------------------

- The Metal5 tab of the bleed capacitor stopped partway through its Via4 cuts (M5.c1). The tab now
  covers the whole cut box.
- The ntap's Metal1 ends 0.06 um inside its strip, so the tie vias had no end cap (V1.c1). Each tie
  via has its own Metal1 pad.
- The transconductor drain risers and the switch tail drops met between the two drain lines (M2.b,
  V2.b). The transconductor drains land on their own collector lines and join over Metal4.
- The first LVS run shorted drain_a to drain_b, because both nets' Metal4 jumpers stood at the same x.
  Each net has its own x.
- The first extraction showed 14 fF between i_p and q_p (6.5 fF differential), which alone would have
  held image rejection near 38 dB. Every output and LO line now runs between two vss shields, with I
  and Q at the same mean height, and the differential I-to-Q coupling is 0.45 fF.
- Each transconductor drain first carried 75 to 95 fF of wiring, because the tails crossed the output
  lines and every strip was strapped over its full height. The bleed row moved beside the switch row
  over the drain lines, the LO and output lines moved above the switches, only the end of each strip
  is strapped and the drain lines are spaced wider. Each drain now carries about 30 fF, twice the
  15 fF estimate that the schematic had.
- Once the switch row moved up, its active lay more than 20 um from a substrate tie (LU.b). A ptap
  strip runs under the row.
- With two-finger switches the gate-tap column fell outside the poly bar and left the gates floating.
  The bar's Metal1 is widened over the tap column. The first version of that widening picked the
  nearest bar by centre distance, which for a long row was the end dummy's, and shorted vdd to
  ibleed. It now picks the bar that contains the column.

Integration
-----------

- The first whole-circuit runs left out the 40 fF line loads on the four LO nets, which the LO
  buffer's second pole was designed with. The top level now carries them. In the sign-off runs on
  2026-12-19 this moved image rejection at tt from 39.9 and 40.2 dB to 40.4 and 41.1 dB, and
  conversion gain by up to -0.46 dB (slow_cold).
- Every bench now places the die in ``benches/package.sp``. Lg moved out of the top level onto the
  board, because the RF bond wire sits between it and the pad, and the top level's RF port is the
  pad (rf_pad). In the package, with the blocks as they were, the tones bench at tt gave 19.41 and
  20.25 dB of gain and 39.47 and 41.17 dB of image rejection (``signoff sim``, core extracted,
  2026-12-20), against 19.05 and 19.54 dB and 39.88 and 40.90 dB without it.
- The board decoupling was first a plain 100 nF with 0.5 nH of ESL across the bench's ideal source.
  That loop has no loss, so the 1 us supply ramp left it ringing at 22 MHz, and at 6 us every
  source still read 7 to 11 mA of ring, which the startup bench took as 2200 to 3800% of settling
  error. The capacitor now has 50 mohm of ESR, which damps the loop within about 20 ns, and
  bias_settle read 0.0066% at tt again (``signoff sim``, 2026-12-20). The power_down bench reads each
  supply in its bond wire as well.
- The mixer's supply on the die first had no decoupling, because the drawn core keeps its layout.
  The bond wire alone gave about 18 ohm at 2 f_LO, rising to 120 ohm at 10 GHz (.ac at tt, schematic
  core). The top level now carries 100 pF of thick-oxide MOS beside the core, damped as in the LNA,
  and the supply peaks at 6.6 ohm near 525 MHz.
- The ten fixed-seed mismatch runs at slow_cold gave a worst run of 26.95 dB and a second of
  28.10 dB (CI run of 2026-12-20, commit 44ffc10, core extracted), against 30.56 dB before the LO
  buffers, the LNA and the package changed. Every run still reaches 26 dB, so irr_mismatch holds,
  with under 1 dB on its worst run. The LO buffers now run their pairs at a fifth of their former
  width (12 and 28 um against 64 and 120 um), so their offsets are larger against the swing. We have
  not run a mismatch sweep of the buffers alone, so that cause is not confirmed.
- The thick-oxide decoupling needs the kit's cornerMOShv library, which signoff loads but the
  hand-run decks did not. Every deck now loads it.

Measurement
-----------

- The first CI run with the package, the power-down and the modes configuration took 32 minutes
  on 8 cores. The startup, lna_stability and lna_ac benches ran on the default solver, which the
  extracted core's capacitor-held resistor nets slow about sevenfold, as in the tones bench. With
  KLU they took 20, 16 and 5 s at tt against 148, 120 and 60 s, and gave the same figures to four
  digits (bias_settle 0.0082%, mu_min 1.0474, S11 -12.00 dB; ``signoff sim``, 2026-12-20).
  lna_noise keeps the default solver, because KLU breaks .noise.
- The frequency plan's step parameter (``step`` in ``benches/lo_stimulus.sp``) was first shadowed
  by the compression sweep's own ``step`` (its window spacing), because ngspice keeps a parameter's
  last definition for every use. The sweep's LO then ran at 68 kHz and its plot showed compression
  at -50 dBm. The sweep's spacing is now ``slot``, and the plan's step is ``plan_step``, a name that
  no deck is likely to take for itself.
- signoff hands a row's condition over as a number, so the plan reached the tones bench's post
  script as ``3.0`` and the script first refused it. It now takes any whole number.
- ``rusage totaltime`` prints nothing in ngspice-45, so the first sign-off runs of the tones bench
  failed in the post script with "no analysis time". The deck now uses ``rusage time``.
- A port that carries neither tone gave 0/0 in the image rejection. The spectrum code now stops
  with an error on such a port, so a miswired deck cannot pass as a number.
- The compression deck first set the tone EMF from sqrt(R P) instead of sqrt(2 R P), so every
  level ran 3 dB under its label and the first sign-off run reported -32.6 dBm. The gain at its
  lowest level (18.4 dB) disagreed with the tones bench (21.4 dB) at the same input, which showed
  the slip. With the EMF fixed the two agree to 0.001 dB.
- The single-tone compression staircase first held seven windows (a shared -50 dBm reference, then
  each tone alone at -34, -30 and -26 dBm) after 100 ns of settling. With a 5 ps step limit it took
  557 s at tt on the schematic, and 354 s with 10 ps (every gain within 0.015 dB). With the core
  extracted it would have taken about 21 minutes. The extracted core's gain settles within 0.005 dB
  in 30 ns (tones waveform at tt, windows started from 10 to 100 ns), so the staircase now settles for
  30 ns and holds five windows (each tone alone at -32 and -28 dBm), with reltol 1e-3 and a 20 ps
  step limit. On the extracted core at tt this took 453 s for -30.68 dBm, against 624 s for
  -30.70 dBm with a 10 ps limit.
- The extracted core names its devices by number, so a deck cannot name the switches whose current
  shows the compressing stage. The compression bench is a command that reads the corner's netlist
  and finds every switch finger by its gate on an LO net and its source or drain on a
  transconductor drain.
- The first extracted compression run read a least quad current of about 1e-15 A in every window.
  The extraction writes some fingers with drain and source swapped, and the search gave those a
  negative sign, but PSP reports ids in its own forward frame, so the signed sum cancelled. The
  fingers' ids are now summed as they are.

Layout of the filters and the core
----------------------------------

- With unshielded phase wiring, neighbouring phases coupled by up to 27 fF in a pattern that is not
  the same for every pair of neighbours, and the extracted filter alone fell to 44 dB of sequence
  rejection. Every phase wire now runs between vss shields on the buses, in the capacitor channels
  and on the resistor tracks, at minimum width. The shields cost about 0.15 dB of gain.
- The IF port lines were first drawn inside the filter's height, where the filter's own shields
  cross the output bus, and shorted to vss. The outputs now leave from the bus ends, below and above
  the filter.
- Once the filter grew taller than the IF load, the load's vss line reached vss only through the
  substrate, which LVS flagged. A metal strap joins it to the vss spine.
- The dummy IF load's own wiring loaded the b and d outputs, so the output node showed an I-to-Q
  difference of -5.7 fF. The port lines run 9 um past the spine, which brings it to -0.06 fF.
- The core came out at 0.079 mm2 against the plan's 0.04 mm2. It is set by the 175 um wide mixer,
  the two filters stacked 86 um tall each with their shields, and the IF load's 77.6 um rppd.
- The cmim units first stood on a 14 um pitch, so the 13.57 um Metal5 plates of neighbouring units
  faced each other 0.43 um apart along their whole side. M5.f asks 0.6 um beside a line wider than
  10 um over a run of more than 10 um. The units stand on a 14.2 um pitch, 0.63 um between the
  largest plates. signoff's drc, which runs the kit's KLayout deck, does not report this rule here:
  the deck passed the 0.43 um gaps in deep and in flat mode. ``make rules`` checks Mn.f and LU.b
  as the design rules word them on every drawn block with ``layout/rules.py``. It reports
  each of the 36 gaps of the 14 um drawing, once from each plate, and nothing in the drawing now.

Extracted core
--------------

- The first extracted tones run at tt had not finished after 20 minutes. Each rsil segment's body
  comes out of the extraction as a net held only by coupling capacitors (174 such nets, which
  signoff ties to ground through 1e15 ohm), and ngspice's default sparse solver slowed about
  sevenfold on them: a 10 ns slice took 150 s against 22 s with those nets removed and 20 s with
  KLU and every capacitor kept. The transient benches set ``klu``. The noise bench keeps the
  default solver, because KLU breaks .noise.
- With KLU one extracted tones run took 446 s at tt with a 5 ps step limit, against the 3 minute
  budget. A 10 ps limit took 299 s and moved gain by 0.014 dB and rejection by 0.01 dB, so the
  tones bench runs at 10 ps.
- Extraction costs about 1.9 dB of conversion gain at tt (21.80 to 19.91 dB at L1) and at slow_cold
  (18.89 to 16.89 dB), mostly from about 120 fF of wiring on each mixer output and 70 fF on each
  filter node. The flatter bias reference had raised the schematic gain enough that 2.89 dB of
  margin remains at slow_cold.
- Magic writes one device a finger and one a decoupling unit, and the core with its own decoupling
  came out with 438 devices. ``layout/merge_fingers.py`` folds the fingers of each transistor back
  into one instance of summed width with ng set to the finger count, as the schematic writes it,
  and the identical decoupling units into one instance with m, which leaves 276 devices (most of
  them rsil segments and cmim units, which keep one instance a unit). One tones transient at tt,
  plan 1, on one thread took 310 s on Magic's netlist and 143 s on the folded one; plan 3, whose
  window is twice as long, took 260 s on the folded one (``signoff sim``, 2026-12-21, with other
  runs sharing the machine). The folded netlist gave 0.31 dB more conversion gain at L1 (18.19
  against 17.88 dB) and the same image rejection within 0.5 dB. The kit's MOS model takes the
  fingers' count into its geometry terms, so a device written with ng is not the same as ng
  devices written alone. The folded form is the one the schematic uses.

Core drawn with its LO coupling
-------------------------------

The coupling capacitors sit in a 2 x 2 group over the mixer's upper rail, I on one diagonal and Q
on the other, each switch-gate riser climbing between grounded risers to its capacitor over a Metal5
stub of the same length. The gate resistors form one row with a dummy at each end, and the
gate-bias source sits beside them. The decoupling cell sits left of the mixer, two rows of 45
thick-oxide fingers with gate bars at both ends under a grid of cmim. Each row stands in three
groups of 15 fingers between 0.5 um ptap columns, so that no part of the 100 um fingers lies more
than 20 um from a substrate tie (LU.b); the tie rails above and below each row reach only the
fingers' ends. signoff's drc does not report that rule for these rows (see Layout of the filters
and the core). The core measures 121,119 um2
(LVS run of ``signoff/core.toml`` in the CI run of 2026-12-24, commit eaffd3f), against an aim of
0.13 mm2.

- A fifth of the decoupling was first kept as MOS units on the supply. The model puts about 35 ohm
  in series with every MOS instance, so with about 18 units that branch would have kept 2 to 6 ohm
  in series at 1 to 3 GHz (hand estimate). The direct fifth is 20 pF of cmim instead, over the MOS
  array. With the rsil left at 3.5 ohm, the 90 MOS units' own 1.3 ohm over-damped the branch, and
  the peak moved to 662 MHz (6.08 ohm). An rsil of 6.5 um (2.3 ohm) restored the curve: 5.96 ohm
  at 550 MHz against 6.07 ohm for the old network in the same scratch .ac deck (tt, schematic core,
  in the package).
- DRC: one large via stack at the rsil's supply pad made arrays of more than three by three cuts
  (V1.b1 to V4.b1), the gate-riser stubs began at the riser centre and left the Via4 without an end
  cap (M5.c1), and the Via1 row of the decoupling's tie rail ran to the end of its Metal1 (V1.c1).
  Each was redrawn.
- The first coupling group left 2.32 fF between the I and Q LO lines and 2.58 fF of unbalanced
  coupling between the gates, which put the Q gates' LO amplitude 1.2% under the I gates' at tt.
  The group was redrawn with vss lines between the stub levels and between the rows of plates, a
  Metal5 cover over the risers along the lower row, and the gate resistors' leads as Metal3 lines
  of equal length between grounded lines. A first redraw fed the rows through tabs on the plates'
  inner edges, which balanced the coupling but left the upper row's nets 2.5 to 3.7 fF heavier.
  Grounded Metal2 columns between the resistors' taps cut their coupling but added 2 to 5 fF to each
  gate and took the phase-caps difference at the gates to 1.41 fF, so the leads were moved to
  Metal3. Metal5 lines beside the plates' edges did not shield the inner risers from the lower
  plates in Magic's model, so the cover was added. ``make phase-caps`` prints the balance.

Model
-----

- The first front-end deck gave its sweep limits as brace expressions inside ``.control``, which
  ngspice does not evaluate ("Frequency of 0 is invalid"). The model decks give the frequencies as
  numbers.
- ``ac lin 2`` from the L2 tone to the L1 tone returns one point in ngspice-45, so the L1 values were
  read out of range. The model's sweeps use three points (L2, the midpoint, L1).
- ``wrdata all`` after a .noise with per-device contributions writes a header that cannot be split,
  because some of the kit's noise vectors have spaces in their names. The model bench names the
  device totals that it writes, which are the core's transistors.
- The first LNA noise figure from the model's front-end deck read 3.6 dB at tt against 0.95 dB from
  ``lna_noise``, because the tones stimulus's 50 ohm source is noisy at the circuit's temperature and
  its noise was counted as the circuit's. The model takes the source's own noise out at that
  temperature and holds the rest against 290 K, which gives 0.94 and 1.07 dB (L2, L1).
- The first mixer noise estimates set the LO pins to the DC level of each quarter of the LO period,
  but the LO buffers are AC coupled, so every .noise run had all four switch gates at the same
  level and each drain's current split four ways. The four states gave the same port noise to the
  last digit, which showed the slip. The model bench now holds the switch-gate nets themselves, each
  through 50 ohm with noisy=0, at the mean and LO amplitude that its mixer transient found at the
  gates. At tt the core transistors' port noise at L1 is 0.7 dB under the earlier figure.
- The first whole model bench at tt (2026-12-20, extracted core) took about 14.5 minutes on one
  thread: 249 and 272 s for the two mixer transients and 258 s for the tones transient, with 40 and
  50 ns of settling, reltol 1e-4 and a 10 ps limit. Its agreement was 0.26 dB (model 41.64 and
  42.95 dB, transistors 41.45 and 42.69 dB). The three transients now settle for 30, 30 and 40 ns
  with reltol 1e-3 and a 20 ps limit, as the compression staircase does. At tt that took the mixer
  transient at 92 degrees from 249 to 113 s and moved the rejection that the model finds from it by
  0.19 dB at L1 and 0.05 dB at L2. The tones transient took 123 s and gave 41.26 and 42.70 dB,
  against 41.50 and 42.78 dB from the tones bench with 100 ns, reltol 1e-4 and 10 ps.

- With the LO buffers at a third of their current, two of the four frozen LO states of the mixer
  noise estimate (the driven pair held below its mean) took 5 and 6 minutes each at tt against
  14 s for the others, and the whole model bench 18 minutes. The operating point found the
  extracted core's resistor-body nets singular and fell into gmin stepping. ``model_noise.sp`` now
  sets ``rshunt=1e12``, which took the same deck from 329 s to 2.4 s and moved every device's
  output noise by under 1e-4 of itself (hand-run copy of the tt run's deck, 2026-12-20).

Compression point
-----------------

The stretch row p1db (at least -28 dBm at tt, one tone at a time) was missed at -30.68 dBm on the
extracted core. Figures below come from ``signoff sim`` runs on 2026-12-20 and name their netlist.

- A probed copy of the compression deck (schematic core, tt, L1 tone alone) showed where the chain
  compresses. Against each stage's own gain at -50 dBm, at -32 and -28 dBm the LNA output fell by
  0.03 and 0.09 dB, the transconductor gate by 0.04 and 0.12 dB, the transconductor drain current by
  0.19 and 0.53 dB, one quad's current by 0.46 and 1.39 dB and the IF port by 0.60 and 1.87 dB. The
  quads starved first: at tt the transconductor carried 1.50 mA a side and the bleed 0.93 mA, which
  left the quads 0.575 mA, and with 0.098 A of quad current per volt of V_emf/2 they cut off above
  5.8 mV (-34.7 dBm). A one-sided clip takes 1 dB off the fundamental at 1.5 times its onset, which
  predicts -31.2 dBm against the -30.7 dBm measured. The transconductor added about a third of the
  drop at -28 dBm, because its drain swung 0.55 V peak to peak and reached triode at the tone's peak.
- Gain times compression point is 1.5 I_Q Z_IF H, with Z_IF the transimpedance from one side's quad
  current to the I outputs at the IF and H the filter's transfer. With the loads alone setting Z_IF
  the product is fixed by the loads' DC drop, one for one against gain. Here both filters' inputs
  and the output capacitors set most of Z_IF (174 ohm against 1146 ohm for the 1.8 kohm loads alone),
  so a lower load with more quad current at the same drop raises the clip level by the full current
  ratio and costs little gain. The cost is the switches' V_GS, which rises with their current and
  lowers the shared drains, taking V_DS from the transconductor.
- Attempt 1 (schematic, dropped): bleed 8:1 (64 um) and 1 kohm loads (l 7.5 um), so the quads carry
  0.99 mA a side at tt. The drop at -28 dBm fell from 1.87 to 0.90 dB for 1.4 dB of gain at tt and
  1.7 to 1.9 dB at slow_hot (17.33 and 17.80 dB). The 16 um switches now ran at 1.7 times their
  current density, the shared drains fell from 0.39 to 0.34 V at tt, and the transconductor became
  the stage that compresses (its drain reached 0.185 V at the -28 dBm peak); gm_vds_min_v fell by
  47 mV at slow_hot. Dropped because it gave up the transconductor's headroom. A first point at 10:1
  with l 8.5 um left 0.99 dB of drop at -28 dBm, too close to the row.
- Attempt 2 (extracted, kept): attempt 1 with 28 um switches (four 7 um fingers), which restores
  their current density and the drains' DC level and cuts the drains' RF swing to 11.0 times V_emf/2.
  Every change is a size that ``layout/core.py`` reads from ``circuits/mixer.sp``, so ``make layout``
  draws it; DRC is clean, LVS matches and the core measures 77908 um2. On the extracted core the
  conversion gain fell by 0.6 to 1.1 dB at the four corners (least 15.84 dB, L1 at slow_hot), image
  rejection at tt fell to 39.88 and 40.90 dB, supply current at tt stayed at 14.61 mA, and
  gm_vds_min_v and switch_vds_min_v stayed within 15 mV of their earlier values or rose.
- The compression bench's knee levels were -32 and -28 dBm, and with attempt 2 the drop at -28 dBm
  stays under 1 dB (0.70 dB), so the bench printed -28 dBm as a bound with ``ip1db_reached = 0``. The
  levels are now -30 and -26 dBm, which bracket the point: -27.13 dBm at tt on the extracted core,
  with 0.40 and 1.24 dB of drop at L1 and 0.39 and 1.23 dB at L2. The least quad current over a
  window is 0.74 mA at -50 dBm, 0.13 mA at -30 dBm and 0.004 mA at -26 dBm.
- The wider switches load each LO buffer's band-limiting output pole with 24 fF more gate, and the
  residual I/Q phase error of the 2 degree LO error rose from 0.94 to 1.15 degrees at tt (model
  bench), which accounts for the 1.6 dB of image rejection given up.

Bias block drawn
----------------

``layout/bias.py`` draws the block in five rows of islands, each with its gate bars below it. Supply
strips and gate taps drop to Metal3 lines in the band under the row, and every other strip rises to
the band over it. In each band the rising lines lie below the dropping ones, so no riser from one
row meets a riser from the next. Every line reaches a Metal4 column of its own net. The columns
stand over the right end of the rows, which use no Metal4, and the ports are labelled on them at
the top edge. From the bottom up the rows are:

- the small NMOS (the LO reference unit and sense device, the start-up devices and the power-down
  clamps), followed by the resistors: ``xr_ref``, the four rsil segments of ``xr_ref_sil`` and the
  six rppd segments of ``xrlo_replica``, each chain with a shorted dummy segment at both ends, then
  ``xr_cascode``. The start-up pull-up and the power-down PMOS end the row in an n-well of their
  own;
- the beta multiplier: a two-finger shorted dummy, eight unit fingers, the four diode fingers,
  eight unit fingers and another dummy, all 8 um by 2 um, so the units' centroid is the diode's.
  The two bleed cascodes end the row;
- the bleed sink and its replica, finger pairs sharing a drain in the order ABBA with a shorted
  dummy finger at each end;
- two PMOS output rows, each with 36 finger pairs sharing a drain in the order diode, mirror, LNA,
  mixer, LO, replica and back, three times, with a shorted dummy finger at each end. Every copy has
  six pairs in each row, centred on the row. The LO loop's PMOS pair ends the lower row.

The LO reference unit ``xmlo_unit`` is one 16 um by 2 um finger with its gate along y, as the kit's
PCell draws it. A tie strip runs along the top of each row and of the small PMOS well. It is joined
on Metal1 to the first strip of the row, which is on the row's supply and drops to the band below,
so the bands carry no supply line for the ties. The 5.4 pF loop capacitor ``xclo_loop`` lies over
the lower NMOS rows on Metal5 and TopMetal1, and its top plate lands on the ib_lo column.

The circuit file is written as drawn. The four rsil segments are 21.75 um long, because one 91 um
segment gives 1243 ohm and four 22.6 um segments 1289 ohm, about 9 ohm a head (hand-run .op at tt,
2026-12-21). The six rppd segments are 24.77 um for the same 19.4 kohm. The first cut took 7.7 ohm
a head from a comparison of unequal total lengths, and its 21.89 um segments lowered the beta
multiplier's branch from 55.52 to 55.17 uA (``bias_settle``, tt, schematic, 2026-12-21). The
21.75 um segments give 55.51 uA, and the LO tails 2.579 mA against 2.578 mA before. The pull-up
``xmpullup`` went from 0.15 um by 10 um to 0.3 um by 20 um (same W/L). The kit's PCell draws a
finger under 0.3 um with contact heads wider than the channel, and the gate bar would then sit
0.065 um from the active. The wire loads of the block's outputs moved to ``circuits/duoband.sp`` as
``xw_ib_lna``, ``xw_ib_mix``, ``xw_ib_bleed`` and ``xw_ib_lo``, on the same nets with the same values.

Layout failures that we met, each with its fix:

- LVS shorted ib_lo to every column to its right. The cap's landing sat beyond the bus and was
  joined to the ib_lo column on Metal4 across the others. The landing now sits on the ib_lo column.
- DRC M1.d. The Via1 landing on a 0.3 um wide device left 0.087 um2 of Metal1, so the strip's Metal1
  is widened to 0.32 um over such devices.
- DRC LU.a and LU.b. With a tie only at each row's left end, diffusion lay up to 60 um from a tie. A
  tie strip now runs along the top of every row.
- DRC M2.b. A net that rose from one row and dropped to the next first shared one line, so risers
  of the two rows met on it 0.17 um apart. Rising and dropping lines are now separate and join at
  the bus.

The block measures 14,776 um2, 119.9 um by 123.3 um (LVS run of ``signoff/bias.toml``,
2026-12-21), which is 1.5% under the 0.015 mm2 aim. The bleed row (50 fingers of 2 um) sets the
width, and the bands of lines take about a third of the height. Magic's netlist has 288 devices,
which ``layout/merge_fingers.py`` folds into 48. The four units fold into one device, and the end
dummies fold into one shorted device of each type.

The area came down in steps, each ending SIGNOFF PASS with the same devices, matching and row
figure (``signoff run signoff/bias.toml -j 2``, 2026-12-21):

.. list-table::
   :header-rows: 1

   * - Floorplan
     - Area (um2)
   * - Small PMOS in a row of their own, cascodes in the bleed row, bus right of the rows
     - 26,719
   * - Start-up and power-down PMOS at the end of the upper output row, a tie at each row's left
       end, top ties to a supply line in the band over the row
     - 17,267
   * - Start-up and power-down PMOS moved into their own well in the small NMOS row
     - 15,736
   * - Left ties dropped, since the top strips already hold every diffusion within 20 um of a tie
     - 15,352
   * - Top ties joined to the row's first strip on Metal1, taking one supply line out of five bands
     - 14,776

In the 17,267 um2 floorplan the 20 um pull-up made the upper output row 133 um wide, against
123 um for the bleed row. A narrower block would need the bleed row split in two, with a row and a
band more, which was not tried.

The block's own row, ``bias_settle`` in ``signoff/bias.toml``, runs ``benches/bias_settle.sp``. The
bench holds the bias block alone with a 1 us supply ramp and pd low. Each output drives a voltage
source at the level its block gives it in the receiver at tt (ib_lna 0.447 V, ib_mix 0.629 V,
ib_bleed 0.578 V, from a schematic ``startup`` run), and ib_lo drives both buffers' tails as one
1600 um by 2 um device with its drain at 0.3 V. The worst output current error at 6 us against
30 us was 0.00015% at tt on the extracted block, against a limit of 5%, and the start-up device
carried 0.08 nA. ``signoff run signoff/bias.toml -j 2`` ended SIGNOFF PASS in 32 s (2026-12-21),
and in 34 s on the 14,776 um2 floorplan with the same figure.

The receiver's rows that the block bears on held with the final circuit file (``signoff sim``, core
extracted, 2026-12-21):

- tones at tt with the bias on its schematic gave 18.40 and 18.77 dB of gain, 40.00 and 40.32 dB of
  image rejection and 10.60 mA. At slow_cold it gave 17.83 and 18.37 dB, 41.74 and 42.07 dB and
  8.87 mA.
- tones at tt with the bias extracted (a scratch copy of ``signoff/duoband.toml`` with the block's
  merged extraction) gave the same figures within 0.001 dB and 0.01 mA. Its transient took 266 s on
  one thread against 269 s with the bias on its schematic.
- With the bias extracted at tt, ``startup`` gave a settling error of 0.015% and 88 mV of bleed sink
  margin, and ``power_down`` gave 0.243 uA in power-down, 0.033% for wake_settle and 0.021% for
  restart_settle.
- bleed_sink_headroom at x_slowmos_fastrc_hot is 38.9 mV with the bias on its schematic and on its
  extraction, against 36.0 mV for the circuit file before it was drawn.

On the 14,776 um2 floorplan we ran the receiver with every block extracted (``signoff sim`` of
``signoff/duoband.toml``, tt, one thread, 2026-12-21). ``tones`` met every row with the same figures
as on the 17,267 um2 floorplan: 17.76 and 18.25 dB of gain, 38.34 and 39.74 dB of image rejection
and 10.56 mA. ``startup`` gave a settling error of 0.00074% (0.00083% before) and 88.0 mV of bleed
sink margin, as before.

The planted faults F1 and F4 were shown on patched scratch copies, each drawn with ``make layout``
and extracted with LVS matching (2026-12-21):

- F1 (start-up gate on vdd) raised ``bias_settle`` from 0.00015% to 22.4% at tt on the extracted
  block. The start-up device carried 20.8 uA of the diode branch's 92.8 uA. In the receiver with
  the patched block extracted, the ``startup`` bench's figure was 22.4%.
- F4 (start-up gating left out) raised the bias block's own supply current in power-down from
  0.099 uA to 21.8 uA at tt on the extracted block (a hand-run deck with pd high, averaged over 9 to
  10 us). In the receiver with the patched block extracted, pd_current was 21.9 uA.

F1's patch changes only ``circuits/bias.sp``, because ``layout/bias.py`` takes every net as well as
every size from that file. F4's patch also takes the clamp out of the script's device list. Both
patches still apply to the 14,776 um2 floorplan. On patched copies of it, F1 raised ``bias_settle``
to 22.44%, and the block under F4 passed DRC and LVS (``signoff run signoff/bias.toml``,
2026-12-21). F4's power-down current was not measured again.

Layout of the LNA
-----------------

``layout/lna.py`` reads every size from ``circuits/lna.sp`` and writes ``build/gds/lna.gds``. Ls,
Lload, the pad and the ESD pair stay in the top level.

- The input device (80 fingers of 12.5 um) and the cascode (60 fingers) are one row each, the
  cascode centred over the input device. Every finger is fed from a poly bar above and below its row,
  each bar under 1.2 um of Metal1 with via stacks at both its ends, and the two ends of the input
  device's bars are joined on Metal3 columns. The left column is the gate line. It runs down to the
  gate feed resistor and over to the DC block on about 8 um of Metal5.
- The input device's sources drop onto a Metal2 and Metal3 strap under the row (the ``src`` port,
  which leaves the block to Ls), its drains and the cascode's sources meet on a Metal2 strap between
  the rows, and the cascode's drains rise onto the ``out`` strap. The de-Q resistor stands on that
  strap with its upper head as ``tank``. A substrate tie runs under the mid strap.
- The bias diode stands in the input device's row, in its orientation and at the same height, right
  of the row's gate column, with xmshunt and xrtrack beside it. The divider (the 96 um rhigh upper
  leg and six 110 um rppd segments joined head to head, written as drawn) stands at the right edge.
  The pull-up (12 fingers of 25 um) sits over the bias devices in its own well with ties above and
  below, the pull-down beside it, and both share the ``pd`` bar.
- The DC block is two 50 um cmim units one over the other, because the kit allows 5625 um2 a MIM.
  Their bottom plates are the gate and their top plates the pad.
- The decoupling is three arrays of 300 um2 one-finger sg13_hv_nmos units (100 um by 3 um) between
  ptap rails, gate bars at both ends: the damped 60 units in two rows on the left, the cascode
  gate's 15 and the supply's 15 one over the other on the right. Each row stands in groups of at
  most 10 fingers between 0.5 um ptap columns, so that every part of the active lies within 20 um
  of a substrate tie (LU.b). The damping rsil stands over the
  cascode row, above the ib line, and vdd rises on Metal5 over the right-hand arrays' gate columns.

Gate resistance of the fingers. The extraction holds capacitance only, so it is estimated by hand.
The kit's silicided poly is 7 ohm/sq, and a 12.5 um by 0.13 um finger is 96 squares, 673 ohm end to
end. Fed at both ends, a distributed finger acts as a twelfth of that, 56 ohm, and the 80 fingers
of the input device in parallel give R_g = 0.70 ohm (contacts not counted). R_g sits in series with
the source in the matched loop, so it adds 4kT R_g against the 4kT 50 ohm of the source, and F
rises by R_g / 50 = 0.014.

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic, tt
     - With R_g
     - Schematic, slow_hot
     - With R_g (0.83 ohm at 85 C)
   * - nf_l1 (at most 5 dB)
     - 1.215 dB
     - 1.261 dB
     - 1.505 dB
     - 1.556 dB
   * - nf_l2 (at most 5 dB)
     - 1.075 dB
     - 1.122 dB
     - 1.321 dB
     - 1.374 dB

The NF figures come from ``signoff sim`` of lna_noise on the schematic LNA, 2026-12-21. The
cascode's 60 fingers give 0.93 ohm on a gate held to vss by 19 pF, which adds nothing to note.

Decoupling in larger units. The 534 units of 50 um2 became 90 units of 300 um2 (15 on the cascode
gate, 15 direct, 60 damped). The model puts more resistance in series with a 100 um finger: the
cascode gate's 15 units measure 6.0 ohm in series against 0.44 ohm for the 89 old units, with
5.8 ohm of reactance at 1.4 GHz (hand-run deck, tt). The rows that the decoupling is for still hold,
and a little better, because the extra loss damps the supply loop (``signoff sim``, schematic LNA in
the package, 2026-12-21):

.. list-table::
   :header-rows: 1

   * - Row
     - Old units, tt
     - New units, four corners
     - New units, drawn LNA, four corners
   * - lna_stability (at least 1)
     - 1.0525
     - 1.0829 to 1.0904
     - 1.0323 to 1.0461
   * - lna_kick (at most 0.1)
     - 6.1e-5
     - 1.9e-6 to 5.4e-5
     - 5.5e-6 to 2.4e-5

The drawn-LNA column simulates the merged extraction through a scratch copy of
``signoff/duoband.toml`` with the LNA listed as a drawn cell, with the extracted core.

Layout failures met:

- DRC first gave V2.b1, V3.b1 and V4.b1 on the straps and the gate line's via stacks: a cut array of
  more than three rows and three columns needs wider spacing. ``stack`` in ``layout/lna.py`` keeps
  every array within three rows or three columns and draws the metals over the whole box.
- MIM.g: the 82 um square DC block is over the kit's 5625 um2 a MIM. It is two units, written as
  drawn.
- LU.a: the pull-up's 25 um fingers had a well tie at one end only, 26 um from the far end. It now
  has ties above and below. LU.b: the cascode row and the pull-down were over 20 um from a substrate
  tie. A ptap strip now runs under the mid strap and another beside the pull-down.
- V1.c1: the outer source columns of the pull-up put Via1 at the end of the well tie's Metal1, which
  is now widened over the tie.
- LU.b, not reported by signoff's drc: with ties only on the rails above and below each decoupling
  row, the middle 60 um of every 100 um finger lay more than 20 um from a tie. ``decap_rows`` in
  ``layout/kit.py`` splits such rows into groups between ptap columns, for the core's decoupling
  too. ``layout/rules.py`` finds 4 places in the LNA and 2 in the core on the earlier drawing, and
  none now.
- LVS shorted casc to vss with the first, 1 um wide tie columns. The wider damped array pushed the
  right-hand arrays 6.4 um right, and the cascode array's first rail put its vss via stack (Metal2
  to Metal5) on the casc riser at x = 117.8 um. The columns are 0.5 um wide, which leaves the stack
  1.4 um clear of the riser.

Match on the drawn LNA. With the 10 pF DC block of the schematic, the block's own row read
-8.40 dB at tt (lna_match, Magic's netlist, 2026-12-21), against -10.97 dB on the schematic. The
gate holds 99 fF to vss in the extraction (about half of it the DC block's bottom plates, the rest
the bars and the gate line), and Magic's 80 single fingers carry 1.13 pF of gate capacitance against
1.07 pF for the one 80-finger instance of the schematic (hand-run deck, tt, V_GS 0.45 V). The match
centre of the LNA alone moved from 1.44 to 1.31 GHz.

- Turning the DC block round, with its top plates on the gate, moved the bottom plates' 50 fF to the
  pad and gave -8.23 dB. Dropped.
- The DC block is now 7.5 pF (two 50 um units). The block's row reads -9.16 dB, and in the package
  the receiver's s11 and s11_wide rows hold on the schematic and on the folded netlist:

.. list-table::
   :header-rows: 1

   * - Row (four corners)
     - Schematic LNA, 10 pF
     - Schematic LNA, 7.5 pF
     - Drawn LNA, 7.5 pF, folded
   * - s11 (at most -9 dB)
     - -12.09 to -12.68 dB
     - -11.01 to -11.63 dB
     - -10.61 to -11.40 dB
   * - s11_wide (at most -9 dB)
     - -10.10 to -10.58 dB
     - -9.25 to -9.76 dB
     - -10.14 to -10.71 dB

The package figures come from ``signoff sim`` of lna_ac on 2026-12-21, the drawn LNA through a
scratch copy of the bench without the cascode-headroom probe, which names a device inside the LNA.

Merged extraction. ``make extracted`` folds Magic's 258 devices of the LNA into 26. The first fold
kept Magic's ``pre_layout=0`` on the folded instance, and with ng set the model then drops gate
fringe that Magic gives only through its single-finger devices: the input device fell to 0.74 pF
of gate capacitance, and in the package S11 reached -6.88 dB at tt with 1.0 dB of tilt between the
tones (lna_ac, merged LNA, 10 pF, 2026-12-21). A folded instance of several fingers now takes the
model's default, as the schematic does, which gives 1.07 pF, and a single finger keeps Magic's
value. The change reaches the core's merged netlist as well (438 devices into 276).

The receiver's tones rows hold with the new LNA, on the extracted core with the new fold
(``signoff sim`` of tones, 2026-12-21):

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic LNA, tt
     - Schematic LNA, slow_cold
     - Drawn LNA, tt
     - Drawn LNA, slow_cold
   * - gain_l1_db, gain_l2_db
     - 18.24, 18.53
     - 17.67, 18.12
     - 18.05, 18.56
     - 17.48, 18.16
   * - irr_min_db
     - 42.20
     - 41.94
     - 41.99
     - 41.72
   * - idd_ma
     - 10.58
     - 8.81
     - 10.58
     - 8.81

With the drawn LNA the tones run took 278 s of transient at tt and 258 s at slow_cold on one
thread, against 261 s and 257 s with the schematic LNA.

The block's own configuration, ``signoff/lna.toml``, ends SIGNOFF PASS: DRC clean, LVS matched,
and lna_s11 (the worst S11 from 1227.6 to 1575.42 MHz of the drawn LNA alone, with Lg and its bond
wire, Ls, Lload, the pad and the ESD pair, ideal supplies and 57.1 uA into ``ib``, the bias block's
output at tt in a schematic run of the receiver) at -9.16 dB against -9 dB (tt, Magic's netlist,
2026-12-21). The run takes 42 s with -j 2. The LNA measures 56,952 um2 in the LVS run (172.2 um by
330.7 um; CI run of 2026-12-24, commit eaffd3f), 14% over the 0.05 mm2 aim. The three decoupling
arrays take about 0.036 mm2 of it, of which the substrate-tie columns and their gaps take about
0.0016 mm2.

Compacting the floorplan. The first drawing measured 57,910 um2 (167.5 um by 345.7 um, LVS run of
``signoff/lna.toml``, 2026-12-21). The arrays stood above y = 136 um because the damping rsil sat
under them, and the vdd riser ran 2 um outside the right-hand arrays. The rsil now stands over the
cascode row, above the ib line on Metal5, so the arrays start at 121 um, 2.6 um above the divider's
upper heads, and vdd rises over the arrays' own gate columns. The devices, rows, ties and gate
feed are as before. The gate net's wiring is unchanged in the extraction (84.1 fF to vss and
8.5 fF to the pad), and lna_s11 still reads -9.16 dB.

Moving the two 15-unit arrays into the space over the input and cascode rows does not pay. That
space is about 43 um wide between the rows' gate columns and 70 um high under the arrays, and each
array is 58 um by 106 um. With both arrays out of the top band, the damped array's two rows would
still set the height. The cell height is the two 105 um array rows over the tallest part of the
lower band, which is the 110 um divider segments, with the 103 um DC block next. Reaching 0.05 mm2
needs that band lower, for example the two MIM units side by side and the divider laid across the
cell. That moves the gate line, so the match must then be checked again. It has not been tried.

The receiver with every block extracted gives the same figures before and after the change
(``signoff sim`` of tones at tt, no mismatch samples, one thread, 2026-12-21):

.. list-table::
   :header-rows: 1

   * - Figure
     - 57,910 um2 LNA
     - 54,504 um2 LNA
   * - gain_l1_db, gain_l2_db
     - 17.76, 18.25
     - 17.76, 18.25
   * - irr_l1_db, irr_l2_db
     - 38.34, 39.74
     - 38.34, 39.74
   * - idd_ma
     - 10.56
     - 10.56

Under F5 (``tests/faults/f5_lna_decoupling_left_out.patch``), which leaves the three arrays and the
damping resistor out of both ``circuits/lna.sp`` and ``layout/lna.py``, the patched copy draws
cleanly, LVS matches at 16,936 um2 (the same outline with either floorplan), and lna_stability's
``mu_min`` falls to 0.594 at tt and 0.700 at slow_cold on the schematic LNA, and to 0.622 and 0.723
on the drawn LNA (``signoff sim``, 2026-12-21).

LO buffer drawn
---------------

The buffer is one cell, ``layout/lo_buffer.py``, placed twice in the top level. Every size comes
from ``circuits/lo_buffer.sp``. The cell measures 14,842 um2, 132 um by 112 um (LVS run of
``signoff/lo_buffer.toml``, 2026-12-21), against an aim of 0.012 mm2. The decoupling (two rows of
27 thick-oxide fingers, 123 um by 50 um) and the tail row (124 um by 16 um) set its width, and they
with the pairs, loads and rail strip between them set its height. The floorplan below replaced a
first one of 20,104 um2 (see "Compacting the buffer").

Floorplan and matching, from the bottom up:

- Both tails share one row of 50 fingers of the reference's 16 um by 2 um unit, upright (W along
  y), which is the orientation the reference's unit in the bias block must share, with a shorted
  dummy finger at each end. The
  strips alternate drain and vss from a drain at each end, so every inner drain strip serves two
  fingers of one tail and each odd count takes one end strip. xmtail1's six inner drain strips are
  placed symmetrically about the middle of the row (strips 2, 4, 5, 20, 21 and 23 of the 24 inner
  ones). The gates take ib from a bar under the row, tapped at every inner drain, and the vss
  strips drop to the tied rail below.
- Each pair is one row of finger pairs that share a drain, in the order A B B A, with a dummy
  finger on the tail net at each end. The first pair has 4 + 4 fingers of 3 um and the second
  8 + 8 of 3.5 um. The circuit went from 3 and 7 fingers to 4 and 8 at the same W and L, because
  two devices in one common-centroid row need an even count each. The gates are fed from bars under
  the rows, the tails reach the pairs' sources on their own lines, and substrate ties under each
  pair hold LU.b.
- Each pair's two loads stand over it between two dummies tied to the rail. The pairs and loads
  sit at the right end, beside the out_p and out_n pins. The outputs leave on 1 um Metal3 lines
  between vss shields, 0.55 um away, and carry 11 to 12 fF of drawn wiring a side.
- The cm and bias resistors lie along x in two rows in the band over the tail lines, left of the
  first-stage caps, each row rbias then rcm (p row below, n row above and 1.5 um to the left). The
  mid_cm heads are joined on Metal1 between the rows, each rcm's far head drops on Metal4 to its
  upper mid line, and each rbias's far head drops on Metal2 to its gate line.
- The two 1 pF coupling caps stand side by side over the left end of the decoupling, n then p. The
  in_p and in_n pins are their TopMetal1 plates, and each bottom plate drops on Metal5 at its inner
  edge to its gate line, so the inputs stay on the far side of the cell from the outputs. The
  terminations lie under their caps in the band, their vss heads strapped on Metal4 to the left
  spine and their other heads rising to the top plates on TopMetal1.
- The header stands left of the first-stage caps in its own well. The rail strip runs over all of
  them, and the decoupling cell sits over it across the full width, with its gates on a Metal3
  column dropped into the strip and its vss on a Metal4 column at the left edge down to the lower
  rail, which is also the spine for the terminations.

Layout failures met:

- DRC: the termination pads' via stacks and the spines' Via3 over the rail made arrays of more than
  three by three cuts (V1.b1 to V3.b1), the well tie's Via1 ran to the end of its Metal1 (V1.c1),
  and the pair rows stood more than 20 um from a substrate tie (LU.b). The stacks were cut to two by
  two, each tie column got its own Metal1, and a ptap strip was placed under each pair, tied on
  Metal4 to the lower output shield.
- The first drawing put the pairs in the middle of the tail row and the output pins at the far
  right. The mid nets carried 37 to 41 fF of wiring and the outputs 35 fF, and the gate fundamental
  fell from 0.511 to 0.441 V (``lo_buffer_gates`` at tt with the buffer extracted, against the
  same run on the buffer's schematic, both with an older extraction of the core). The pairs, loads
  and cm resistors were moved next to the output pins, which brought the wiring to 30 to 32 fF on
  the mid nets and 18 fF on the outputs, and the fundamental to 0.464 V against 0.501 V.
- The rest of the loss was the first stage's pole. xcmid was 90 fF, so with the mid nets' wiring it
  was cut to 60 fF, which keeps about 90 fF on each mid node in the drawn buffer. The extracted
  buffer then gives 0.501 V, the schematic buffer's figure before the change, with HD3 at
  -25.7 dB. The schematic alone now reads 0.618 V and -20.8 dB, because it lacks that wiring.
- Last, the outputs were widened from 0.5 um lines 0.3 um from their shields to 1 um lines 0.55 um
  from them, which took their wiring from 18 to 14 and 15 fF. The wider group raised the top
  shield into the Metal3 of the cm resistors' upper heads (M3.b), so the resistor column now
  starts high enough for those heads to clear it.
- The build/ copy of the core's extraction predated the core's second coupling group (I-to-Q
  balance 2.58 fF against 0.02 fF), which put the Q/I ratio at 0.988. ``make extracted`` was rerun
  before any figure below.

The decoupling keeps its 54 one-finger units, and the folded extraction keeps them as one-finger
units with m (three instances of m = 51, 2 and 1, which differ in the diffusion areas that Magic
gives the edge units). A hand-run .ac deck of the 54 units with their gates at 1.2 V (tt) gives
18.6 pF with 0.81 ohm in series, flat from 0.1 to 10 GHz, against 6 ohm of reactance at f_LO.
``layout/merge_fingers.py`` folds the buffer's 164 extracted devices into 32 without a change.

The buffer's own row, ``lo_drive`` in ``signoff/lo_buffer.toml``, drives one buffer from ideal 50
ohm LO sources as in plan 1, with ideal supplies, ib at the bias block's typical 0.318 V, and on
each output 49 fF of line, the 2 pF coupling cap, 61 fF of the core's gate wiring, two 28 um by 0.13
um switch gates with their sources and drains held at their typical levels, and the 20 kohm gate
resistor to 0.792 V (``benches/lo_buffer_drive.sp``). The bench reads 0.906 times the receiver at
tt, most likely because it holds the switches' sources still, where in the receiver the shared
sources follow the LO (not checked). The receiver has no limit on the LO amplitude, so the row takes
the least amplitude that keeps gain_l1 and gain_l2 at 14 dB at slow_cold. With the second tail cut
to 15 and 11 units in scratch copies (``tones`` and ``lo_buffer_gates`` at slow_cold, extracted
core, the buffer as a schematic, 2026-12-21), the gain follows the gate fundamental as below.

.. list-table::
   :header-rows: 1

   * - Second tail
     - Gate fundamental (mV)
     - gain_l1 / gain_l2 (dB)
   * - 37 units
     - 539.4
     - 17.99 / 18.54
   * - 15 units
     - 271.1
     - 15.20 / 15.69
   * - 11 units
     - 207.5
     - 13.63 / 14.09

gain_l1 reaches 14 dB at 221 mV, interpolated in dB between the last two points (slope 0.68 dB
of gain per dB of amplitude there, against 0.47 between the first two). The drawn buffer's
amplitude at slow_cold is 0.995 times its tt figure in the receiver, so the row's limit is 202 mV
in the bench at tt. ``signoff run signoff/lo_buffer.toml -j 2`` ended SIGNOFF PASS in 64 s with the
row at 457.3 mV (518.7 mV on the buffer's schematic) on the first floorplan, and at 463.7 mV on the
present one, in 60 s.

The buffer's figures in the receiver (``lo_buffer_gates`` and ``tones``, 2026-12-21) follow. The
schematic receiver ran ``lo_buffer_gates`` from a scratch copy with the gates' hierarchical names,
because the bench probes the extracted core's flat names, and the extracted runs add the buffer's
folded extraction to a scratch copy of ``signoff/duoband.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, schematic receiver
     - tt, core and buffer extracted
     - slow_cold, core and buffer extracted
   * - Gate fundamental I / Q (V)
     - 0.6180 / 0.6180
     - 0.5047 / 0.5045
     - 0.5024 / 0.5022
   * - Q/I amplitude ratio
     - 1.0000
     - 0.9996
     - 0.9995
   * - HD3 at the gates, I pair (dB)
     - -20.8
     - -25.6
     - -26.1
   * - Gate mean (V)
     - 0.792
     - 0.791
     - 0.769
   * - Both buffers' current (mA)
     - 2.636
     - 2.639
     - 2.385
   * - Conversion gain L1 / L2 (dB)
     -
     - 18.33 / 18.70
     - 17.72 / 18.26
   * - Image rejection L1 / L2 (dB)
     -
     - 39.70 / 40.00
     - 41.28 / 41.58

With the core extracted and the buffer as a schematic, ``tones`` gives 18.60 and 18.99 dB of gain
and 40.16 and 40.40 dB of image rejection at tt, and 17.99 and 18.54 dB and 41.96 and 42.28 dB at
slow_cold. Every row of the tones bench is met in all four runs.

Compacting the buffer
~~~~~~~~~~~~~~~~~~~~~

The first floorplan measured 20,104 um2, 179 um by 112 um. The input column stood at the left edge
with the n cap, the terminations and the p cap stacked 67 um high, the cm and bias resistors stood
upright in a column right of the tail row, and the decoupling sat right of the input column. Over
most of its length the band between the tail lines and the rail strip held only the header and the
first-stage caps. Two moves in ``layout/lo_buffer.py`` alone brought the cell down, with the same
devices, rows, dummies and shields:

- The coupling caps moved over the left end of the decoupling and the terminations under them,
  which brought the tail row and the decoupling to the left edge (16,508 um2, 147 um by 112 um).
- The cm and bias resistors were laid along x in the band, which took their column off the right
  end (14,842 um2, 132 um by 112 um).

Both steps passed ``signoff run signoff/lo_buffer.toml`` at the first attempt (DRC clean, LVS
match). The MIM caps sit over the decoupling's Metal1 and Metal2 only, clear of its Metal5 via
stacks at the left edge. The moves shortened the gate, mid and output lines, and the folded
extraction shows less wiring on every signal net of the buffer except the inputs, which the caps'
new surroundings load with about 3 fF more against their 50 ohm terminations.

.. list-table::
   :header-rows: 1

   * - Net
     - First floorplan (fF)
     - Present floorplan (fF)
   * - gate_p / gate_n
     - 47.5 / 56.7
     - 43.0 / 50.8
   * - mid_p / mid_n
     - 32.2 / 30.7
     - 27.9 / 29.3
   * - out_p / out_n
     - 14.0 / 14.9
     - 11.2 / 12.1
   * - in_p / in_n
     - 9.5 / 9.8
     - 12.5 / 12.4

The receiver's figures at tt with every block extracted (``signoff sim signoff/duoband.toml``, one
thread, no mismatch samples, 2026-12-21) follow, with the buffer's own row.

.. list-table::
   :header-rows: 1

   * - Figure
     - First floorplan
     - Present floorplan
   * - Area (um2), LVS run
     - 20,104
     - 14,842
   * - lo_drive (mV), ``lo_buffer_drive``
     - 457.4
     - 463.7
   * - Gate fundamental I / Q (V), ``lo_buffer_gates``
     - 0.4550 / 0.4548
     - 0.4615 / 0.4612
   * - Q/I amplitude ratio, ``lo_buffer_gates``
     - 0.99951
     - 0.99952
   * - HD3 at the gates, I pair (dB), ``lo_buffer_gates``
     - -26.30
     - -26.19
   * - Conversion gain L1 / L2 (dB), ``tones``
     - 17.76 / 18.25
     - 17.80 / 18.29
   * - Image rejection L1 / L2 (dB), ``tones``
     - 38.34 / 39.74
     - 38.43 / 39.84
   * - Supply current (mA), ``tones``
     - 10.56
     - 10.56

Every row of the tones bench is met in both runs.

The mid nodes lost 1 to 4 fF of wiring, so the first stage's pole moved up a little, which
accounts for the slightly larger and slightly less filtered gate swing. xcmid was left at 60 fF.

The cell is still 24 % over its aim. Its width is now the decoupling's and the tail row's, and its
height is the stack of tail row, lines, pairs, loads, rail strip and decoupling. Reaching the aim
would take a decoupling row off the full width into the band, which needs the header, the
first-stage caps and the loads moved, and was not tried.

Receiver with every block drawn
-------------------------------

Every receiver configuration now simulates the folded extraction of all four drawn blocks. We ran
the locked rows' benches once on that netlist and once on a scratch copy of
``signoff/duoband.toml`` that keeps the core extracted and the LNA, LO buffers and bias as their
circuit files (``signoff sim``, no mismatch samples, 2026-12-21, both on the same circuit files).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic blocks
     - Every block extracted
   * - gain_l1 / gain_l2 (dB)
     - tt
     - 18.42 / 18.71
     - 17.80 / 18.29
   * - gain_l1 / gain_l2 (dB)
     - slow_hot (least)
     - 16.66 / 17.21
     - 15.86 / 16.64
   * - irr_l1 / irr_l2 (dB)
     - tt
     - 39.50 / 40.46
     - 38.43 / 39.84
   * - irr, least over four corners (dB)
     - 
     - 38.52 (fast_cold)
     - 37.67 (slow_hot)
   * - s11, worst over four corners (dB)
     - 
     - -11.06 (tt)
     - -10.64 (slow_hot)
   * - s11_wide at tt (dB)
     - tt
     - -9.27
     - -10.14
   * - nf_l1 / nf_l2, worst (dB)
     - slow_hot
     - 1.50 / 1.32
     - 1.62 / 1.33
   * - supply current (mA)
     - tt
     - 10.60
     - 10.56
   * - irr_mismatch_worst, ten samples (dB)
     - slow_cold
     - 32.97 (sample 3)
     - 32.97 (sample 6)
   * - tones transient (s)
     - tt
     - 243
     - 347

The gain falls by 0.4 to 0.8 dB, most of it from the LO buffers: with every block extracted the
gates see 0.46 V of fundamental (``lo_buffer_gates`` at tt), against 0.62 V on the all-schematic
receiver. Image rejection falls about 1 dB with the lower LO
amplitude. The drawn LNA's input wiring moves the match down in frequency, which helps the widened
band and costs the upper band a little. The two transient times were taken with other runs on the
machine and are a ratio, not a budget. On one thread, with seven other runs on eight cores, the
tones transient with every block extracted took 306 s at plan 1 and 436 s at plan 3 (tt,
2026-12-21).

Every bench of the receiver configurations ran once on the all-extracted netlist at tt before CI
(``signoff sim``, 2026-12-21): tones at plans 1 and 3, lna_ac, lna_noise, lna_stability, startup,
lo_buffer_gates, compression and model from ``signoff/duoband.toml``, and power_down and pd_lo from
``signoff/modes.toml``. The benches that probe devices inside the bias and the LNA found them by
their nets (``duoband/probes.py``), and every figure came out within the rows.

The ten mismatch samples give a different worst sample on each netlist. A seed draws one value a
device in netlist order, so folding the blocks' extractions reorders the draws. The spread is the
same, and its worst lands 0.03 dB under the 33 dB row in both netlists (``signoff/pending``).

The substrate-tie columns of the decoupling rows (see Layout of the LNA) changed no device but
renumbered the core's devices in its folded extraction once more. With the same seeds the worst
sample now reads 31.68 dB (sample 6, Q/I gain ratio 0.960 and 1.28 degrees of phase error for the
L1 port), and the other nine 33.20 to 41.82 dB (CI run of 2026-12-24, commit eaffd3f). Ten samples
fix the worst of ten only loosely; the row stays unmet in ``signoff/pending``.

Folding the fingers of a multi-finger device with ``pre_layout=0`` cut the LNA input device's gate
capacitance by a third (0.73 pF folded against 1.12 pF as Magic's 80 single fingers, hand-run ac at
tt, V_GS 0.45 V). The model's gate capacitance depends on ng at a fixed width, and with its
default ``pre_layout`` the folded device reads 1.06 pF, as the schematic does, so
``layout/merge_fingers.py`` gives every folded device the model's default. This changed the core's
folded netlist too. With schematic blocks the receiver's image rejection at tt reads 39.50 dB,
against 40.00 dB in the CI run of commit f8352c1, which also predates the drawn circuit files of
the LNA and the LO buffer.

The model bench's transients stopped on "timestep too small" at the die's vss node at slow_cold once
every block was extracted (the mixer run with the 92 degree LO at 94 ns, and the tones run at 19 ns,
both with reltol 1e-3; CI run of commit 1cb821c, then ``signoff sim``). We ran the failing mixer
deck by hand with five changes: reltol 1e-4 passed in 192 s, reltol 2e-4 in 164 s, a 10 ps step
limit in 167 s and looser abstol and vntol in 159 s, while gmin 1e-11 failed as before. Both model
decks now run at reltol 2e-4. Its 164 s compare with 132 s that reltol 1e-3 took to reach 94 ns of
the 128 ns run.

The first CI run with every block drawn (commit 1cb821c) took 32.6 minutes on 8 cores, over the
30-minute budget. The three new configurations add about 2,000 s of single-thread DRC and a
buffer transient, and the receiver's compression and model benches waited for the fourteen tones
runs before they started, so the machine idled through the last minutes while one fault's tones run
finished. The build now draws the blocks side by side beside the tests (67 s of set-up against
about 3.7 minutes), and the receiver's configuration may start three runs a core, so those benches
start with the tones runs. The CI run of commit 43b8d3a took 26.0 minutes.
