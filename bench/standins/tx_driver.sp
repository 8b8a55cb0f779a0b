* tx_driver -- BEHAVIOURAL STAND-IN, not IP: closes the lane before the transistor block exists.
* Uses B-sources (ideal behavioural elements), which the IP itself may never use.
*
* Function: pseudo-open-drain driver. tx_en = 1: pull-up of code pu when din is high, pull-down of
* code pd when din is low; tx_en = 0: pull-up of code tpu as the termination to VDDQ, pull-downs off.
* Model: each side is a linear conductance code x gunit, gunit = 1 / (35 x 40 ohm), so that code 35
* is 40 ohm (the specification's drive and termination impedance). din and tx_en pass a 15 ps
* pre-driver pole; 150 fF of driver capacitance on the pad (the channel holds the pad and ESD).
* Ports (order of the page of blocks and ports): din tx_en pu0..pu5 pd0..pd5 tpu0..tpu5 in (vdd),
* pad io (vddq), vddq vdd vss. The pad current flows from the vddq port; nothing from vdd.
.subckt tx_driver din tx_en pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ tpu0 tpu1 tpu2 tpu3 tpu4 tpu5 pad vddq vdd vss
.func hi(x) {0.5*(1+tanh(x/0.02))}
.param gunit = {1/(35*40)}
Bcpu cpu vss V = hi(v(pu0,vss)-0.5*v(vdd,vss)) + 2*hi(v(pu1,vss)-0.5*v(vdd,vss)) + 4*hi(v(pu2,vss)-0.5*v(vdd,vss))
+ + 8*hi(v(pu3,vss)-0.5*v(vdd,vss)) + 16*hi(v(pu4,vss)-0.5*v(vdd,vss)) + 32*hi(v(pu5,vss)-0.5*v(vdd,vss))
Bcpd cpd vss V = hi(v(pd0,vss)-0.5*v(vdd,vss)) + 2*hi(v(pd1,vss)-0.5*v(vdd,vss)) + 4*hi(v(pd2,vss)-0.5*v(vdd,vss))
+ + 8*hi(v(pd3,vss)-0.5*v(vdd,vss)) + 16*hi(v(pd4,vss)-0.5*v(vdd,vss)) + 32*hi(v(pd5,vss)-0.5*v(vdd,vss))
Bctp ctp vss V = hi(v(tpu0,vss)-0.5*v(vdd,vss)) + 2*hi(v(tpu1,vss)-0.5*v(vdd,vss)) + 4*hi(v(tpu2,vss)-0.5*v(vdd,vss))
+ + 8*hi(v(tpu3,vss)-0.5*v(vdd,vss)) + 16*hi(v(tpu4,vss)-0.5*v(vdd,vss)) + 32*hi(v(tpu5,vss)-0.5*v(vdd,vss))
* pre-driver poles (normalised 0..1)
Bd dn vss V = hi(v(din,vss)-0.5*v(vdd,vss))
Rd dn dsm {15k*rspread}
Cd dsm vss {1f*cspread}
Be en vss V = hi(v(tx_en,vss)-0.5*v(vdd,vss))
Re en esm {15k*rspread}
Ce esm vss {1f*cspread}
Bpu vddq pad I = (v(vddq)-v(pad))*gunit*(v(esm)*v(cpu)*v(dsm) + (1-v(esm))*v(ctp))
Bpd pad vss I = (v(pad)-v(vss))*gunit*v(esm)*v(cpd)*(1-v(dsm))
Cpad pad vss {150f*cspread}
Cin din vss 1f
.ends tx_driver
