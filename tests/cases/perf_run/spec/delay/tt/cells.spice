* The cells of bench delay (a fake: one cell of four devices)
.subckt two_inv a y vdd vss
Np1 m a vdd vdd pmos_lvt nfin=2
Nn1 m a vss vss nmos_lvt nfin=2
Np2 y m vdd vdd pmos_lvt nfin=2
Nn2 y m vss vss nmos_lvt nfin=2
.ends two_inv
