* Lumped coil, Q = 15 at 25 GHz

.subckt coil a b l=200p
L1 a inner {l}
R1 inner b {6.2831853*25e9*l/15}   $ series loss for Q = 15 at 25 GHz
.ends coil
