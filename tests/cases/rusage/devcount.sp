devcount: a small deck for the transistor count (meas.devcount) against ngspice's own expansion
* Nested subcircuits (three levels), a subcircuit with no devices of its own, a cell defined and
* never instantiated (devcount_sub.inc), an include by relative path, continuation lines,
* parameters, devices at the top level.
* Count: leaf 2; mid_top = 2 leaf + 1 = 5; wrap = 2 mid_top = 10 (none of its own);
* top level: xdut (wrap) 10 + xleaf 2 + xmid 5 + 2 own = 19.
.include devcount_sub.inc
.subckt Mid_Top inp outp vss w=1
xL1 inp outp vss leaf w={2*w}
xl2 outp INNER vss leaf
NTOP INNER inp outp vss NMOS_LVT nfin=1
.ends mid_top
.subckt wrap a b vss
xa a b vss mid_top w=2
xb b
+ a vss mid_top
R1 a b 1k
.ends wrap
Vdd VDD 0 0.7
Vin in 0 pulse(0 0.7 0 10p 10p 50p 100p)
xdut in VDD 0 wrap
xleaf VDD in 0 leaf
xmid in VDD 0 mid_top w=3
Nouter in VDD 0 0 nmos_lvt nfin=1
Nouter2 VDD in
+ 0 0 pmos_lvt nfin=1
.control
set num_threads=1
listing e
.endc
.end
