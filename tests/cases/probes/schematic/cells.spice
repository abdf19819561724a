* The cells of bench probes

.subckt half in out bias vcc gnd
XRload vcc out gnd rppd w=1u l=2u b=0
XQ1 out in tail gnd npn13G2 Nx=1
XQ2 out in tail gnd npn13G2 Nx=1
XMtail tail bias gnd gnd sg13_lv_nmos w=2u l=0.3u ng=1 as=1p ad=1p ps=4u pd=4u
.ends half

.subckt pair in_p in_n out_p out_n vcc gnd
Xleft in_p out_p bias vcc gnd half
Xright in_n out_n bias vcc gnd half
XRbias vcc bias gnd rppd w=1u l=8u b=0
XMbias bias bias gnd gnd sg13_lv_nmos w=2u l=0.3u ng=1 as=1p ad=1p ps=4u pd=4u
XQout vcc out_p drive gnd npn13G2 Nx=4
.ends pair
