* The cells of bench probes
* pair, extracted by Magic
.subckt pair in_p in_n out_p out_n vcc gnd
X0 out_p in_p xleft_tail gnd npn13g2 nx=1
X1 out_p in_p xleft_tail gnd npn13g2 nx=1
X2 out_n in_n xright_tail gnd npn13g2 nx=1
X3 out_n in_n xright_tail gnd npn13g2 nx=1
XQout vcc out_p drive gnd npn13g2 nx=4
X5 gnd bias xleft_tail gnd sg13_lv_nmos w=2e-06 l=3e-07 ng=1 as=1e-12 ad=1e-12 ps=4e-06 pd=4e-06 pre_layout=0
X6 xright_tail bias gnd gnd sg13_lv_nmos w=2e-06 l=3e-07 ng=1 as=1e-12 ad=1e-12 ps=4e-06 pd=4e-06 pre_layout=0
X7 bias bias gnd gnd sg13_lv_nmos w=2e-06 l=3e-07 ng=1 as=1e-12 ad=1e-12 ps=4e-06 pd=4e-06 pre_layout=0
X8 vcc out_p gnd rppd w=1e-06 l=2e-06 b=0
X9 vcc out_n gnd rppd w=1e-06 l=2e-06 b=0
X10 vcc bias gnd rppd w=1e-06 l=8e-06 b=0
Cw0 gnd xleft_tail 1.2e-15
Cw1 gnd xright_tail 1.1e-15
Cw2 bias vcc 0.4e-15
Cw3 drive gnd 2.5e-15
Rfloat0 net_3_5 0 1e15
Cw4 net_3_5 gnd 0.1e-15
.ends pair
