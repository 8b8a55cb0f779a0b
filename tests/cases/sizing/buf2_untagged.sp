* buf2_untagged: a test case of the sizing table's generator (report/sizing.py, tests/test_sizing.py): a
* NAND2 and an output inverter whose devices scale with w, one of them with m = 2; Nn_k, after
* the wire loads, stands under no tag, so the
* generator writes no table between the markers.
* <!-- sizing:begin -->
* <!-- sizing:end -->

.subckt buf2_untagged a b y vdd vss params: w=1
* a comment ends no group that has not begun
* size: NAND2 a, b (x) | a light load on a and b
Np_1 x a vdd vdd pmos_lvt nfin=2
Np_2 x b vdd vdd pmos_lvt nfin=2
Nn_1 x a xs vss nmos_lvt nfin=4
Nn_2 xs b vss vss nmos_lvt nfin=4
* size: output inverter (y) | drives 36w fins of the next stage,
* size+: a fan-out of about 3
Nn_o y x vss vss nmos_lvt nfin={8*w}
Np_o y x vdd vdd pmos_lvt
+ nfin={ w*12 } m=2
C1 x 0 {cwire}
C2 xs 0 {cwire}
Nn_k y a vss vss nmos_lvt nfin=1
.ends buf2_untagged
