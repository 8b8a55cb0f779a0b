* overstress_names: a small deck for the overstress measure's flattener (meas.overstress), whose
* ngspice expansion (`listing e`) is in overstress_names.listing (make_overstress_listing.sh).
* Nested subcircuits, mixed case, "params:" and bare parameters, continuation lines, an inline
* comment, ground as 0 and as gnd, a .global net, a device outside the instance.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.global VBIAS
.subckt Leaf A b VSS params: w=1
N1 Mid b VSS VSS nmos_lvt nfin={w}
Np2 mid A vbias
+ VSS pmos_lvt nfin=2 ; inline comment
R1 A Mid 1k
C1 Mid gnd 1f
Ngnd gnd b Mid VSS pmos_lvt
+ nfin = 2
.ends Leaf
.subckt Mid_Top inp outp vss w=1
xL1 inp outp vss Leaf w={2*w}
xl2 outp INNER vss leaf
NTOP INNER inp outp 0 NMOS_LVT nfin=1
R2 INNER 0 1k
.ends mid_top
Vdd VDD 0 0.7
Vbias vbias 0 0.35
Vin in 0 pulse(0 0.7 0 10p 10p 50p 100p)
xDUT in VDD 0 mid_top w=3
xOther VDD in 0 leaf
Nouter in VDD 0 0 nmos_lvt nfin=1
.control
set num_threads=1
op
listing e
.endc
.end
