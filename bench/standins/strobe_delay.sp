* strobe_delay -- BEHAVIOURAL STAND-IN, not IP: closes the lane before the transistor block exists.
* Uses B-sources and ideal lossless lines (T) as delays, which the IP itself may never use.
*
* Function: out = in delayed by 50 ps + 2 ps x code, outb its complement (code 0 shortest).
* Model: a threshold buffer, then six binary stages; stage k is a matched ideal line of
* 2^k x 2 ps, bypassed when code bit k is 0; outputs behind 100 ohm with 20 fF (tau 2 ps).
*        en = 0 holds both out and outb low (the block's port list); en = 1 runs the line.
* Ports: in (vdd, 4 GHz), c0..c5 (vdd, static code, c0 the LSB), out outb (vdd), en (vdd, static),
* vdd vss.
.subckt strobe_delay in c0 c1 c2 c3 c4 c5 out outb en vdd vss
.func hi(x) {0.5*(1+tanh(x/0.02))}
Cin in vss 1f
B0 a0 vss V = hi(v(in,vss)-0.5*v(vdd,vss))
Tb a0 vss t0 vss Z0=50 TD=50p
Rt0 t0 vss 50
Bs0 s0 vss V = v(t0)
T0 s0 vss b0 vss Z0=50 TD=2p
Rb0 b0 vss 50
Bs1 s1 vss V = hi(v(c0,vss)-0.5*v(vdd,vss))*v(b0) + (1-hi(v(c0,vss)-0.5*v(vdd,vss)))*v(s0)
T1 s1 vss b1 vss Z0=50 TD=4p
Rb1 b1 vss 50
Bs2 s2 vss V = hi(v(c1,vss)-0.5*v(vdd,vss))*v(b1) + (1-hi(v(c1,vss)-0.5*v(vdd,vss)))*v(s1)
T2 s2 vss b2 vss Z0=50 TD=8p
Rb2 b2 vss 50
Bs3 s3 vss V = hi(v(c2,vss)-0.5*v(vdd,vss))*v(b2) + (1-hi(v(c2,vss)-0.5*v(vdd,vss)))*v(s2)
T3 s3 vss b3 vss Z0=50 TD=16p
Rb3 b3 vss 50
Bs4 s4 vss V = hi(v(c3,vss)-0.5*v(vdd,vss))*v(b3) + (1-hi(v(c3,vss)-0.5*v(vdd,vss)))*v(s3)
T4 s4 vss b4 vss Z0=50 TD=32p
Rb4 b4 vss 50
Bs5 s5 vss V = hi(v(c4,vss)-0.5*v(vdd,vss))*v(b4) + (1-hi(v(c4,vss)-0.5*v(vdd,vss)))*v(s4)
T5 s5 vss b5 vss Z0=50 TD=64p
Rb5 b5 vss 50
Bs6 s6 vss V = hi(v(c5,vss)-0.5*v(vdd,vss))*v(b5) + (1-hi(v(c5,vss)-0.5*v(vdd,vss)))*v(s5)
Cen en vss 1f
Bo no vss V = v(vdd,vss)*hi(v(s6)-0.5)*hi(v(en,vss)-0.5*v(vdd,vss))
Bob nob vss V = v(vdd,vss)*(1-hi(v(s6)-0.5))*hi(v(en,vss)-0.5*v(vdd,vss))
Ro no out {100*rspread}
Co out vss {20f*cspread}
Rob nob outb {100*rspread}
Cob outb vss {20f*cspread}
.ends strobe_delay
