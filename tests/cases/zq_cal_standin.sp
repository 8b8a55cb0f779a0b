* A stand-in for zq_cal with zq_cal's ports, for the tests of the ZQ comparator's kick and
* comparator decks (tests/test_zq_char.py): no transistor, known answers.
*   vref: 2 kohm / 2 kohm from vddq (1 kohm, VDDQ/2) with 10 pF, kicked by {sti_ikick} for 51 ps
*     (50 ps and two 1 ps edges) from 190 ps after each rising edge of clk (at 1.01 ns + k 2 ns):
*     a charge Q = {sti_ikick} x 51 ps an edge, settled at the edges to
*     -(Q/C) exp(-1.81 ns / tau) / (1 - exp(-2 ns / tau)) against VDDQ/2, tau = 10 ns.
*   the comparator: dec follows the comparison of zq with vref during the 50 ps window from 10 ps
*     after each rising edge (before the kick) and holds it between: 1 when v(zq) - v(vref) >
*     {sti_trip} + {sti_hyst}/2 after a
*     decision 0, > {sti_trip} - {sti_hyst}/2 after a 1 (prev: dec held through the window);
*     out = dec.
*   xcu and xcd: stand-ins for the comparators' output latches (their q and qb take the decks'
*     .ic lines).
* The test writes the three .param lines (sti_trip, sti_hyst, sti_ikick) before this file.
.subckt sti_latch vss
Rq q vss 1meg
Rqb qb vss 1meg
.ends sti_latch

.subckt zq_cal pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 half en sel_pd clk out zq zqmid
+ vddq vdd vss
R1 vddq vref 2k
R2 vref vss 2k
C1 vref vss 10p
Vwin win vss pulse(0 1 1.02n 1p 1p 50p 2n)
Vkw kw vss pulse(0 1 1.2n 1p 1p 50p 2n)
Bkick vref vss I = {sti_ikick} * v(kw)
Cdec dec vss 1f
Rdec dec vss 1g
Bdec vss dec I = 0.1m * v(win) * ({vdd} * 0.5 * (1 + tanh((v(zq) - v(vref) - {sti_trip} - {sti_hyst} / 2 + {sti_hyst} * v(prev) / {vdd}) / 0.5u)) - v(dec))
Cprev prev vss 1f
Rprev prev vss 1g
Bprev vss prev I = 0.1m * (1 - v(win)) * (v(dec) - v(prev))
Bout out vss V = v(dec)
Rzqmid zqmid vss 1meg
xcu vss sti_latch
xcd vss sti_latch
.ends zq_cal
