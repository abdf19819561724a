* resistive stand-ins for kit devices, so that the case runs without the PDK
.subckt npn13G2 c b e bn Nx=1
Rce c e 4k
Rbe b e 20k
Rsub bn e 1meg
.ends
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0
Rds d s 8k
Rgs g s 50k
Rbs b s 1meg
.ends
.subckt rppd a b bn w=1u l=1u b=0
R1 a b 2k
.ends
