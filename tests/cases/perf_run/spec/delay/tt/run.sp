
* run at tt (a fake deck: 2 cells of 4 devices and one of its own, 9 devices)
.include cells.spice
Vdd vdd 0 0.7
Vin in 0 pulse(0 0.7 10p 5p 5p 50p 100p)
x1 in m vdd 0 two_inv
x2 m out vdd 0 two_inv
Nload out2 out 0 0 nmos_lvt nfin=1
.control
tran 1p 1n
rusage all
.endc
.end
