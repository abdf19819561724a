* ECL D-latch with resistor loads

.subckt latch d_p d_n ck_p ck_n q_p q_n bias vcc gnd
+ params: tail_fingers=10 load_width=4u load_length=1.58u pair_nx=2

* loads
XRload_p vcc q_p gnd rppd w={load_width} l={load_length} b=0   $ sets the 300 mV swing at the tail current
XRload_n vcc q_n gnd rppd w={load_width} l={load_length} b=0   $ matches XRload_p

* track pair
XQtrack_p q_n d_p track gnd npn13G2 Nx={pair_nx}   $ sized with the tail for fT near its peak
XQtrack_n q_p d_n track gnd npn13G2 Nx={pair_nx}   $ matches XQtrack_p

* hold pair
XQhold_p q_n q_p hold gnd npn13G2 Nx={pair_nx}     $ same as the track pair, so both phases settle alike
XQhold_n q_p q_n hold gnd npn13G2 Nx={pair_nx}     $ matches XQhold_p

* clock pair and tail
XQclock_p track ck_p tail gnd npn13G2 Nx=2         $ Nx = 2 keeps Vbe low for the tail headroom
XQclock_n hold ck_n tail gnd npn13G2 Nx=2          $ matches XQclock_p
XMtail tail bias gnd gnd sg13_lv_nmos w={tail_fingers*4.5u} l=0.3u ng={tail_fingers}
+ as={4.5u*(0.68u+(tail_fingers-2)*0.19u)} ad={tail_fingers*4.5u*0.19u}
+ ps={2*(4.5u*(tail_fingers+2)/2+0.68u+(tail_fingers-2)*0.19u)} pd={tail_fingers*4.88u}   $ 0.25 mA a finger, saturated at 0.3 V

* wire estimates
Cwq_p q_p gnd 3f        $ wire estimate
Cwq_n q_n gnd 3f        $ wire estimate
Cwtrack track gnd 2f    $ wire estimate
Cwhold hold gnd 2f      $ wire estimate
Cwtail tail gnd 2f      $ wire estimate

.ends latch
