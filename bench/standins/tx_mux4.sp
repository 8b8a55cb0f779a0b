* tx_mux4 -- BEHAVIOURAL STAND-IN, not IP: closes the lane before the transistor block exists.
* Uses B-sources (ideal behavioural elements), which the IP itself may never use.
*
* Function: 4:1 quarter-rate mux. d0 passes while ck0 and ck270 are high, d1 while ck0 and ck90,
* d2 while ck90 and ck180, d3 while ck180 and ck270 (page of slice conventions, write path).
* Model: each window is a product of soft thresholds of two clocks; the output is the
* window-weighted mean of the data bits, then a 100 ohm / 100 fF output pole (tau 10 ps).
* Ports: d0..d3 in (vdd, 2 GHz), ck0..ck270 in (vdd, 2 GHz), dout out (vdd, 8 Gb/s), vdd vss.
* Draws no current from vdd (stand-in energy is not the block's).
.subckt tx_mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 dout vdd vss
.func hi(x) {0.5*(1+tanh(x/0.02))}
Bw0 w0 vss V = hi(v(ck0,vss)-0.5*v(vdd,vss))*hi(v(ck270,vss)-0.5*v(vdd,vss))
Bw1 w1 vss V = hi(v(ck0,vss)-0.5*v(vdd,vss))*hi(v(ck90,vss)-0.5*v(vdd,vss))
Bw2 w2 vss V = hi(v(ck90,vss)-0.5*v(vdd,vss))*hi(v(ck180,vss)-0.5*v(vdd,vss))
Bw3 w3 vss V = hi(v(ck180,vss)-0.5*v(vdd,vss))*hi(v(ck270,vss)-0.5*v(vdd,vss))
Bsel n vss V = v(vdd,vss)*(v(w0)*hi(v(d0,vss)-0.5*v(vdd,vss)) + v(w1)*hi(v(d1,vss)-0.5*v(vdd,vss))
+ + v(w2)*hi(v(d2,vss)-0.5*v(vdd,vss)) + v(w3)*hi(v(d3,vss)-0.5*v(vdd,vss)))
+ / (v(w0)+v(w1)+v(w2)+v(w3)+1e-3)
R1 n dout {100*rspread}
C1 dout vss {100f*cspread}
Cin0 d0 vss 1f
Cin1 d1 vss 1f
Cin2 d2 vss 1f
Cin3 d3 vss 1f
.ends tx_mux4
