strobe_delay: in to out and outb over all 64 codes in one transient; step, monotonicity, range, skew, duty
* The strobe (4 GHz, 25 ps edges, 100 ohm source) drives the delay line with en held high; out
* clocks the even rx_slicer and rx_demux, outb the odd rx_slicer, as in dq_slice. Of the demux only
* its clock input is here: its first inverter (2/2 fins, rx_demux's own, held to it by a test), the
* one gate through which the demux loads out; with the whole demux every code's delays were the same
* within 0.011 ps at all six points, at twice the cost (docs/cost-bringup.md). Of each slicer only its
* clock buffer is here: rx_slicer's own two inverters (clk to clk_b, 4/3 fins, then clk_i, 24/16;
* held to it by a test), the one path through which a slicer loads its clock; with both whole slicers
* every code's delays of out and outb were the same within 0.01 ps (the print's resolution) at tt
* with doubled wire loads, at 18 % fewer device evaluations (docs/cost-offset-delay.md).
* Largest time step 1.5 ps (1.1 ps before it, and 1 ps, tran's step, before that) and the lane's
* tolerances (reltol 5e-3, abstol 1e-10); against 1 ps and the default tolerances every figure at
* the six points moved by less than 2 % at 1.1 ps (docs/cost-offset-delay.md). Against 1.1 ps, at
* the six points (tt, ss, ff, each with both wire loads; `signoff sim signoff/dataslice.toml delay
* --corner C -j 1` on trees of commit eb4553d at 1.1 and at 1.5 ps, runs of 2026-12-21): 35,426
* time points for 47,189 and 22 to 24 % fewer iterations, delay_step within 0.04 ps, delay_range
* within 0.23 %, monotonic everywhere, every code's delay 0.13 to 0.19 ps later on average (at most
* 0.44 ps), out's smallest step at ff 0.951 to 0.896 ps. At 2 ps delay_step moved by up to 0.15 ps
* and out's smallest step at ff by 20 %: not kept (the offset and delay benches' cost page,
* sections The delay bench at a largest step of 2 ps and of 1.5 ps).
* The code counts up once, 0 to 63, one code every 750 ps (three strobe periods): bit k is a pulse
* source of period 2^(k+1) x 750 ps (20 ps edges) behind 1 kohm, as bench_level's source impedance.
* In each code's window the code lines change at its start; the strobe falls 200 ps and rises
* 325 ps after it, and those two edges are the code's samples: in's fall number 4 + 3 code and its
* rise number 5 + 3 code, counted from the start (edge n of out answers edge n of in; the line
* starts from its DC state with in low):
*   out_ps  = out's rising edge minus in's rising edge (the even slicer's clock),
*   outb_ps = outb's rising edge minus in's falling edge (the odd slicer's clock),
* both at vdd/2. An edge must leave the line before the next code's change at 750 ps, so out_ps
* must stay under 425 ps and outb_ps under 550 ps; the bench fails (no figures) if one reaches its
* bound. (With windows of 500 ps the bound was 300 ps, and with the junction geometry the binary
* line's code 63 reached 282.8 ps at ss: too close for the doubled and the 1 fF wire loads. out's
* rise was sampled 75 ps after the code change before: at the carries into segments 4 to 6 the
* thermometer line's decoder had not settled by then, and out's steps came in pairs, 8.28 then
* 0.13 ps at codes 48 and 49 at ss with 1 fF a net; sampled at 325 ps they read 2.63 to 4.85 ps.)
* Prints one line a code ("code N out_ps X outb_ps Y skew_ps S duty_pct D"), then for each output
* X (out, outb) step_X_ps (largest step between consecutive codes), step_min_X_ps (smallest),
* monotonic_X (1 when every step is positive), range_X_ps (code 63 minus code 0), delay0_X_ps and
* delay63_X_ps; then the worse of the two as
* step_ps (the larger), monotonic (the smaller) and range_ps (the smaller); skew_ps, the largest
* |outb_ps - out_ps| (outb's rise against half a period after out's), and duty_min_pct /
* duty_max_pct of out (its high time over the 250 ps period).
* Cost: one transient of 48.75 ns; 417 to 529 s a point at tt, ss and ff, both wire loads (ngspice's
* analysis time at the end of the log, runs of 2026-12-20 on commit dbee47f's circuit, with every
* core of the machine busy; 223 devices in the line against 131 before, and windows of 750 ps
* against 500). The binary line's runs of 2026-12-19: 115 to 134 s a point, 32.5 ns (116 CPU s at
* tt against 337 s with the whole demux, back to back: docs/cost-bringup.md). The deck's time
* points, iterations and CPU before and after the slicers' stand-in, the 1.1 ps step and the
* tolerances: docs/cost-offset-delay.md (`rusage all` prints the counts at the end of the log).
.include bench/models/sources.sp
Vdd vdd 0 {vdd}
xstb in 0 bench_clk per=250p td=62.5p tr=25p rs=100
xen en 0 bench_level level={vdd}
* binary count: c_k toggles every 2^k windows of 750 ps, from 750 ps on (window 0 is code 0)
V0 c0s 0 pulse(0 {vdd} 1490p 20p 20p 730p 1500p)
V1 c1s 0 pulse(0 {vdd} 2240p 20p 20p 1480p 3000p)
V2 c2s 0 pulse(0 {vdd} 3740p 20p 20p 2980p 6000p)
V3 c3s 0 pulse(0 {vdd} 6740p 20p 20p 5980p 12000p)
V4 c4s 0 pulse(0 {vdd} 12740p 20p 20p 11980p 24000p)
V5 c5s 0 pulse(0 {vdd} 24740p 20p 20p 23980p 48000p)
R0 c0s c0 1k
R1 c1s c1 1k
R2 c2s c2 1k
R3 c3s c3 1k
R4 c4s c4 1k
R5 c5s c5 1k
xdut in c0 c1 c2 c3 c4 c5 out outb en vdd 0 strobe_delay
* next stages: each slicer's clock buffer (rx_slicer's own two inverters, clk to clk_b to
* clk_i, 4/3 then 24/16 fins, each net with its wire load; held to rx_slicer by a test), the
* one path through which a slicer loads its clock, and, on out, the demux's clock input (its
* first inverter; the rest of the demux loads out only through that gate)
Nse_ckb_p se_clk_b out vdd vdd pmos_lvt nfin=4 adej=3.564e-15 pdej=1.08e-07 asej=3.564e-15 psej=1.08e-07
Nse_ckb_n se_clk_b out 0 0 nmos_lvt nfin=3 adej=2.673e-15 pdej=8.1e-08 asej=2.673e-15 psej=8.1e-08
Nse_cki_p se_clk_i se_clk_b vdd vdd pmos_lvt nfin=24 adej=2.1384e-14 pdej=6.48e-07 asej=2.1384e-14 psej=6.48e-07
Nse_cki_n se_clk_i se_clk_b 0 0 nmos_lvt nfin=16 adej=1.4256e-14 pdej=4.32e-07 asej=1.4256e-14 psej=4.32e-07
Nso_ckb_p so_clk_b outb vdd vdd pmos_lvt nfin=4 adej=3.564e-15 pdej=1.08e-07 asej=3.564e-15 psej=1.08e-07
Nso_ckb_n so_clk_b outb 0 0 nmos_lvt nfin=3 adej=2.673e-15 pdej=8.1e-08 asej=2.673e-15 psej=8.1e-08
Nso_cki_p so_clk_i so_clk_b vdd vdd pmos_lvt nfin=24 adej=2.1384e-14 pdej=6.48e-07 asej=2.1384e-14 psej=6.48e-07
Nso_cki_n so_clk_i so_clk_b 0 0 nmos_lvt nfin=16 adej=1.4256e-14 pdej=4.32e-07 asej=1.4256e-14 psej=4.32e-07
Ndmx_p dmx_ck out vdd vdd pmos_lvt nfin=2 adej=1.782e-15 pdej=5.4e-8 asej=1.782e-15 psej=5.4e-8
Ndmx_n dmx_ck out 0 0 nmos_lvt nfin=2 adej=1.782e-15 pdej=5.4e-8 asej=1.782e-15 psej=5.4e-8
* wire load on the nets tied to the block's ports and the loads' outputs
Cw_in in 0 {cwire}
Cw_en en 0 {cwire}
Cw_c0 c0 0 {cwire}
Cw_c1 c1 0 {cwire}
Cw_c2 c2 0 {cwire}
Cw_c3 c3 0 {cwire}
Cw_c4 c4 0 {cwire}
Cw_c5 c5 0 {cwire}
Cw_out out 0 {cwire}
Cw_outb outb 0 {cwire}
Cw_se_clk_b se_clk_b 0 {cwire}
Cw_se_clk_i se_clk_i 0 {cwire}
Cw_so_clk_b so_clk_b 0 {cwire}
Cw_so_clk_i so_clk_i 0 {cwire}
Cw_dmx_ck dmx_ck 0 {cwire}
.options method=gear reltol=5e-3 abstol=1e-10
.control
set num_threads=1
save in out outb vdd
setplot const
let dro = vector(64)
let drb = vector(64)
let skw = vector(64)
let dut = vector(64)
let code = 0
let n = 0
tran 1p 48.75n 0 1.5p
meas tran vsup find v(vdd) at=10p
let vh = vsup / 2
while code < 64
  let n = 4 + 3 * code
  let nr = 5 + 3 * code
  meas tran tir when v(in) = $&vh rise=$&nr
  meas tran tif when v(in) = $&vh fall=$&n
  meas tran tor when v(out) = $&vh rise=$&nr
  meas tran tof when v(out) = $&vh fall=$&nr
  meas tran tbr when v(outb) = $&vh rise=$&n
  set tp = $curplot
  setplot const
  let dro[code] = ({$tp}.tor - {$tp}.tir) * 1e12
  let drb[code] = ({$tp}.tbr - {$tp}.tif) * 1e12
  let skw[code] = drb[code] - dro[code]
  let dut[code] = ({$tp}.tof - {$tp}.tor) / 250e-12 * 100
  let d1 = dro[code]
  let d2 = drb[code]
  let s1 = skw[code]
  let u1 = dut[code]
  echo "code $&code out_ps $&d1 outb_ps $&d2 skew_ps $&s1 duty_pct $&u1"
  setplot $tp
  let code = code + 1
end
setplot const
let bad = 0
if maximum(dro) >= 425
  let bad = 1
end
if maximum(drb) >= 550
  let bad = 1
end
if minimum(dro) <= 0
  let bad = 1
end
if minimum(drb) <= 0
  let bad = 1
end
if bad > 0
  echo "ERROR: a delay outside its window (out 0 to 425 ps, outb 0 to 550 ps): a code's window does not hold its edge; no figures"
else
  let so = dro[1] - dro[0]
  let somax = so
  let somin = so
  let sb = drb[1] - drb[0]
  let sbmax = sb
  let sbmin = sb
  let i = 2
  while i < 64
    let so = dro[i] - dro[i - 1]
    let sb = drb[i] - drb[i - 1]
    if so > somax
      let somax = so
    end
    if so < somin
      let somin = so
    end
    if sb > sbmax
      let sbmax = sb
    end
    if sb < sbmin
      let sbmin = sb
    end
    let i = i + 1
  end
  let mo = 0
  if somin > 0
    let mo = 1
  end
  let mb = 0
  if sbmin > 0
    let mb = 1
  end
  let ro = dro[63] - dro[0]
  let rb = drb[63] - drb[0]
  let o0 = dro[0]
  let o63 = dro[63]
  let b0 = drb[0]
  let b63 = drb[63]
  echo "step_out_ps = $&somax"
  echo "step_min_out_ps = $&somin"
  echo "monotonic_out = $&mo"
  echo "range_out_ps = $&ro"
  echo "delay0_out_ps = $&o0"
  echo "delay63_out_ps = $&o63"
  echo "step_outb_ps = $&sbmax"
  echo "step_min_outb_ps = $&sbmin"
  echo "monotonic_outb = $&mb"
  echo "range_outb_ps = $&rb"
  echo "delay0_outb_ps = $&b0"
  echo "delay63_outb_ps = $&b63"
  let stw = somax
  if sbmax > stw
    let stw = sbmax
  end
  let mw = mo
  if mb < mw
    let mw = mb
  end
  let rw = ro
  if rb < rw
    let rw = rb
  end
  echo "step_ps = $&stw"
  echo "monotonic = $&mw"
  echo "range_ps = $&rw"
  let skmax = maximum(abs(skw))
  let dumin = minimum(dut)
  let dumax = maximum(dut)
  echo "skew_ps = $&skmax"
  echo "duty_min_pct = $&dumin"
  echo "duty_max_pct = $&dumax"
end
rusage all
.endc
.end
