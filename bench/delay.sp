strobe_delay: delay from in to out at all 64 codes; step, monotonicity, range, out/outb skew, duty
* The strobe (4 GHz, 25 ps edges, 100 ohm source) drives the delay line; out and outb each clock
* one rx_slicer, as in dq_slice; en is held at vdd (bench_level), so the line runs. For each code
* (bits from bench_level sources, set by alterparam and reset) a 0.9 ns transient measures the
* second rising edge of in to the second rising edge of out at vdd/2 (the line starts from its DC
* state, so edge n of out answers edge n of in).
* Prints step_ps (largest step between consecutive codes), monotonic, range_ps (code 63 minus 0),
* step_min_ps, delay0_ps, delay63_ps, skew_ps (worst |outb rise - out rise - 125 ps|) and
* duty_min_pct / duty_max_pct of out; one line per code in the log. Cost: 64 transients, 15 to 30
* CPU minutes per corner on this machine (each DC point falls back to source stepping).
.include bench/models/sources.sp
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
Vdd vdd 0 {vdd}
xstb in 0 bench_clk per=250p td=50p tr=25p rs=100
xc0 c0 0 bench_level level={b0*vdd}
xc1 c1 0 bench_level level={b1*vdd}
xc2 c2 0 bench_level level={b2*vdd}
xc3 c3 0 bench_level level={b3*vdd}
xc4 c4 0 bench_level level={b4*vdd}
xc5 c5 0 bench_level level={b5*vdd}
xen en 0 bench_level level={vdd}
xdut in c0 c1 c2 c3 c4 c5 out outb en vdd 0 strobe_delay
* next stage: the two slicers, inputs held apart by 20 mV around 0.5 V
xvp sp 0 bench_level level=0.51
xvn sn 0 bench_level level=0.49
xse sp sn out qe qeb vdd 0 rx_slicer
xso sp sn outb qo qob vdd 0 rx_slicer
* wire load on the nets tied to the block's ports
Cw_in in 0 {cwire}
Cw_c0 c0 0 {cwire}
Cw_c1 c1 0 {cwire}
Cw_c2 c2 0 {cwire}
Cw_c3 c3 0 {cwire}
Cw_c4 c4 0 {cwire}
Cw_c5 c5 0 {cwire}
Cw_out out 0 {cwire}
Cw_outb outb 0 {cwire}
Cw_en en 0 {cwire}
Cw_sp sp 0 {cwire}
Cw_sn sn 0 {cwire}
Cw_qe qe 0 {cwire}
Cw_qeb qeb 0 {cwire}
Cw_qo qo 0 {cwire}
Cw_qob qob 0 {cwire}
.options method=gear
.control
setplot const
let dly = vector(64)
let skw = vector(64)
let dut = vector(64)
let code = 0
while code < 64
  let k0 = code - 2 * floor(code / 2)
  let k1 = floor(code / 2) - 2 * floor(code / 4)
  let k2 = floor(code / 4) - 2 * floor(code / 8)
  let k3 = floor(code / 8) - 2 * floor(code / 16)
  let k4 = floor(code / 16) - 2 * floor(code / 32)
  let k5 = floor(code / 32)
  alterparam b0 = $&k0
  alterparam b1 = $&k1
  alterparam b2 = $&k2
  alterparam b3 = $&k3
  alterparam b4 = $&k4
  alterparam b5 = $&k5
  reset
  tran 1p 0.9n
  meas tran vs find v(vdd) at=10p
  let vh = vs / 2
  meas tran tin when v(in) = $&vh rise=2
  meas tran tout when v(out) = $&vh rise=2
  meas tran toutf when v(out) = $&vh fall=2
  meas tran toutb when v(outb) = $&vh rise=2
  set tp = $curplot
  setplot const
  let dly[code] = ({$tp}.tout - {$tp}.tin) * 1e12
  let skw[code] = ({$tp}.toutb - {$tp}.tout - 125e-12) * 1e12
  let dut[code] = ({$tp}.toutf - {$tp}.tout) / 250e-12 * 100
  destroy $tp
  let d1 = dly[code]
  let s1 = skw[code]
  let u1 = dut[code]
  echo "code $&code delay_ps $&d1 skew_ps $&s1 duty_pct $&u1"
  let code = code + 1
end
let stp = dly[1] - dly[0]
let stpmax = stp
let stpmin = stp
let i = 2
while i < 64
  let stp = dly[i] - dly[i - 1]
  if stp > stpmax
    let stpmax = stp
  end
  if stp < stpmin
    let stpmin = stp
  end
  let i = i + 1
end
let mono = 0
if stpmin > 0
  let mono = 1
end
let rng = dly[63] - dly[0]
let skmax = maximum(abs(skw))
let dumin = minimum(dut)
let dumax = maximum(dut)
echo "step_ps = $&stpmax"
echo "monotonic = $&mono"
echo "range_ps = $&rng"
echo "step_min_ps = $&stpmin"
let dl0 = dly[0]
let dl63 = dly[63]
echo "delay0_ps = $&dl0"
echo "delay63_ps = $&dl63"
echo "skew_ps = $&skmax"
echo "duty_min_pct = $&dumin"
echo "duty_max_pct = $&dumax"
.endc
.end
