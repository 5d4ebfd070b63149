* Lumped inductor with its loss as a series resistor at 1.39 GHz, between the two bands.
* It stands for an off-chip part or an on-chip spiral that the kit has no model for.

.subckt lumped_inductor a b l=1n q=10
l1 a mid {l}
r1 mid b {2*3.14159265*1.39e9*l/q}
.ends lumped_inductor
