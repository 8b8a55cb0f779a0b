* channel_attenuator: a known-answer stand-in for the subcircuit `channel`: a 40 ohm matched T pad of
* 6 dB on the victim dq (series 13.2903 ohm, shunt 53.5913 ohm: for a voltage ratio K = 10^(6/20),
* series = 40 (K-1)/(K+1) and shunt = 80 K/(K^2-1)), with 200 fF of pad at each end. The neighbours
* a1, a2 carry only their pads, and a 1 kohm end to end. Its S21 in a 40 ohm reference is written
* down from ABCD matrices in tests/test_channel.py.
.subckt channel c_dq c_a1 c_a2 d_dq d_a1 d_a2
Cpc c_dq 0 200f
Cpd d_dq 0 200f
R1 c_dq m 13.2903
R2 m d_dq 13.2903
R3 m 0 53.5913
Cpca1 c_a1 0 200f
Cpda1 d_a1 0 200f
Ra1 c_a1 d_a1 1k
Cpca2 c_a2 0 200f
Cpda2 d_a2 0 200f
Ra2 c_a2 d_a2 1k
.ends channel
