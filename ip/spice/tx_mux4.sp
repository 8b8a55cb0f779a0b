* tx_mux4: quarter-rate 4:1 transmission-gate mux, four bits at 2 GHz to one stream at 8 Gb/s.
* It takes d0..d3 from the serialiser and drives din of tx_driver.
*
* Topology:
*   clocks: each ck* -> INV -> c*_b -> INV -> c*   (the source sees one small gate)
*   window gates, rising edges only: sel_k_b = NAND2(c_k, c_(k+90)_b), sel_k = INV(sel_k_b)
*       window 0: c0 AND NOT c90, window 1: c90 AND NOT c180, window 2: c180 AND NOT c270,
*       window 3: c270 AND NOT c0
*     each window opens when its phase rises and closes when the next phase rises, so neither edge
*     of a window comes from a falling clock edge and the clocks' duty does not move the data
*     (it may lie anywhere between 25 % and 75 %; the phases' rising edges must be 125 ps apart).
*     The closing input (c_(k+90)_b) is one inverter earlier than the opening input (c_k), and the
*     gates close fast and open slowly (NAND2: strong pmos, one-fin series nmos; select inverter:
*     strong nmos, one-fin pmos), so there is a short gap, not an overlap, between two windows.
*   data: d_k -> INV -> db_k -> TG (sel_k, sel_k_b) -> mx   (the four TGs share mx)
*   output: mx -> INV -> INV -> INV (large) -> dout         (non-inverting overall: dout = d_k)
*   Each window is 125 ps long; d0 goes out first (the 125 ps after ck0 rises).
*
* Ports:
*   d0..d3            in   vdd, 2 GHz    serialiser bits; each steady 125 ps either side of its window
*   ck0 ck90 ck180 ck270  in   vdd, 2 GHz    quarter-rate phases, rising edges 125 ps apart
*   dout              out  vdd, 8 Gb/s   serial stream to tx_driver.din
*   vdd vss           supplies
*
* Operating point: full-swing CMOS on vdd; no static current. The TG node mx is driven by one data
* inverter at a time and holds its charge in the short gaps between windows.
* Timing (schematic, transistors; bench/blocks/tx_mux4.sp, `signoff sim bench/blocks/blocks.toml
* blk_tx_mux4 --corner C --at cwire=0.15e-15 -j 1 --out DIR`, commit 5d1137e, loaded by the locked
* tx_driver at the codes nearest 40 ohm), clock edge to dout, mean over 22 dout edges:
*   corner | 50 % duty | 53 % duty | largest dout shift | windows overlapping | longest gap | dout to pad
*   tt     | 53.25 ps  | 53.25 ps  | 0.003 ps           | 0 ps                | 3.0 ps      | 71.9 ps
*   ss     | 68.63 ps  | 68.63 ps  | 0.007 ps           | 0 ps                | 3.0 ps      | 92.0 ps
*   ff     | 43.72 ps  | 43.72 ps  | 0.003 ps           | 0 ps                | 2.4 ps      | 60.1 ps
* (edges spread over 53.02..53.48 ps at tt, rising against falling bits); 0 errors in 36 bits at dout
* and at the pad, at either duty and every corner (same runs). The mux delay is 4.4 ps longer at tt than
* before the driver's lock (48.86 ps): din's load is still 76 fins, now 26 of pmos and 50 of nmos
* (46 and 30 before); the cause was not isolated.
*
* Sizing:
*   device              | nfin, m | role                 | why this size
*   Nn_c*a, Np_c*a      | 2, 1    | clock input inverter | a small gate on the bench's source; drives c*b and one NAND2 input
*   Nn_c*b / Np_c*b     | 3 / 2, 1 | clock buffer        | drives one NAND2 input; the weaker pmos delays the window's opening
*   Np_s*               | 2, 1    | NAND2 pmos           | closes the window fast (sel_k_b rises)
*   Nn_s*               | 1, 1    | NAND2 nmos (series)  | opens it slowly: the gap between windows
*   Nn_i* / Np_i*       | 3 / 1, 1 | select inverter     | drives the TG's nmos gate (2 fins): fast off, slow on
*   Nn_d*, Np_d*        | 2, 1    | data inverter        | drives the TG and mx (four TGs, one inverter)
*   Nt*n, Nt*p          | 2, 1    | TG                   | on-resistance ~1.6 kohm (estimated from the fins), small against the 125 ps window
*   Nn_o1, Np_o1        | 2, 1    | output stage 1       | light load on mx
*   Nn_o2, Np_o2        | 4, 1    | output stage 2       | fan-out 2 to 3
*   Nn_o3, Np_o3        | 8, 1    | output stage 3       | drives din of tx_driver (76 fins plus wire)
*
* Wire load: C... net 0 {cwire} on every net made here.
* Junctions: every device carries its source/drain junction area and perimeter (adej, pdej, asej,
* psej) by the house style's rule (docs/house-style.md, junction geometry): one diffusion a terminal,
* and where k terminals of one type meet on an inner net they share ceil(k/2) diffusions (a stack's
* inner node: half each); a drain adds about 0.013 fF a fin (bench/blocks/junction.sp).
* Device count: 62.
* Known limits: pre-layout; the windows' edges come from the buffered clocks, so skew between the
* phases inside the cell or at its inputs moves the bit boundaries; mx floats for a few ps between
* windows; din of tx_driver (76 fins) is a heavy load for the 8-fin output stage. The block bench
* loads it with tx_driver on the ZQ calibration's codes at the corner (bench/block_codes.py runs the
* calibration first); the deck run alone keeps codes typed in by corner (rspread).
* Bench: bench/blocks/tx_mux4.sp (mux delay at 50 % and 53 % duty, window overlap and gap, dout
* edges, bit check at 8 Gb/s into tx_driver).

.subckt tx_mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 dout vdd vss
* source/drain junctions a fin (docs/house-style.md, junction geometry): area fin pitch x diffusion
* length (27 nm x 33 nm), perimeter one fin pitch
.param ja=8.91e-16 jp=27e-9

* clock buffers
Np_c0a c0_b ck0 vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_c0a c0_b ck0 vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Np_c0b c0 c0_b vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_c0b c0 c0_b vss vss nmos_lvt nfin=3 adej={3*ja} pdej={3*jp} asej={3*ja} psej={3*jp}
Np_c1a c90_b ck90 vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_c1a c90_b ck90 vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Np_c1b c90 c90_b vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_c1b c90 c90_b vss vss nmos_lvt nfin=3 adej={3*ja} pdej={3*jp} asej={3*ja} psej={3*jp}
Np_c2a c180_b ck180 vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_c2a c180_b ck180 vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Np_c2b c180 c180_b vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_c2b c180 c180_b vss vss nmos_lvt nfin=3 adej={3*ja} pdej={3*jp} asej={3*ja} psej={3*jp}
Np_c3a c270_b ck270 vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_c3a c270_b ck270 vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Np_c3b c270 c270_b vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_c3b c270 c270_b vss vss nmos_lvt nfin=3 adej={3*ja} pdej={3*jp} asej={3*ja} psej={3*jp}

* window gates, rising edges only: window k opens when phase k rises and closes when the next phase
* rises: sel_k_b = NAND(c_k, c_(k+90)_b), sel_k = INV(sel_k_b)
Np_s0a sel0_b c0 vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Np_s0b sel0_b c90_b vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nn_s0a sel0_b c0 xs0 vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nn_s0b xs0 c90_b vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Np_s1a sel1_b c90 vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Np_s1b sel1_b c180_b vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nn_s1a sel1_b c90 xs1 vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nn_s1b xs1 c180_b vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Np_s2a sel2_b c180 vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Np_s2b sel2_b c270_b vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nn_s2a sel2_b c180 xs2 vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nn_s2b xs2 c270_b vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Np_s3a sel3_b c270 vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Np_s3b sel3_b c0_b vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nn_s3a sel3_b c270 xs3 vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nn_s3b xs3 c0_b vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Np_i0 sel0 sel0_b vdd vdd pmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={1*ja} psej={1*jp}
Nn_i0 sel0 sel0_b vss vss nmos_lvt nfin=3 adej={3*ja} pdej={3*jp} asej={3*ja} psej={3*jp}
Np_i1 sel1 sel1_b vdd vdd pmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={1*ja} psej={1*jp}
Nn_i1 sel1 sel1_b vss vss nmos_lvt nfin=3 adej={3*ja} pdej={3*jp} asej={3*ja} psej={3*jp}
Np_i2 sel2 sel2_b vdd vdd pmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={1*ja} psej={1*jp}
Nn_i2 sel2 sel2_b vss vss nmos_lvt nfin=3 adej={3*ja} pdej={3*jp} asej={3*ja} psej={3*jp}
Np_i3 sel3 sel3_b vdd vdd pmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={1*ja} psej={1*jp}
Nn_i3 sel3 sel3_b vss vss nmos_lvt nfin=3 adej={3*ja} pdej={3*jp} asej={3*ja} psej={3*jp}

* data inverters
Np_d0 db0 d0 vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nn_d0 db0 d0 vss vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Np_d1 db1 d1 vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nn_d1 db1 d1 vss vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Np_d2 db2 d2 vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nn_d2 db2 d2 vss vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Np_d3 db3 d3 vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nn_d3 db3 d3 vss vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}

* transmission gates onto mx
Nt0n mx sel0 db0 vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={0.5*2*ja} psej={0.5*2*jp}
Nt0p mx sel0_b db0 vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={0.5*2*ja} psej={0.5*2*jp}
Nt1n mx sel1 db1 vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={0.5*2*ja} psej={0.5*2*jp}
Nt1p mx sel1_b db1 vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={0.5*2*ja} psej={0.5*2*jp}
Nt2n mx sel2 db2 vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={0.5*2*ja} psej={0.5*2*jp}
Nt2p mx sel2_b db2 vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={0.5*2*ja} psej={0.5*2*jp}
Nt3n mx sel3 db3 vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={0.5*2*ja} psej={0.5*2*jp}
Nt3p mx sel3_b db3 vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={0.5*2*ja} psej={0.5*2*jp}

* output buffer: three inverters (mx carries the inverted bit)
Np_o1 o1 mx vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_o1 o1 mx vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Np_o2 o2 o1 vdd vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Nn_o2 o2 o1 vss vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Np_o3 dout o2 vdd vdd pmos_lvt nfin=8 adej={8*ja} pdej={8*jp} asej={8*ja} psej={8*jp}
Nn_o3 dout o2 vss vss nmos_lvt nfin=8 adej={8*ja} pdej={8*jp} asej={8*ja} psej={8*jp}

* wire load on every net made here
C1 c0_b 0 {cwire}
C2 c90_b 0 {cwire}
C3 c180_b 0 {cwire}
C4 c270_b 0 {cwire}
C5 c0 0 {cwire}
C6 c90 0 {cwire}
C7 c180 0 {cwire}
C8 c270 0 {cwire}
C9 sel0_b 0 {cwire}
C10 sel1_b 0 {cwire}
C11 sel2_b 0 {cwire}
C12 sel3_b 0 {cwire}
C13 sel0 0 {cwire}
C14 sel1 0 {cwire}
C15 sel2 0 {cwire}
C16 sel3 0 {cwire}
C17 xs0 0 {cwire}
C18 xs1 0 {cwire}
C19 xs2 0 {cwire}
C20 xs3 0 {cwire}
C21 db0 0 {cwire}
C22 db1 0 {cwire}
C23 db2 0 {cwire}
C24 db3 0 {cwire}
C25 mx 0 {cwire}
C26 o1 0 {cwire}
C27 o2 0 {cwire}
.ends tx_mux4
