Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and got only the
specification and the plan. They worked concrete cases by hand. Every finding was fixed in the plan
and built into the first circuits. The table gives each failing case, its severity, the fix, and the
test or run that now covers it. A pending key names a part that is not built yet; it stands in
``signoff/pending`` until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With no DC block, the 0 V source and Lg's resistance pull the LNA gate through its bias
       resistor to about 5 mV, so the LNA carries no current.
     - blocks gain, S11 and NF
     - A cmim DC block from the pad to the gate inside ``lna``, gate bias through a large rppd.
       Its reactance is taken out of Lg.
     - ``lna_ac``, ``lna_noise`` and ``tones`` at every corner. ``tones`` prints ``idd_lna_ma``.
   * - DR2
     - With the pad and ESD on the antenna side of Lg, R_in falls to 36 to 38 ohm and S11 at
       1575.42 MHz reaches -5 to -7 dB on silicon.
     - blocks S11 on silicon
     - ``duoband.sp`` orders the path rf_in, Lg, pad with ESD, DC block, gate. The match is sized
       there.
     - ``lna_ac`` (row ``s11``) at every corner
   * - DR3
     - The input loop gives the L1 tone 2.15 dB less gate voltage than the L2 tone, which moves
       both image rejections by as much and which a model without it misses.
     - blocks model agreement, costs irr_l1 2 dB
     - The LNA load tank is centred above the band, so the two front-end gains stay within
       0.5 dB. The model takes the front-end gain of each tone from an .ac at the same corner.
     - ``tones`` prints ``fe_gain_l1_db``, ``fe_gain_l2_db`` and ``fe_tilt_db`` at every corner.
       The model bench takes each tone's front-end gain from its own .ac at every corner and prints
       it; row ``model_agreement``.
   * - DR4
     - A limiting CML LO lets two adjacent phases share the current for most of each quarter,
       so 1.0 to 1.6 degrees of the 2 degree LO error remain.
     - degrades margin, can block irr_l1
     - The last CML stage has an output pole near f_LO, so the switch gates see near-sinusoids.
     - ``tones`` rows ``irr_l1`` and ``irr_l2`` at tt with the bench's 92 degree LO. The model
       bench's mixer transients at 92 and 90 degrees print each tone's I/Q phase error at every
       corner (0.94 and -0.89 degrees of the 2 at tt), and ``make plots`` draws the switch-gate
       waveform for the datasheet.
   * - DR5
     - With the transconductor drains 0.8 V under the CML high level, a conducting switch needs
       0.5 V where 0.1 V was allotted.
     - blocks the mixer bias
     - Saturated switches, drains one switch V_GS under vdd_lo, load drop at most 0.4 V.
     - rows ``gain_l1`` and ``gain_l2`` at slow_cold; ``tones`` prints ``gm_vds_min_v``, the
       transconductor's smallest V_DS over the window.
   * - DR6
     - Comparing each current at 6 us with itself at 30 us scores 0% for a start-up that never
       lets go.
     - blocks the meaning of bias_settle
     - ``settle_error_pct`` also counts the start-up device current at 30 us as a share of its
       branch, and a block under a tenth of its typical current as 100%. F1 plants a start-up
       held on.
     - ``startup`` (row ``bias_settle``) at every corner; fault F1
   * - DR7
     - One capacitor unit at 0.66 of its size leaks 1.1% and irr_l1 still passes, and the model
       read only unit values.
     - a planted fault that moves the model is missing
     - F2 gives the first-stage resistor on the path to if1_p the third stage's segment count, as
       the plan now states (this review first proposed one capacitor's units). The model reads each
       polyphase element from the netlist.
     - F2 in ``signoff/duoband.toml`` (``build = "make layout"``, fails ``spec:irr_l1``; 24.46 dB at
       tt on the patched, extracted core in the CI run of 2026-12-20);
       ``test_f2_stage_copy_slip_moves_the_model``
   * - DR8
     - Sizing the input at the S11 bound (Q_in 3.04) gives -8.1 dB at the process corners.
     - blocks S11 at slow and fast corners
     - Input Q at most 2.4, aiming at -10 dB at every corner.
     - ``lna_ac`` (row ``s11``) at all four corners
   * - DR9
     - Lg's series resistance at 85 C costs 0.40 dB of NF, not 0.25 dB.
     - degrades NF margin
     - 0.45 dB budgeted for Lg.
     - ``lna_noise`` (rows ``nf_l1`` and ``nf_l2``) at slow_hot
   * - DR10
     - At 5 minutes a tones run, CI takes about 68 minutes on 2 cores.
     - CI can exceed its 30 minute aim
     - One tones run takes at most 3 minutes, F2 aims at irr_l1 at tt alone, compression uses
       few levels at tt.
     - ``tones`` prints ``tran_seconds`` with every run

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - An LO-side phase error changes sign between a tone above the LO and one below it, and an
       IF-side delay does not. With a 1 degree LO residual and a 0.5 degree lag from 8 fF of
       extracted wiring on each Q output, the L2 tone sees 1.5 degrees (35.7 dB at the L1 port)
       and the L1 tone 0.5 degrees (39.2 dB at the L2 port). A model fed one tone's phase error
       misses one channel by 3.5 dB once the core is drawn.
     - blocks model agreement after layout
     - The model bench runs the mixer block transient with both tones at once, takes each tone's
       I/Q pair at its own IF bin, and uses the L2 tone's I/Q errors for the L1 port's rejection and
       the L1 tone's for the L2 port's.
     - row ``model_agreement`` at every corner; ``test_each_port_takes_the_other_tones_error``

Review of the first circuit
---------------------------

The first circuit was reviewed from its netlists, the sign-off figures at every corner and mismatch
sample, and the waveforms of a probe run at tt (-30 dBm at L1, 2 degree LO error). Every finding is
fixed in the circuits or the benches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC1
     - Compression was measured with both tones at once. Two equal tones compress each other about
       4.8 dB earlier than one, so -35.3 dBm was not the input 1 dB compression point. At -30 dBm
       the transconductor drain swung from 0.25 to 0.68 V, because the signal current exceeded the
       quad's DC current.
     - misstates the stretch row
     - The compression bench drives one tone at a time in a level staircase (both tones at -50 dBm
       as the reference, then L1 alone and L2 alone at -34, -30 and -26 dBm) and reports the lower
       band. It prints the least switch-quad current of every window. The two-tone sweep is
       ``make two-tone``.
     - ``compression`` (row ``p1db``) at tt: -30.68 dBm on the extracted core; ``make two-tone``:
       -35.57 dBm on the schematic core (2026-12-20); ``tests/test_compression.py``
   * - FC2
     - The bleed reference sat at 0.33 V at slow_hot, under the 0.38 V that the cascoded bleed sink
       was sized for.
     - degrades margin at slow_hot and the crossings
     - The bleed reference diode and the bleed pair are twice as wide at the same 16:1 ratio, and the
       sink devices twice as wide. Three quarters of the beta-multiplier resistor is rsil, which
       flattens the reference over temperature.
     - ``startup`` prints ``bleed_sat_margin_v`` at every corner; the crossing runs
   * - FC3
     - S11 had 0.49 dB of margin at slow_cold, where the LNA carried 2.24 mA.
     - degrades margin
     - The flatter reference keeps the LNA at 2.84 mA at slow_cold (was 2.24 mA). The DC block is
       10 pF, so its reactance moves less with the cap corner, and Lg, Lload and the de-Q resistor
       were recentred (10.5 nH, 6.8 nH, 46 ohm).
     - ``lna_ac`` (row ``s11``) at every corner; the crossing runs
   * - FC4
     - Conversion gain had 3.05 dB of margin at slow_cold before extraction.
     - degrades margin on the extracted core
     - The flatter reference raises every block's current at slow_cold by about 17%, which gave
       2.1 dB of conversion gain there on the schematic.
     - ``tones`` (rows ``gain_l1`` and ``gain_l2``) at every corner on the extracted core
   * - FC5
     - On a fresh Python the README's commands stopped at ``import numpy`` and found no pytest.
     - blocks a new user
     - ``make`` installs ``requirements.txt`` (numpy, scipy, pytest, gdstk) and runs the tones bench
       at tt; ``python3 -m pytest -q tests`` then passes. ``.ci/run`` calls the same ``make install``.
     - ``.ci/run`` with an empty HOME

Review of the layout and model plan
-----------------------------------

The sections on the core's layout, the crossed corners, linearity and the model were reviewed
before the core was drawn. Each finding is built in.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LP1
     - signoff renames a probe only for an instance of a listed cell that the deck itself makes, so
       ``v(xdut.xcore.xmix.gate_p)`` would void every tones run once the core is extracted.
     - blocks every tones row on the extracted core
     - The tones deck and its post script probe the flat names (``v(xdut.xcore.xmix_gate_p)``). The
       compression command finds the switch fingers in the corner's netlist by their nets.
     - ``tones`` at every corner and mismatch sample in ``signoff/duoband.toml``, and at tt in
       ``signoff/core.toml``; ``compression`` at tt
   * - LP2
     - Series rsil segments merge in LVS by summed length but carry their own heads in simulation,
       and a dummy on mixed nets is an extra device.
     - schematic and extraction would simulate different filters
     - ``circuits/polyphase.sp`` is written in drawn units (4, 6 and 9 segments of 23.42 um, two
       12.37 um cmim units a capacitor). Dummies have every terminal on vss. Before drawing, the
       tones bench at tt moved by under 0.1 dB in gain and rejection.
     - LVS in ``signoff/core.toml``
   * - LP3
     - A slip in ``circuits/polyphase.sp`` would not reach the GDS, so F2 could not move the
       extracted core.
     - loses the circuit fault that moves the model
     - ``layout/core.py`` reads every polyphase unit count and size from ``circuits/polyphase.sp``.
       F3 and F2 have ``build = "make layout"``.
     - F3 in ``signoff/core.toml``; F2 in ``signoff/duoband.toml``
   * - LP4
     - The CPU budget did not close with extraction.
     - CI past its time aim, compression near the time-out
     - One extracted tones run was timed before the budget was settled: 446 s at tt with a 5 ps
       step. The extracted resistor bodies are nets held by capacitors alone, on which ngspice's
       default solver ran about seven times slower, so the transient benches use KLU. The tones step
       limit is 10 ps (299 s; gain within 0.015 dB and rejection within 0.01 dB of the 5 ps run).
       Compression runs one five-window staircase.
     - ``tran_seconds`` printed by ``tones`` and ``compression`` in every CI run

Review of the changes after the first circuit
---------------------------------------------

The changes made while mending FC1 to FC5 and drawing the core (the mixed rsil and rppd reference,
the wider bleed devices, the recentred LNA match, the compression staircase, the 10 ps tones step
and KLU, the crossing rows and the core's area) were reviewed by a reviewer who had no part in them
and got only the specification and the changed plan. Nothing was simulated in the review; the
figures in the last column come from the CI run of 2026-12-20 on the extracted core unless a row
names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - By hand, the quads clip near -38 dBm, so the 1 dB point would lie near -35 dBm, under the
       staircase's first knee level, and the interpolation would start from the reference.
     - misstates the stretch row
     - The simulated drop is 0.59 dB at -32 dBm and 1.79 dB at -28 dBm at tt, so the levels bracket
       the point. The bench now prints ``ip1db_bracketed``, which is 0 where the first knee level is
       already past 1 dB; the interpolation from the reference then reads low.
     - ``compression`` at tt; ``test_knee_under_the_first_level_is_flagged_and_reads_low``
   * - CR2
     - The model bench, with one extracted tones run and two mixer transients at 92 and 90 degrees,
       would take 690 to 900 s a corner against 10 minutes.
     - CI time
     - Timed at tt before its settings were fixed: 14.5 minutes with reltol 1e-4 and a 10 ps limit.
       The mixer transients now settle for 30 ns and the tones transient for 40 ns, all with reltol
       1e-3 and a 20 ps limit, which gave 375 to 408 s a corner in ``signoff sim`` runs beside other
       work (``doc/design_notes.rst``, Model).
     - ``bench_seconds`` printed by ``model`` at every corner
   * - CR3
     - Every deck that loads the extracted core is slowed by the capacitor-only resistor-body nets,
       not only tones and compression.
     - CI time
     - The startup transient took about 80 s at each corner in CI on the default solver, so it stays
       so. The model bench's transients set KLU; its .ac and .noise decks keep the default solver,
       because KLU breaks .noise.
     - ``mixer_92_tran_seconds``, ``mixer_90_tran_seconds`` and ``tones_tran_seconds`` printed by
       ``model``
   * - CR4
     - About 20 extracted tones runs, the compression run and the model bench make CI 21 to 24
       minutes on 8 cores, not 15.
     - CI time
     - ``.ci/run`` runs the configurations side by side, so the core's own run overlaps the
       receiver's. signoff starts the compression run after the tones runs, so the critical path is
       two waves of extracted tones runs and the staircase: CI took 21 minutes.
     - every CI run
   * - CR5
     - The compression bench's run time was not measured.
     - CI time
     - 497 s at tt on one thread (``signoff sim``, extracted core).
     - ``tran_seconds`` printed by ``compression``
   * - CR6
     - The mixed resistor gives up the constant-gm property, so conversion gain at slow_hot could
       fall 2 to 3 dB under slow_cold.
     - degrades gain margin at the hot corner
     - Not borne out: gain_l1 is 16.89 dB at slow_cold and 16.62 dB at slow_hot, 2.62 dB over the
       row at its worst.
     - ``tones`` (rows ``gain_l1`` and ``gain_l2``) at every corner
   * - CR7
     - With 27% more current at slow_cold and the loads' drop largest at fast_cold, the switches'
       saturation is not shown where it binds.
     - degrades margin
     - The tones bench prints ``switch_vds_min_v``, the least output-to-drain voltage of any switch
       over the window (off switches included), and ``gm_vds_min_v`` for the transconductor, at
       every corner and sample. The switches' bound is least at fast_cold (0.12 V, against 0.24 V
       at tt and 0.39 V at slow_cold), where image rejection is also lowest (39.8 dB at L2). No
       row is missed; the fast corner's switch headroom is kept in view for the next changes.
     - ``tones`` at every corner
   * - CR8
     - A 10 pF DC block doubles the LNA gate's bias time constant; a gate feed over about 85 kohm
       would miss 5% in 5 us at slow_cold.
     - blocks bias_settle only past 85 kohm
     - The gate feed is 40 kohm. Settling error is 0.077% at slow_cold.
     - ``startup`` (row ``bias_settle``) at every corner

Checked and not a fault: the step limits and reltol 1e-3 warp I and Q alike and move gain by under
0.05 dB; the 10 ns guards and 30 ns of settling leave a residual near 1e-3; the de-Q drop at
slow_cold is 0.15 V; Lg costs 0.32 dB of NF at 85 C; the bleed sink's 0.40 V is enough; the
reference's start-up moves by tens of millivolts at most and bias_settle covers it; F2 still takes
the filter alone from about 60 dB to 22 to 25 dB; the capacitor-only resistor-body nets carry about
27 fF a stage-3 resistor, alike on every phase.

Review of the model bench and the compression change
----------------------------------------------------

The model bench as built, fault F2, the yield curves, the new mixer current split with 28 um
switches and the compression bench's new levels were reviewed by a reviewer who had no part in them
and got only the specification and a description of the changes. The reviewer worked the cases by
hand and with a generic three-stage filter, not the project's circuit. The last column names what
covers each case; its figures come from ``signoff sim`` runs on 2026-12-20 on the extracted core
unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR9
     - The 28 um switches put about 24 fF more gate on each LO buffer output, whose second pole
       shapes the LO, and neither the LO at the gates nor the mismatch runs were shown after the
       change.
     - degrades image rejection margin
     - No circuit change. The residual I/Q phase error at tt rose from 0.94 to 1.15 degrees and image
       rejection fell by 1.6 dB (39.70 and 40.75 dB in the model bench's tones run), 9.7 dB over the
       row.
     - rows ``irr_l1``, ``irr_l2`` and ``irr_mismatch`` in CI; ``lo_gates.png`` from ``make plots``;
       the I/Q errors printed by ``model``
   * - CR10
     - With both LO pairs at full swing every frozen state is a crossover, where an I and a Q switch
       share a drain's current, so the transconductor and bleed noise reads low; the LO buffers'
       noise was not counted.
     - misstates the noise estimate
     - Working this case showed a worse fault: the LO buffers are AC coupled, so a DC level at the
       LO pins never froze the switches, and every earlier .noise run had all four gates at their
       mean. The bench now holds the four switch-gate nets through 50 ohm with noisy=0, the driven
       pair at the mean plus and minus the LO amplitude that its own mixer transient found at the
       gates and the other pair at the mean, as at one phase's peak. The LO buffers' and the bias
       block's transistors and resistors are summed too and printed apart; held in this way, the
       LO buffers add almost nothing in .noise, which cannot show their effect as phase noise.
     - ``lo_gate_mean_v``, ``lo_gate_amplitude_v`` and ``nf_mixer_estimate_excess_core_*``,
       ``_lo_buffer_*`` and ``_bias_*`` printed by ``model``
   * - CR11
     - If the source's noise were removed at the circuit temperature and the rest held against the
       same temperature, a true 5.3 dB at 85 C would read 4.67 dB.
     - could pass a failing noise figure
     - The model holds the excess against 290 K after removing the source's own noise at the circuit
       temperature. The ``lna_noise`` row keeps its noiseless source with an explicit 290 K term.
     - ``test_matched_pad_of_loss_two_at_its_own_temperature`` (3.49 dB at 85 C, 2.72 dB at -20 C)
   * - CR12
     - The model could agree with the transistors by construction, or count the front-end gain
       difference between the bands twice, and its LO-error curve was never held to transistors.
     - misleads a figure
     - The mixer transient is its own run, with the antenna quiet and the tones injected at the LNA
       output. Its phasors are taken per volt at the transconductor gate before the .ac front-end
       gain is applied, so that gain enters once. The model's LO-error curve is drawn over tones runs
       on the extracted core at 86 to 98 degrees.
     - row ``model_agreement`` at every corner; ``quadrature.png`` and its table in
       ``doc/datasheet.rst``; ``test_each_port_takes_the_other_tones_error``
   * - CR13
     - Only the 92 degree side of the LO error was simulated, and nothing showed that the 90 degree
       run took its angle.
     - degrades margin unseen
     - Tones runs at 86, 88, 90, 94, 96 and 98 degrees on the extracted core. The model bench prints
       each tone's phase error at 90 degrees, which is under 0.05 degrees at every corner.
     - ``make plots`` (``quadrature.png``); ``*_iq_phase_error_at_90_deg`` printed by ``model``
   * - CR14
     - The yield draws move only resistors and capacitors, while switch and LO buffer mismatch would
       spread image rejection by about 2 dB.
     - overstates yield
     - ``doc/yield.rst`` says plainly that the transistors do not move in the draws. Transistor
       mismatch is judged on the transistors.
     - row ``irr_mismatch`` (10 fixed-seed runs at slow_cold) in CI
   * - CR15
     - F2 could leave irr_l1 near 30 dB, or break the layout's common-centroid rows and be caught by
       DRC or LVS instead.
     - planted fault missed or caught for the wrong reason
     - The patched layout builds and LVS matches (``signoff run signoff/core.toml --only lvs`` on a
       patched tree). On the patched, extracted core irr_l1 at tt is 24.46 dB in the CI run of
       2026-12-20 (25.3 dB with the earlier mixer). The model's own L1 rejection falls under 30 dB
       with the patched elements.
     - fault ``f2_stage_copy_slip`` in CI; ``test_f2_stage_copy_slip_moves_the_model``
   * - CR16
     - The knee levels span only -30 to -26 dBm: a point under -30 dBm reads low and one over
       -26 dBm is a bound; nothing shows the quads recovering between windows.
     - misstates a stretch figure
     - The bench prints ``ip1db_reached`` and ``ip1db_bracketed``; at tt the point (-27.13 dBm) is
       bracketed. Each window follows a 10 ns guard after the level change, and the extracted core's
       gain settles within 0.005 dB in 30 ns (``doc/design_notes.rst``, Measurement).
     - ``compression`` at tt; ``test_knee_under_the_first_level_is_flagged_and_reads_low``,
       ``test_no_compression_within_the_levels_is_reported_as_a_bound``
   * - CR17
     - Three whole-receiver transients a corner add 12 to 16 minutes of CPU to CI.
     - CI time
     - The transients run with reltol 1e-3 and a 20 ps limit (6.3 to 7.8 minutes a corner with the
       noise runs, beside other work). The 90 degree run stays, because it shows the LO override
       working and feeds the LO-error curve.
     - ``bench_seconds`` printed by ``model``; the CI run's time

Review of the landed receiver
-----------------------------

The landed receiver (commit 1a400ea) was reviewed from a clean-clone CI run, its netlists, benches
and model code, and two runs at tt on the schematic core, one of them inside a package. R3.3 and
R3.6 are later work and stay open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - No on-chip decoupling and a cascode gate on the bond wire. In a package Re Z(lna_out) is
       negative from 6.3 to 7.6 GHz (about -33 ohm at 7.43 GHz) and a 1 mA kick rings at 7.5 GHz.
     - can oscillate on silicon
     - Every bench places the receiver in ``benches/package.sp``. The LNA carries its own damped
       decoupling and its cascode gate sits on a decoupled node of the die. The LNA was refit in
       the package.
     - rows ``lna_stability`` and ``lna_kick`` at every corner; fault ``f5_lna_decoupling_left_out``;
       every row with the package
   * - R3.2
     - The RF and LO pad diodes discharge into vdd_lna and vdd_lo, which have no rail clamp.
     - silicon (ESD)
     - The supplies come from the integrator's pad-ring supply cells with their rail clamps, a
       condition of use. The kit's ESD diode models are small-signal, so no HBM current is
       simulated.
     - ``doc/datasheet.rst``, Integration
   * - R3.3
     - The receiver noise figure estimate is 5.16 dB at tt and 8.26 dB at slow_hot, because the
       filters' resistors follow a gain of about 0 dB from the mixer gate.
     - performance (no row)
     - Open, later work: a high-gain mode beside the present one, with receiver noise rows.
     - open; ``receiver_noise`` in ``signoff/pending``
   * - R3.4
     - The LO buffers drew 6.59 mA at tt, and their swing followed the PTAT bias times an rppd
       load, 30% lower at slow_cold.
     - power (45% of the receiver)
     - Both buffers at a third of the current, with a tail that follows 1/R of the load's rppd.
     - rows ``supply_current_goal`` and ``supply_current_all``; the gate fundamental and the
       residual phase error printed by ``model`` at every corner
   * - R3.5
     - 15.84 dB of gain at slow_hot against 14 dB, and a 1.9 kohm port that loses 3.4 dB into a
       5 kohm load.
     - margin
     - At least 2 dB of gain margin at every corner in the package. The datasheet gives the port's
       output impedance and the gain against the load.
     - rows ``gain_l1`` and ``gain_l2`` at every corner; ``doc/datasheet.rst``, Ports
   * - R3.6
     - model_agreement is met by construction, because the mixer's I/Q errors are measured in a
       transient of the whole receiver and not predicted.
     - the model row says less than it seems
     - Open, later work: the mixer's I/Q pair predicted from the LO at the switch gates and the
       switches' own equations, with transistor mismatch in the yield.
     - open; ``model_mixer_prediction`` in ``signoff/pending``
   * - R3.7
     - scipy was listed in requirements.txt but nothing imported it.
     - hygiene
     - The yield curves bound each share of passing draws from below with a one-sided 95%
       Clopper-Pearson interval (``scipy.stats.beta``).
     - ``test_yield_lower_bound_known_answers``

Review of the package, power-down, LO buffer and frequency-plan plan
--------------------------------------------------------------------

The plan's new sections were reviewed by one reviewer who had no part in them and got only the
specification and the plan, with single-device operating points, a bare-mirror transient and one
S-parameter sweep of the LNA cell in the package. Every finding was fixed in the plan before the
circuits were changed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PP1
     - The leakage tally left out the long-L tails, which leak most. At ff, 1.32 V, 85 C the CML
       tails alone leak 12.5 uA, and at tt the tails, bias units and start-up pull-up already reach
       1.02 uA, so F4 could not be told from the design.
     - blocks pd_current, pd_current_tt and F4
     - Decoupling of sg13_hv_nmos or cmim only, a second off device in every CML stack, the LNA
       cascode gate pulled low, the start-up pull-up gated by pd, and an operating-point tally in
       the design notes before the rows were run.
     - rows ``pd_current_tt`` and ``pd_current``; fault ``f4_startup_gating_left_out``;
       ``doc/design_notes.rst``, Power-down
   * - PP2
     - A power-down bench with the LO running would take hours a corner, and a mirror whose
       reference is cut drains as 1/t (7.3 uA 5 us after the cut).
     - blocks every power-down row
     - The power-down benches keep the LO static with a 20 ns step limit, and a short transient at
       tt starts from power-down with the LO running. The bias block clamps every reference line.
     - benches ``power_down`` and ``pd_lo``; rows ``wake_settle``, ``restart_settle`` and
       ``pd_lo_current``
   * - PP3
     - With port 2 referred to the board's ground, the ground bond couples the ports and mu_min
       reads 0.67 whatever the decoupling.
     - blocks lna_stability; F5 meaningless
     - Port 2 is referred to the die's vss, and the kick's ring-down is a row of its own.
     - rows ``lna_stability`` and ``lna_kick``; fault ``f5_lna_decoupling_left_out``
   * - PP4
     - Over 1176.45 to 1575.42 MHz an input Q of 2.4 gives -8.1 dB at slow.
     - blocks s11_wide; erodes s11 margin
     - An input Q near 1.85 and the plan 1 tilt checked again.
     - rows ``s11_wide`` (``signoff/modes.toml``) and ``s11`` at every corner
   * - PP5
     - 4.6 + 3.0 + 3.0 + 0.5 mA misses the 11 mA goal.
     - goal missed by arithmetic
     - Both LO buffers at most 2.8 mA with any replica branch, and the bias at 0.4 mA.
     - row ``supply_current_goal``

Review of the receiver in its package
-------------------------------------

The landed receiver (commit 9a825a0) was reviewed from a clean-clone CI run, a schematic rerun of
the ten mismatch samples at slow_cold with the switch-gate nets saved, and the crossing and
power-down records. The last column names the row, run or note that now covers each case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - The worst mismatch sample fell from 30.56 to 26.95 dB. The LO buffers drove the switch
       gates directly, so mismatch in their tails, replica loops and loads moved each gate's DC
       level (the I and Q common modes differed by -9.9 to +20.4 mV), and the Q/I gain ratio at
       the mixer outputs spanned 0.924 to 1.039.
     - the main figure's yield, under 1 dB from its limit
     - The LO is coupled into the switch gates through cmims, all eight gates take one DC level
       from one node in the mixer, and both LO buffers take their tails from one reference (PD4).
     - rows ``irr_mismatch`` and ``irr_mismatch_worst`` (every sample at least 33 dB) at
       slow_cold; ``doc/design_notes.rst``, LO coupling and I/Q gain match
   * - R4.2
     - CI ran 32.9 minutes on a clean clone with 8 cores.
     - CI budget
     - The receiver configurations simulate the core's extraction with its fingers folded (PD1).
     - README's CI time and each configuration's time
   * - R4.3
     - At ss, 1.08 V, 85 C with bcs passives the LNA drew 6.28 mA and the widened match reached
       -8.62 dB.
     - a crossing row unmet
     - An rhigh shunt on the LNA's bias line and an rppd leg under the supply shunt's gate hold
       the LNA's current over the resistor corners (third recorded attempt).
     - row ``s11_wide_crossed`` in ``signoff/crossings.toml``; ``doc/design_notes.rst``, Current
       over the resistor corners
   * - R4.4
     - The LO swing moved -25% and +31% at the crossings where transistor and resistor corners go
       opposite ways.
     - margin at crossings
     - Not mended. With one reference and the gates coupled, the swing still moves -24% and +28%
       there, because the bias block's own resistor sets the reference current. No row fails at
       those crossings.
     - ``lo_buffer_gates`` at the six crossings, ``doc/design_notes.rst``, LO coupling and I/Q
       gain match
   * - R4.5
     - The pd toggle with the LO running had been run once, before its bench was mended.
     - mode change unshown
     - Run once on commit 9a825a0 and recorded.
     - ``make pd-toggle``; ``doc/design_notes.rst``, Mode changes

Review of the LO coupling and drawing plan
------------------------------------------

The plan for the LO coupling and for drawing every block was read by one reviewer who had no part
in it, with the specification, the circuits, benches and configurations. The reviewer worked the
cases by hand and with two scratch runs (445 single-finger thick-oxide units against one instance
with m = 445, and the LO buffer bench at slow_cold with eight seeds of its own). The plan was fixed
for every finding. PD2 and PD3 were closed when the LNA, the LO buffer and the bias were drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PD1
     - Extraction writes one device a finger and a unit, so an all-extracted tones run would grow by
       about 1,150 s and plan 3's past signoff's 30-minute limit.
     - every receiver row times out
     - Decoupling in few large units, and the receiver configurations simulate the core's
       extraction with parallel fingers folded into one instance (``make extracted``,
       ``layout/merge_fingers.py``), given to signoff through the cell's extracted key.
     - ``tests/test_merge_fingers.py``; tones run times in ``doc/design_notes.rst``, Extracted
       core; README's CI time
   * - PD2
     - Benches that probe devices by name break once blocks are extracted, and the compression
       bench found the switches by a gate on the LO lines, which now sit behind the coupling
       capacitors.
     - voids locked rows
     - The compression bench finds the switches by their gate nets (xmix_sw_*). The start-up,
       power-down and LNA benches mark each device probe with a ``* probe`` line, and
       ``duoband/probes.py`` finds the devices in the netlist that signoff hands over by their
       nets, summing drain currents or taking the least V_DS - V_DSsat over fingers. The start-up
       device is found by its channel alone (the one NMOS from gate_p to vss), so a fault on its
       gate still reaches the probe. A probe that finds no device stops its run.
     - ``tests/test_compression.py``, ``tests/test_probes.py``; ``startup``, ``power_down``,
       ``lna_ac`` and ``bias_settle`` on the extracted blocks by ``signoff sim`` at tt and in CI
   * - PD3
     - F1, F4 and F5 patch circuit files of blocks that are drawn, and would no longer reach the
       simulation through an unchanged layout.
     - three planted faults lost
     - F4 and F5 make the same slip in the circuit file and in the block's layout script. F1
       changes the start-up device's gate net in ``circuits/bias.sp`` only, because
       ``layout/bias.py`` draws every device on the nets that file gives it, so the drawn block
       carries the slip without a change to the script. Each fault's build is ``make
       extracted``, which draws every block (``make layout``) and folds its extraction, because
       the receiver configurations simulate the folded netlists.
     - F1, F4 and F5 failing their rows in CI on the extracted blocks, each with LVS matching
   * - PD4
     - AC coupling alone leaves an I/Q gain error of the same origin, because in the shared quads
       the I/Q gain ratio follows the ratio of the LO amplitudes at the gates.
     - blocks irr_mismatch_worst
     - One tail reference for both LO buffers, tail units of four times the area and larger loads,
       so that the Q/I amplitude ratio at the gates stays within 1% over the ten samples.
     - ``lo_buffer_gates`` (``lo_iq_ratio``) over the ten samples at slow_cold;
       row ``irr_mismatch_worst``
   * - PD5
     - wake_settle could not see the coupled gates settle, because the supply currents do not move
       while the transconductor stays saturated.
     - a slow wake passes
     - power_down and startup read the gate-bias node and one gate of each pair, and count a gate
       more than 10 mV from its settled level, or an I-to-Q gate difference over 2 mV, as 100%.
     - rows ``wake_settle``, ``restart_settle`` and ``bias_settle``
