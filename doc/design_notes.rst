Design notes
============

Each note records a design failure met while building the first cut, with its cause and the fix.
Figures come from hand-run ngspice decks on the schematic unless a note names a sign-off run.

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

LO buffer
---------

- A pulse source starts at its low level, so the operating point charged the coupling capacitors
  with a 0.2 V differential offset, and with 20 kohm bias resistors the outputs took about 20 ns
  to recover. Each gate is now biased through 2 kohm from the opposite first-stage output, which
  recovers in 2 ns and cancels the pair offset.
- A hard limiter into a single pole left HD3 near -17 dB. The first stage now gives a rounded
  triangle, the second stage shapes it almost linearly, and a series rppd into the switch gates
  adds a second pole, which brings HD3 to -22 to -24 dB at every corner.
- A near-sinusoidal output cannot swing more than its common-mode drop, so 0.27 V of amplitude at
  under -22 dB HD3 set the output common mode 0.35 V under vdd. Each output peaks 0.08 to 0.10 V
  under vdd, not at vdd.
- With a 0.65 V first-stage swing and an L = 0.35 um mirror, the second tail had only 0.15 to
  0.20 V at slow_cold and the chain lost 15 to 20% of its current. The swing was cut to 0.46 V, the
  second pair widened and the mirror lengthened to 1 um.
- The rppd heads add about 35 ohm um / W at each end, so the first 50 ohm termination measured
  57 ohm. It was shortened to l = 1.65 um.

Integration
-----------

- The first whole-circuit runs left out the 40 fF line loads on the four LO nets, which the LO
  buffer's second pole was designed with. The top level now carries them. In the sign-off runs on
  2026-12-19 this moved image rejection at tt from 39.9 and 40.2 dB to 40.4 and 41.1 dB, and
  conversion gain by up to -0.46 dB (slow_cold).

Measurement
-----------

- ``rusage totaltime`` prints nothing in ngspice-45, so the first sign-off runs of the tones bench
  failed in the post script with "no analysis time". The deck now uses ``rusage time``.
- A port that carries neither tone gave 0/0 in the image rejection. The spectrum code now stops
  with an error on such a port, so a miswired deck cannot pass as a number.
- The compression deck first set the tone EMF from sqrt(R P) instead of sqrt(2 R P), so every
  level ran 3 dB under its label and the first sign-off run reported -32.6 dBm. The gain at its
  lowest level (18.4 dB) disagreed with the tones bench (21.4 dB) at the same input, which showed
  the slip. With the EMF fixed the two agree to 0.001 dB.
