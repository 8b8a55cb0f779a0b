* channel_rlgc: a known-answer stand-in for the subcircuit `channel`: a uniform lossy RLGC ladder on
* the victim dq, 10 identical sections, each a series R = 0.5 ohm and L = 400 pH from node k-1 to node k
* and a shunt C = 250 fF and G = 1/(20 kohm) from node k to ground (40 ohm, 10 ps a section), with
* 200 fF of pad at each end. The neighbours a1, a2 carry only their pads, and a 1 kohm end to end.
* Its S21 in a 40 ohm reference is the product of the sections' ABCD matrices (tests/test_channel.py).
.subckt channel c_dq c_a1 c_a2 d_dq d_a1 d_a2
Cpc c_dq 0 200f
Cpd d_dq 0 200f
Cpca1 c_a1 0 200f
Cpda1 d_a1 0 200f
Ra1 c_a1 d_a1 1k
Cpca2 c_a2 0 200f
Cpda2 d_a2 0 200f
Ra2 c_a2 d_a2 1k
R1 c_dq m1 0.5
L1 m1 n1 4e-10
C1 n1 0 2.5e-13
Rg1 n1 0 20000
R2 n1 m2 0.5
L2 m2 n2 4e-10
C2 n2 0 2.5e-13
Rg2 n2 0 20000
R3 n2 m3 0.5
L3 m3 n3 4e-10
C3 n3 0 2.5e-13
Rg3 n3 0 20000
R4 n3 m4 0.5
L4 m4 n4 4e-10
C4 n4 0 2.5e-13
Rg4 n4 0 20000
R5 n4 m5 0.5
L5 m5 n5 4e-10
C5 n5 0 2.5e-13
Rg5 n5 0 20000
R6 n5 m6 0.5
L6 m6 n6 4e-10
C6 n6 0 2.5e-13
Rg6 n6 0 20000
R7 n6 m7 0.5
L7 m7 n7 4e-10
C7 n7 0 2.5e-13
Rg7 n7 0 20000
R8 n7 m8 0.5
L8 m8 n8 4e-10
C8 n8 0 2.5e-13
Rg8 n8 0 20000
R9 n8 m9 0.5
L9 m9 n9 4e-10
C9 n9 0 2.5e-13
Rg9 n9 0 20000
R10 n9 m10 0.5
L10 m10 d_dq 4e-10
C10 d_dq 0 2.5e-13
Rg10 d_dq 0 20000
.ends channel
