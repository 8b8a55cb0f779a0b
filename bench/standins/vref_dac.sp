* vref_dac -- BEHAVIOURAL STAND-IN, not IP: closes the lane before the transistor block exists.
* Uses a B-source (ideal behavioural element), which the IP itself may never use.
*
* Function: vref = VDDQ x (0.60 + 0.35 x code / 63) (page of slice conventions), behind 1 kohm
* (a resistor string's output impedance order) with 50 fF.
* Ports: c0..c5 in (vdd, static code, c0 the LSB; a bit is 1 above VDDQ/2), vref out (vddq), vddq vss.
.subckt vref_dac c0 c1 c2 c3 c4 c5 vref vddq vss
.func hi(x) {0.5*(1+tanh(x/0.02))}
Bc code vss V = hi(v(c0,vss)-0.5*v(vddq,vss)) + 2*hi(v(c1,vss)-0.5*v(vddq,vss)) + 4*hi(v(c2,vss)-0.5*v(vddq,vss))
+ + 8*hi(v(c3,vss)-0.5*v(vddq,vss)) + 16*hi(v(c4,vss)-0.5*v(vddq,vss)) + 32*hi(v(c5,vss)-0.5*v(vddq,vss))
Bv n vss V = v(vddq,vss)*(0.60 + 0.35*v(code)/63)
R1 n vref {1k*rspread}
C1 vref vss {50f*cspread}
.ends vref_dac
