.subckt lumped_inductor a b l=1n q=10
* The kit has no inductor model, so the loss is a series resistor set by Q at 1.39 GHz, between the bands.
l1 a mid {l}
r1 mid b {2*3.14159265*1.39e9*l/q}
.ends lumped_inductor
