* A chain of ASAP7 inverters, included by the rusage_*.sp decks: 10 devices (two buffers of two
* inverters and one inverter, two devices each) driven by a pulse into 1 fF. The kit's model card
* is not included here: make_rusage_logs.sh adds it from $PDK_ROOT when it runs the decks.
.param dummy=0
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2
Nn y a vss vss nmos_lvt nfin=2
.ends
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
.ends
Vdd vdd 0 0.7
Vin in 0 pulse(0 0.7 10p 5p 5p 50p 100p)
xb1 in o1 vdd 0 buf
xb2 o1 o2 vdd 0 buf
x3 o2 o3 vdd 0 inv
C1 o3 0 1f
