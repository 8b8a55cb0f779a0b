zq_cal: the ZQ block's own gates: its idle and running current, the clock gate's pulses, the selection
* One zq_cal as dq_slice wires it (half and en on one net, zq_en), the ZQ pin on the board's 240 ohm,
* the replica's codes held at 33 and 33 (tt's calibration) from level sources behind 1 kohm, the
* calibration clock from a 500 MHz bench clock (100 ohm, 20 ps edges, rising at 1, 3, 5 ... ns).
* zq_en and sel_pd from PWL sources behind 1 kohm with 20 ps edges, as the logic's flops drive them:
*   zq_en rises 50 ps after the clock's edge at 3 ns, falls at 11.5 ns (in the middle of the high
*   phase after the edge at 11 ns: the latch must hold it, so the pulse of 11 ns stays whole and none
*   comes at 13 ns), rises at 16.5 ns (in a low phase: the next pulse, at 17 ns, is whole) and
*   falls 50 ps after the edge at 21 ns. The gated clock gclk therefore carries whole pulses at 5, 7,
*   9, 11, 17, 19 and 21 ns: seven.
*   sel_pd rises 50 ps after the edge at 9 ns. The pins' nodes settle through the comparators'
*   input filters (0.4 ns) from the codes' arrival at 3.05 ns; the decisions read below come from
*   the edges at 7 and 9 ns (at 5 ns the filtered pin still lies below VDDQ/2: the state machine
*   waits SettleCycles after each code change).
* Figures (ngspice's own measures):
*   zqcal_idle_ua    mean current from vddq from 1 to 2.9 ns (zq_en low, the codes held: the
*                    replica's legs gated off; zq_vref's divider, 175 uA at tt, and leakage)
*   zqcal_idle2_ua   the same from 13.5 to 16 ns, after the first calibration window
*   zqcal_run_ma     mean current from vddq from 6 to 8 ns (zq_en high: both replicas on at 33)
*   zqcal_gclk_pulses rising crossings of VDD/2 on gclk over the run (7 expected)
*   zqcal_gclk_min_ps the narrowest of the seven pulses at VDD/2
*   zqcal_out_sel0   out at 8.9 ns (sel_pd = 0: the comparator on zq after the 7 ns decision; the
*                    pin sits above VDDQ/2 at code 33 with its half leg, so 1 is expected)
*   zqcal_out_sel1   out at 10.9 ns (sel_pd = 1: the comparator on zqmid after the 9 ns decision,
*                    below VDDQ/2 at these codes, so 0 is expected)
* Bench: `signoff sim bench/blocks/blocks.toml blk_zq_cal --corner tt -j 1`.
.include bench/models/sources.sp
.include ip/spice/zq_cal.sp
Vvddq vddq 0 {vdd}
Vvdd vdd 0 {vdd}
xlo lo 0 bench_level level=0
xhi hi 0 bench_level level={vdd}
Cw_lo lo 0 {cwire}
Cw_hi hi 0 {cwire}
* codes 33 = 100001b (pu0 first)
xz hi lo lo lo lo hi hi lo lo lo lo hi zq_en zq_en sel clk out zq zqmid vddq vdd 0 zq_cal
xck clk 0 bench_clk per=2n td=990p tr=20p rs=100
Ven en_s 0 pwl(0 0 3.04n 0 3.06n {vdd} 11.49n {vdd} 11.51n 0 16.49n 0 16.51n {vdd} 21.04n {vdd} 21.06n 0)
Ren en_s zq_en 1k
Vsel sel_s 0 pwl(0 0 9.04n 0 9.06n {vdd})
Rsel sel_s sel 1k
Rzq zq 0 240
* the logic's input on out
Nl_p outl out vdd vdd pmos_lvt nfin=2 adej=1.782e-15 pdej=5.4e-08 asej=1.782e-15 psej=5.4e-08
Nl_n outl out 0 0 nmos_lvt nfin=2 adej=1.782e-15 pdej=5.4e-08 asej=1.782e-15 psej=5.4e-08
Cw_clk clk 0 {cwire}
Cw_zq_en zq_en 0 {cwire}
Cw_sel sel 0 {cwire}
Cw_out out 0 {cwire}
Cw_outl outl 0 {cwire}
Cw_zq zq 0 {cwire}
.ic v(xz.xcu.q)=0 v(xz.xcu.qb)={vdd} v(xz.xcd.q)=0 v(xz.xcd.qb)={vdd}
.control
set num_threads=1
tran 5p 24n 0 3p
let vh = v(vdd)[0]/2
set vh = $&vh
meas tran i_idle avg i(vvddq) from=1n to=2.9n
meas tran i_idle2 avg i(vvddq) from=13.5n to=16n
meas tran i_run avg i(vvddq) from=6n to=8n
let zqcal_idle_ua = -1e6*i_idle
let zqcal_idle2_ua = -1e6*i_idle2
let zqcal_run_ma = -1e3*i_run
* rising crossings of gclk, counted on the transient's own points
let g = v(xz.gclk) gt vh
let n = length(g)
let a = g[1,n-1]
let b = g[0,n-2]
let r = (a - b) gt 0.5
let zqcal_gclk_pulses = mean(r)*length(r)
let zqcal_gclk_min_ps = 1e6
let k = 1
repeat 7
  set kk = $&k
  meas tran tr when v(xz.gclk)=$vh rise=$kk
  meas tran tf when v(xz.gclk)=$vh fall=$kk
  if (tf - tr)*1e12 < zqcal_gclk_min_ps
    let zqcal_gclk_min_ps = (tf - tr)*1e12
  end
  let k = k + 1
end
meas tran zqcal_out_sel0 find v(out) at=8.9n
meas tran zqcal_out_sel1 find v(out) at=10.9n
print zqcal_idle_ua zqcal_idle2_ua zqcal_run_ma zqcal_gclk_pulses zqcal_gclk_min_ps
print zqcal_out_sel0 zqcal_out_sel1
rusage all
.endc
.end
