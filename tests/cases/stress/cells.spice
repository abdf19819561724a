* amplifier cells
.subckt stage in out vcc gnd
XQ1 out in tail gnd npn13G2 Nx=2 ; core pair
Rtail tail gnd 500
XR1 vcc out gnd rppd w=1u l=4u b=0
XvarA out bias gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1
+ as=1p ad=1p ps=4u pd=4u
Rtop vcc bias 3k $ bias divider
Rbot bias gnd 1k
.ends stage

.SUBCKT amp in out vcc gnd params: gain=1
X1 in mid vcc gnd stage
X2 mid
+ out vcc gnd
+ stage
* pull-down beside the varactors
XM1 out mid 0 gnd sg13_lv_nmos w={ 2 * 0.5u } l=0.13u
+ as=1p ad=1p ps=4u pd=4u
.ENDS
