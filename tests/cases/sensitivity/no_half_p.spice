* div4 stand-in whose first stage's output is named otherwise, for the kick check
.subckt div4 in_p in_n out_p out_n vcc gnd
XQfollow_p vcc in_p ck_p gnd npn13G2 Nx=2
XQfollow_n vcc in_n ck_n gnd npn13G2 Nx=2
XQlatch_p first_p ck_p tail gnd npn13G2 Nx=1
XQlatch_n first_n ck_n tail gnd npn13G2 Nx=1
XRload_p vcc first_p gnd rppd w=4u l=1.58u b=0
XRload_n vcc first_n gnd rppd w=4u l=1.58u b=0
XQout_p out_n first_p tail gnd npn13G2 Nx=1
XQout_n out_p first_n tail gnd npn13G2 Nx=1
.ends div4
