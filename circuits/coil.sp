* Lumped coils, Q = 15 at 25 GHz

.subckt coil a b l=200p
L1 a inner {l}
R1 inner b {6.2831853*25e9*l/15}   $ series loss for Q = 15 at 25 GHz
.ends coil

* center-tapped coil, each half l, the halves coupled by k
* A differential current sees l*(1+k) a half, a common-mode one l*(1-k).
.subckt coil_ct a b ct l=176p k=0.7
L1 a inner_a {l}
R1 inner_a ct {6.2831853*25e9*l*(1+k)/15}   $ Q = 15 at 25 GHz in differential mode
L2 ct inner_b {l}
R2 inner_b b {6.2831853*25e9*l*(1+k)/15}    $ matches R1
K1 L1 L2 {k}
.ends coil_ct
