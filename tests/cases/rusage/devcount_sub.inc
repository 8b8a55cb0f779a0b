* Included by devcount.sp (a relative path, from the deck's folder): a leaf cell and a cell that
* is defined and never instantiated.
.subckt leaf a b vss params: w=1
N1 mid b vss vss nmos_lvt nfin={w}
Np2 mid a vss
+ vss pmos_lvt nfin=2 ; inline comment
R1 a mid 1k
C1 mid 0 1f
.ends leaf
.subckt unused a vss
N1 a a vss vss nmos_lvt nfin=1
N2 a a vss vss nmos_lvt nfin=1
.ends unused
