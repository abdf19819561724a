* Master-slave divide-by-two

.subckt div2 ck_p ck_n q_p q_n bias vcc gnd
+ params: tail_fingers=10 load_width=4u load_length=1.58u

* The slave's crossed outputs feed the master's data inputs directly, because each
* latch's output common mode equals its input common mode.
Xmaster q_n q_p ck_p ck_n m_p m_n bias vcc gnd latch
+ tail_fingers={tail_fingers} load_width={load_width} load_length={load_length}
Xslave m_p m_n ck_n ck_p q_p q_n bias vcc gnd latch
+ tail_fingers={tail_fingers} load_width={load_width} load_length={load_length}

.ends div2
