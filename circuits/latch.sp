* ECL D-latch with resistor loads

.subckt latch d_p d_n ck_p ck_n q_p q_n bias vcc gnd
+ params: tail_fingers=10 load_width=4u load_length=1.58u

* loads
XRload_p vcc q_p gnd rppd w={load_width} l={load_length} b=0   $ sets the 300 mV swing at the tail current
XRload_n vcc q_n gnd rppd w={load_width} l={load_length} b=0   $ matches XRload_p

* Every pair is two Nx = 1 units a side, placed p n n p in the layout. The units
* stay separate instances here, as drawn, so that LVS and mismatch see each one.

* track pair
XQtrack_p1 q_n d_p track gnd npn13G2 Nx=1   $ fT near its peak at the first stage's tail current
XQtrack_n1 q_p d_n track gnd npn13G2 Nx=1
XQtrack_n2 q_p d_n track gnd npn13G2 Nx=1
XQtrack_p2 q_n d_p track gnd npn13G2 Nx=1

* hold pair
XQhold_p1 q_n q_p hold gnd npn13G2 Nx=1     $ same as the track pair, so both phases settle alike
XQhold_n1 q_p q_n hold gnd npn13G2 Nx=1
XQhold_n2 q_p q_n hold gnd npn13G2 Nx=1
XQhold_p2 q_n q_p hold gnd npn13G2 Nx=1

* clock pair and tail
XQclock_p1 track ck_p tail gnd npn13G2 Nx=1   $ two units a side keep Vbe low for the tail headroom
XQclock_n1 hold ck_n tail gnd npn13G2 Nx=1
XQclock_n2 hold ck_n tail gnd npn13G2 Nx=1
XQclock_p2 track ck_p tail gnd npn13G2 Nx=1
XMtail tail bias gnd gnd sg13_lv_nmos w={tail_fingers*4.5u} l=0.3u ng={tail_fingers}
+ as={4.5u*(0.68u+(tail_fingers-2)*0.19u)} ad={tail_fingers*4.5u*0.19u}
+ ps={2*(4.5u*(tail_fingers+2)/2+0.68u+(tail_fingers-2)*0.19u)} pd={tail_fingers*4.88u}   $ 0.25 mA a finger, saturated at 0.3 V

.ends latch
