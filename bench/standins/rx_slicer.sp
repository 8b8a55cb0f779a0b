* rx_slicer -- BEHAVIOURAL STAND-IN, not IP: closes the lane before the transistor block exists.
* Uses B-sources (ideal behavioural elements), which the IP itself may never use.
*
* Function: samples sign(inp - inn) on the rising edge of clk; q = 1 when inp > inn, held for the
* whole clock period; qb its complement.
* Model: master-slave pair of behavioural track-and-hold nodes (1 mS into 1 fF, tau 1 ps when
* tracking; 1 Gohm leak), the master tracking while clk is low, the slave while clk is high; the
* decision's soft width is 2 mV. Outputs behind 1 kohm with 5 fF (tau 5 ps).
* Ports: inp inn in (vdd), clk in (vdd, 4 GHz), q qb out (vdd), vdd vss.
.subckt rx_slicer inp inn clk q qb vdd vss
.func hi(x) {0.5*(1+tanh(x/0.02))}
Bm vss m I = 1e-3*(1-hi(v(clk,vss)-0.5*v(vdd,vss)))*(v(vdd,vss)*0.5*(1+tanh((v(inp)-v(inn))/2e-3)) - v(m,vss))
Cm m vss 1f
Rm m vss 1G
Bs vss s I = 1e-3*hi(v(clk,vss)-0.5*v(vdd,vss))*(v(m,vss) - v(s,vss))
Cs s vss 1f
Rs s vss 1G
Bq nq vss V = v(vdd,vss)*hi(v(s,vss)-0.5*v(vdd,vss))
Bqb nqb vss V = v(vdd,vss)*(1-hi(v(s,vss)-0.5*v(vdd,vss)))
Rq nq q {1k*rspread}
Cq q vss {5f*cspread}
Rqb nqb qb {1k*rspread}
Cqb qb vss {5f*cspread}
Cinp inp vss 1f
Cinn inn vss 1f
Cclk clk vss 1f
.ends rx_slicer
