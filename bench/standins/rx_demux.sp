* rx_demux -- BEHAVIOURAL STAND-IN, not IP: closes the lane before the transistor block exists.
* Uses B-sources (ideal behavioural elements), which the IP itself may never use.
*
* Function: 1:2 demux of each slicer output with a divide-by-two of the strobe clock: four bits
* q0..q3 at 2 GHz, q0 the earliest, and clk2; the word changes on the clk edge where clk2 falls,
* so it is steady around each rising edge of clk2.
* Model: behavioural master-slave flops (1 mS into 1 fF track-and-hold nodes, 1 Gohm leak):
*   e1 <- even on clk falling; o1 <- odd and e2 <- e1 on clk rising (a bit pair, even first);
*   tg toggles on clk rising, clk2 = tg; h0 h1 <- the pair while tg is low;
*   q0..q3 <- h0 h1 and the next pair while tg is high. Which pair starts a word depends on tg's
*   power-up state: the bench aligns words by a search over bit offsets, as read training does.
*   en = 0 pulls tg (10 mS to vss) and q0..q3 low; en = 1 lets it run. The word framing after en
*   rises is not matched to the transistor block's rule (its divider toggles on other edges).
* Ports: even odd in (vdd, 4 GHz), clk in (vdd, 4 GHz), q0..q3 clk2 out (vdd, 2 GHz), en in (vdd,
* static), vdd vss.
.subckt rx_demux even odd clk q0 q1 q2 q3 clk2 en vdd vss
.func hi(x) {0.5*(1+tanh(x/0.02))}
* even bit: captured on the falling edge (the even slicer's q is steady then)
Be1m vss e1_m I = 1e-3*hi(v(clk,vss)-0.5*v(vdd,vss))*(v(vdd,vss)*hi(v(even,vss)-0.5*v(vdd,vss)) - v(e1_m,vss))
Ce1m e1_m vss 1f
Re1m e1_m vss 1G
Be1s vss e1 I = 1e-3*(1-hi(v(clk,vss)-0.5*v(vdd,vss)))*(v(e1_m,vss) - v(e1,vss))
Ce1s e1 vss 1f
Re1s e1 vss 1G
* odd bit and the even bit's second copy: rising edge (the odd slicer's q is steady then)
Bo1m vss o1_m I = 1e-3*(1-hi(v(clk,vss)-0.5*v(vdd,vss)))*(v(vdd,vss)*hi(v(odd,vss)-0.5*v(vdd,vss)) - v(o1_m,vss))
Co1m o1_m vss 1f
Ro1m o1_m vss 1G
Bo1s vss o1 I = 1e-3*hi(v(clk,vss)-0.5*v(vdd,vss))*(v(o1_m,vss) - v(o1,vss))
Co1s o1 vss 1f
Ro1s o1 vss 1G
Be2m vss e2_m I = 1e-3*(1-hi(v(clk,vss)-0.5*v(vdd,vss)))*(v(vdd,vss)*hi(v(e1,vss)-0.5*v(vdd,vss)) - v(e2_m,vss))
Ce2m e2_m vss 1f
Re2m e2_m vss 1G
Be2s vss e2 I = 1e-3*hi(v(clk,vss)-0.5*v(vdd,vss))*(v(e2_m,vss) - v(e2,vss))
Ce2s e2 vss 1f
Re2s e2 vss 1G
* divide by two: tg toggles on each rising edge
Btgm vss tg_m I = 1e-3*(1-hi(v(clk,vss)-0.5*v(vdd,vss)))*(v(vdd,vss)*(1-hi(v(tg,vss)-0.5*v(vdd,vss))) - v(tg_m,vss))
Ctgm tg_m vss 1f
Rtgm tg_m vss 1G
Btgs vss tg I = 1e-3*hi(v(clk,vss)-0.5*v(vdd,vss))*(v(tg_m,vss) - v(tg,vss))
Ctgs tg vss 1f
Rtgs tg vss 1G
Btgrm vss tg_m I = 1e-2*(1-hi(v(en,vss)-0.5*v(vdd,vss)))*(0 - v(tg_m,vss))
Btgrs vss tg I = 1e-2*(1-hi(v(en,vss)-0.5*v(vdd,vss)))*(0 - v(tg,vss))
* first pair of a word, taken while tg is low; the word, taken while tg is high
Bh0m vss h0_m I = 1e-3*(1-hi(v(clk,vss)-0.5*v(vdd,vss)))*(((1-hi(v(tg,vss)-0.5*v(vdd,vss)))*v(vdd,vss)*hi(v(e2,vss)-0.5*v(vdd,vss)) + (1-(1-hi(v(tg,vss)-0.5*v(vdd,vss))))*v(h0,vss)) - v(h0_m,vss))
Ch0m h0_m vss 1f
Rh0m h0_m vss 1G
Bh0s vss h0 I = 1e-3*hi(v(clk,vss)-0.5*v(vdd,vss))*(v(h0_m,vss) - v(h0,vss))
Ch0s h0 vss 1f
Rh0s h0 vss 1G
Bh1m vss h1_m I = 1e-3*(1-hi(v(clk,vss)-0.5*v(vdd,vss)))*(((1-hi(v(tg,vss)-0.5*v(vdd,vss)))*v(vdd,vss)*hi(v(o1,vss)-0.5*v(vdd,vss)) + (1-(1-hi(v(tg,vss)-0.5*v(vdd,vss))))*v(h1,vss)) - v(h1_m,vss))
Ch1m h1_m vss 1f
Rh1m h1_m vss 1G
Bh1s vss h1 I = 1e-3*hi(v(clk,vss)-0.5*v(vdd,vss))*(v(h1_m,vss) - v(h1,vss))
Ch1s h1 vss 1f
Rh1s h1 vss 1G
Bw0m vss w0_m I = 1e-3*(1-hi(v(clk,vss)-0.5*v(vdd,vss)))*((hi(v(tg,vss)-0.5*v(vdd,vss))*v(vdd,vss)*hi(v(h0,vss)-0.5*v(vdd,vss)) + (1-hi(v(tg,vss)-0.5*v(vdd,vss)))*v(w0,vss)) - v(w0_m,vss))
Cw0m w0_m vss 1f
Rw0m w0_m vss 1G
Bw0s vss w0 I = 1e-3*hi(v(clk,vss)-0.5*v(vdd,vss))*(v(w0_m,vss) - v(w0,vss))
Cw0s w0 vss 1f
Rw0s w0 vss 1G
Bw1m vss w1_m I = 1e-3*(1-hi(v(clk,vss)-0.5*v(vdd,vss)))*((hi(v(tg,vss)-0.5*v(vdd,vss))*v(vdd,vss)*hi(v(h1,vss)-0.5*v(vdd,vss)) + (1-hi(v(tg,vss)-0.5*v(vdd,vss)))*v(w1,vss)) - v(w1_m,vss))
Cw1m w1_m vss 1f
Rw1m w1_m vss 1G
Bw1s vss w1 I = 1e-3*hi(v(clk,vss)-0.5*v(vdd,vss))*(v(w1_m,vss) - v(w1,vss))
Cw1s w1 vss 1f
Rw1s w1 vss 1G
Bw2m vss w2_m I = 1e-3*(1-hi(v(clk,vss)-0.5*v(vdd,vss)))*((hi(v(tg,vss)-0.5*v(vdd,vss))*v(vdd,vss)*hi(v(e2,vss)-0.5*v(vdd,vss)) + (1-hi(v(tg,vss)-0.5*v(vdd,vss)))*v(w2,vss)) - v(w2_m,vss))
Cw2m w2_m vss 1f
Rw2m w2_m vss 1G
Bw2s vss w2 I = 1e-3*hi(v(clk,vss)-0.5*v(vdd,vss))*(v(w2_m,vss) - v(w2,vss))
Cw2s w2 vss 1f
Rw2s w2 vss 1G
Bw3m vss w3_m I = 1e-3*(1-hi(v(clk,vss)-0.5*v(vdd,vss)))*((hi(v(tg,vss)-0.5*v(vdd,vss))*v(vdd,vss)*hi(v(o1,vss)-0.5*v(vdd,vss)) + (1-hi(v(tg,vss)-0.5*v(vdd,vss)))*v(w3,vss)) - v(w3_m,vss))
Cw3m w3_m vss 1f
Rw3m w3_m vss 1G
Bw3s vss w3 I = 1e-3*hi(v(clk,vss)-0.5*v(vdd,vss))*(v(w3_m,vss) - v(w3,vss))
Cw3s w3 vss 1f
Rw3s w3 vss 1G
* outputs behind 1 kohm with 5 fF (tau 5 ps)
Boq0 nq0 vss V = v(vdd,vss)*hi(v(w0,vss)-0.5*v(vdd,vss))*hi(v(en,vss)-0.5*v(vdd,vss))
Roq0 nq0 q0 {1k*rspread}
Coq0 q0 vss {5f*cspread}
Boq1 nq1 vss V = v(vdd,vss)*hi(v(w1,vss)-0.5*v(vdd,vss))*hi(v(en,vss)-0.5*v(vdd,vss))
Roq1 nq1 q1 {1k*rspread}
Coq1 q1 vss {5f*cspread}
Boq2 nq2 vss V = v(vdd,vss)*hi(v(w2,vss)-0.5*v(vdd,vss))*hi(v(en,vss)-0.5*v(vdd,vss))
Roq2 nq2 q2 {1k*rspread}
Coq2 q2 vss {5f*cspread}
Boq3 nq3 vss V = v(vdd,vss)*hi(v(w3,vss)-0.5*v(vdd,vss))*hi(v(en,vss)-0.5*v(vdd,vss))
Roq3 nq3 q3 {1k*rspread}
Coq3 q3 vss {5f*cspread}
Boclk2 nclk2 vss V = v(vdd,vss)*hi(v(tg,vss)-0.5*v(vdd,vss))
Roclk2 nclk2 clk2 {1k*rspread}
Coclk2 clk2 vss {5f*cspread}
Ceven even vss 1f
Codd odd vss 1f
Cclk clk vss 1f
Cen en vss 1f
.ends rx_demux
