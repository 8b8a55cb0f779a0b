* term bench: termination settling after tx_en falls (settle_ns) and the crowbar current of the
* turnaround (crowbar_peak_ma)
*
* The driver drives a 0 (tx_en = 1, din = 0, pull-down code pd) while the far end already holds the line
* low, as a DRAM read begins: 34 ohm to vss (the DRAM's pull-down) with 200 fF, and 200 fF at the pad
* (no channel between them: the far end sits at the pad). The pad is near 0 V. At 0.5 ns tx_en falls
* (PWL behind 1 kohm, 20 ps edge, as a bench_level with a real edge): the pull-downs release and the
* pull-up legs of code tpu turn on as the termination to VDDQ, so the pad rises to the divider
* VDDQ x 34 / (34 + Z_term). With din low, this is the turnaround at which the termination could
* overlap the pull-downs.
* Measured: the pad voltage. settle_ns is the time from tx_en falling through vdd/2 until the pad stays
* within 5 % of its final value (the value at 3.0 ns, where it is flat); pad_final_mv is that value and
* term_ohm_est = 34 ohm x (VDDQ - v_final) / v_final the termination it implies (a large-signal estimate,
* not the VDDQ/2 figure of the driver bench).
* crowbar_peak_ma: the peak, from 0.4 ns to 3 ns, of the smaller of the pull-up block's current (vddq
* to pad) and the pull-down block's current (pad to vss), each the sum of its six leg resistors'
* currents: the current that flows from VDDQ to ground through both blocks at once.
* Codes: picked by the corner's rspread (0.8: ff, 1.0: tt, 1.2: ss), each the pull-down and termination
* codes that the driver bench (bench/blocks/tx_driver.sp) found nearest 40 ohm at that corner.

.include bench/models/sources.sp
.include ip/spice/tx_driver.sp

* codes by corner (from the driver bench)
.param pd_c = {rspread < 0.9 ? 26 : (rspread > 1.1 ? 41 : 33)}
.param tpu_c = {rspread < 0.9 ? 26 : (rspread > 1.1 ? 42 : 33)}

Vdd vdd 0 {vdd}
Vddq vddq 0 {vdd}
xlo lo 0 bench_level level=0
xpd0 pd0 0 bench_level level={vdd*(pd_c - 2*floor(pd_c/2))}
xpd1 pd1 0 bench_level level={vdd*(floor(pd_c/2) - 2*floor(pd_c/4))}
xpd2 pd2 0 bench_level level={vdd*(floor(pd_c/4) - 2*floor(pd_c/8))}
xpd3 pd3 0 bench_level level={vdd*(floor(pd_c/8) - 2*floor(pd_c/16))}
xpd4 pd4 0 bench_level level={vdd*(floor(pd_c/16) - 2*floor(pd_c/32))}
xpd5 pd5 0 bench_level level={vdd*floor(pd_c/32)}
xtp0 tp0 0 bench_level level={vdd*(tpu_c - 2*floor(tpu_c/2))}
xtp1 tp1 0 bench_level level={vdd*(floor(tpu_c/2) - 2*floor(tpu_c/4))}
xtp2 tp2 0 bench_level level={vdd*(floor(tpu_c/4) - 2*floor(tpu_c/8))}
xtp3 tp3 0 bench_level level={vdd*(floor(tpu_c/8) - 2*floor(tpu_c/16))}
xtp4 tp4 0 bench_level level={vdd*(floor(tpu_c/16) - 2*floor(tpu_c/32))}
xtp5 tp5 0 bench_level level={vdd*floor(tpu_c/32)}

* tx_en: high, falls at 0.5 ns with a 20 ps edge, behind 1 kohm
ven en_s 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
ren en_s tx_en 1k

* din = 0; pull-up drive code all off (only the termination code matters after tx_en falls)
xdut lo tx_en lo lo lo lo lo lo pd0 pd1 pd2 pd3 pd4 pd5 tp0 tp1 tp2 tp3 tp4 tp5 pad vddq vdd 0 tx_driver

* pad load and the far end holding the line low
cpad pad 0 200f
cfar pad 0 200f
rdram pad 0 34

* wire load on the nets tied to the cell's ports
Cw1 tx_en 0 {cwire}
Cw2 pad 0 {cwire}

.control
set num_threads=1
save v(tx_en) v(pad) v(vdd)
+ @r.xdut.xpu0.r1[i] @r.xdut.xpu1.r1[i] @r.xdut.xpu2.r1[i] @r.xdut.xpu3.r1[i] @r.xdut.xpu4.r1[i] @r.xdut.xpu5.r1[i]
+ @r.xdut.xpd0.r1[i] @r.xdut.xpd1.r1[i] @r.xdut.xpd2.r1[i] @r.xdut.xpd3.r1[i] @r.xdut.xpd4.r1[i] @r.xdut.xpd5.r1[i]
tran 1p 3n
let vd = v(vdd)[0]
let vh = vd/2
meas tran ten when v(tx_en)=$&vh fall=1
meas tran vf find v(pad) at=3n
let outside = abs(v(pad) - vf) gt 0.05*vf
let tl = vecmax(outside*time)
let settle = (tl - ten)*1e9
let vfm = vf*1000
let zt = 34*(vd - vf)/vf
* crowbar: the smaller of the pull-up block's current (vddq to pad) and the pull-down block's (pad to
* vss), each the sum of its six leg resistors' currents; its peak over the turnaround
let ipub = -(@r.xdut.xpu0.r1[i] + @r.xdut.xpu1.r1[i] + @r.xdut.xpu2.r1[i] + @r.xdut.xpu3.r1[i] + @r.xdut.xpu4.r1[i] + @r.xdut.xpu5.r1[i])
let ipdb = @r.xdut.xpd0.r1[i] + @r.xdut.xpd1.r1[i] + @r.xdut.xpd2.r1[i] + @r.xdut.xpd3.r1[i] + @r.xdut.xpd4.r1[i] + @r.xdut.xpd5.r1[i]
let icb = (ipub + ipdb - abs(ipub - ipdb))/2
meas tran icbmax max icb from=0.4n to=3n
let icbma = icbmax*1000
echo "settle_ns = $&settle"
echo "crowbar_peak_ma = $&icbma"
echo "pad_final_mv = $&vfm"
echo "term_ohm_est = $&zt"
rusage
.endc
.end
