vref_dac: vref at all 64 codes against VDDQ x (0.60 + 0.35 x code / 63), string current, settling,
* and how vref follows a fast step of VDDQ
* Code bits come from pulse sources behind 1 kohm (real source impedance, 20 ps edges): their DC
* level is bit k of the code under test (b_k), and for the settling runs they step to e_k at 1 ns.
* VDDQ comes from its own source behind 1 ohm (the DAC draws about 20 uA, so 20 uV drop); in the
* last run it steps by dq (35 mV) in 100 ps at tq (2 ns), at code 24 (the Vref code trained at tt
* and ss; ff trained 23), with the code held.
* vref drives the gate of rx_preamp, as in dq_slice (pad held at 0.5 V, preamp enabled).
* Figures: inl_mv (worst |vref - formula|), dnl_mv (worst |step - ideal step|), step_min_mv,
* step_max_mv, istring_ua (supply current of vddq at code 31: the string, the decoders and every
* leakage, all the block draws), offset_mv (vref less the formula at code 24, signed: the error at
* the trained codes), rout_c0_kohm, rout_c24_kohm, rout_c63_kohm and rout_kohm (their largest: the
* output resistance at codes 0, 24 and 63, from two operating points each with 1 uA into and out
* of vref from a test current source, rout = dv / 2 uA), settle_up_ns / settle_dn_ns (code 0
* to 63 and 63 to 0, from the code step until vref stays within 1 mV, either side, of its value at
* the new code's operating point). A transient that ends with vref still more than 1 mV away exits
* with code 1 and prints no settling figure.
* Small steps, the same measure: four codes at the bottom of the range, where the taps sit lowest
* (the least drive on the pmos tree) and the string's source resistance is highest: 4 -> 0 and
* 0 -> 4 (one level's select changes), and 16 -> 12 and 12 -> 16 (all three levels change: vref
* moves to a level-2 node that sat 16 codes away, a charge-sharing step); settle_s4_dn_ns,
* settle_s4_up_ns, settle_s4x_dn_ns, settle_s4x_up_ns, and settle_small_ns their worst. The
* sequencer's burst engine sizes its short wait on these and its long wait on the full-scale pair.
* A small-step run whose vref did not start at least 10 mV from its final value (no step) exits
* with code 1.
* VDDQ step: the read levels at the pad are VDDQ times ratios of resistances (the termination to
* VDDQ against the far end's driver), so their fractional change is VDDQ's, at once. vq_follow_fast
* and vq_follow_settled are vref's fractional change over VDDQ's, (dvref / vref) / (dvddq / vddq),
* from 0.1 ns before the step to 0.1 ns after its edge ends (tq + 0.2 ns) and to the transient's
* end (tq + 58 ns): 1 when vref follows VDDQ as the read levels do. vq_track_mv is the worst
* |vref - vref0 x vddq / vddq0| from the step to the end (vref0, vddq0 before the step);
* vq_step_mv the step of v(vddq) as measured. A run that ends with that error above 1 mV exits
* with code 1.
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
.param e0=0 e1=0 e2=0 e3=0 e4=0 e5=0
.param dq=0 tq=2n
.param iinj=0
Vddq vddqs 0 pwl(0 {vdd} {tq} {vdd} {tq+100p} {vdd+dq})
Rddq vddqs vddq 1
Vdd vdd 0 {vdd}
Vc0 c0s 0 pulse({b0*vdd} {e0*vdd} 1n 20p 20p 1u 2u)
Vc1 c1s 0 pulse({b1*vdd} {e1*vdd} 1n 20p 20p 1u 2u)
Vc2 c2s 0 pulse({b2*vdd} {e2*vdd} 1n 20p 20p 1u 2u)
Vc3 c3s 0 pulse({b3*vdd} {e3*vdd} 1n 20p 20p 1u 2u)
Vc4 c4s 0 pulse({b4*vdd} {e4*vdd} 1n 20p 20p 1u 2u)
Vc5 c5s 0 pulse({b5*vdd} {e5*vdd} 1n 20p 20p 1u 2u)
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k
Rc3 c3s c3 1k
Rc4 c4s c4 1k
Rc5 c5s c5 1k
xdut c0 c1 c2 c3 c4 c5 vref vddq 0 vref_dac
* test current into vref for the output resistance (0 but in those operating points)
Iinj 0 vref dc {iinj}
* next stage: the preamp's vref gate
.include bench/models/sources.sp
xpad pad 0 bench_level level=0.5
xen en 0 bench_level level={vdd}
xpre pad vref en outp outn vdd 0 rx_preamp
* wire load on the nets tied to the block's ports
Cw_c0 c0 0 {cwire}
Cw_c1 c1 0 {cwire}
Cw_c2 c2 0 {cwire}
Cw_c3 c3 0 {cwire}
Cw_c4 c4 0 {cwire}
Cw_c5 c5 0 {cwire}
Cw_vref vref 0 {cwire}
Cw_pad pad 0 {cwire}
Cw_en en 0 {cwire}
Cw_outp outp 0 {cwire}
Cw_outn outn 0 {cwire}
.options method=gear
.control
set num_threads=1
setplot const
let vr = vector(64)
let err = vector(64)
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
  rusage totiter
  reset
  op
  set tp = $curplot
  setplot const
  let vq = {$tp}.v(vddq)
  let vr[code] = {$tp}.v(vref)
  let err[code] = (vr[code] - vq * (0.60 + 0.35 * code / 63)) * 1000
  if code = 31
    let istr = -{$tp}.i(vddq) * 1e6
  end
  destroy $tp
  let v1 = vr[code]
  let e1 = err[code]
  echo "code $&code vref_v $&v1 error_mv $&e1"
  let code = code + 1
end
let lsb = vq * 0.35 / 63 * 1000
let stpmax = -1
let stpmin = 1000
let i = 1
while i < 64
  let stp = (vr[i] - vr[i - 1]) * 1000
  if stp > stpmax
    let stpmax = stp
  end
  if stp < stpmin
    let stpmin = stp
  end
  let i = i + 1
end
let inl = maximum(abs(err))
let off24 = err[24]
* output resistance: +1 uA and -1 uA into vref at codes 0, 24 and 63, an operating point each;
* rout = (v+ - v-) / 2 uA
let rcode = vector(3)
let rcode[0] = 0
let rcode[1] = 24
let rcode[2] = 63
let rout = vector(3)
let i = 0
while i < 3
  let cf = rcode[i]
  let k0 = cf - 2 * floor(cf / 2)
  let k1 = floor(cf / 2) - 2 * floor(cf / 4)
  let k2 = floor(cf / 4) - 2 * floor(cf / 8)
  let k3 = floor(cf / 8) - 2 * floor(cf / 16)
  let k4 = floor(cf / 16) - 2 * floor(cf / 32)
  let k5 = floor(cf / 32)
  alterparam b0 = $&k0
  alterparam b1 = $&k1
  alterparam b2 = $&k2
  alterparam b3 = $&k3
  alterparam b4 = $&k4
  alterparam b5 = $&k5
  alterparam iinj = 1e-6
  rusage totiter
  reset
  op
  set tp = $curplot
  setplot const
  let vplus = {$tp}.v(vref)
  destroy $tp
  alterparam iinj = -1e-6
  rusage totiter
  reset
  op
  set tp = $curplot
  setplot const
  let vminus = {$tp}.v(vref)
  destroy $tp
  let rout[i] = (vplus - vminus) / 2e-6 / 1000
  let r1 = rout[i]
  echo "code $&cf output resistance $&r1 kohm"
  let i = i + 1
end
alterparam iinj = 0
let rout0 = rout[0]
let rout24 = rout[1]
let rout63 = rout[2]
let routmax = maximum(rout)
let dnl = abs(stpmax - lsb)
let dnl2 = abs(stpmin - lsb)
if dnl2 > dnl
  let dnl = dnl2
end
* settling: code 0 to 63, then 63 to 0, the step at 1 ns
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 0
alterparam b5 = 0
alterparam e0 = 1
alterparam e1 = 1
alterparam e2 = 1
alterparam e3 = 1
alterparam e4 = 1
alterparam e5 = 1
rusage totiter
reset
tran 20p 120n
let vfin = vr[63]
let dev = abs(v(vref) - vfin)
meas tran devend find dev at=119.9n
if devend > 0.001
  echo "error: vref is $&devend V from code 63's value at the end of the transient"
  quit 1
end
meas tran tup when dev = 0.001 cross=LAST
set tp = $curplot
setplot const
let tsu = ({$tp}.tup - 1e-9) * 1e9
destroy $tp
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
alterparam b3 = 1
alterparam b4 = 1
alterparam b5 = 1
alterparam e0 = 0
alterparam e1 = 0
alterparam e2 = 0
alterparam e3 = 0
alterparam e4 = 0
alterparam e5 = 0
rusage totiter
reset
tran 20p 120n
let vfin = vr[0]
let dev = abs(v(vref) - vfin)
meas tran devend find dev at=119.9n
if devend > 0.001
  echo "error: vref is $&devend V from code 0's value at the end of the transient"
  quit 1
end
meas tran tdn when dev = 0.001 cross=LAST
set tp = $curplot
setplot const
let tsd = ({$tp}.tdn - 1e-9) * 1e9
destroy $tp
* small steps of four codes: from code sfrom[i] to sto[i], the step at 1 ns
let sfrom = vector(4)
let sto = vector(4)
let sfrom[0] = 4
let sto[0] = 0
let sfrom[1] = 0
let sto[1] = 4
let sfrom[2] = 16
let sto[2] = 12
let sfrom[3] = 12
let sto[3] = 16
let tsm = vector(4)
let i = 0
while i < 4
  let cf = sfrom[i]
  let ct = sto[i]
  let k0 = cf - 2 * floor(cf / 2)
  let k1 = floor(cf / 2) - 2 * floor(cf / 4)
  let k2 = floor(cf / 4) - 2 * floor(cf / 8)
  let k3 = floor(cf / 8) - 2 * floor(cf / 16)
  let k4 = floor(cf / 16) - 2 * floor(cf / 32)
  let k5 = floor(cf / 32)
  alterparam b0 = $&k0
  alterparam b1 = $&k1
  alterparam b2 = $&k2
  alterparam b3 = $&k3
  alterparam b4 = $&k4
  alterparam b5 = $&k5
  let k0 = ct - 2 * floor(ct / 2)
  let k1 = floor(ct / 2) - 2 * floor(ct / 4)
  let k2 = floor(ct / 4) - 2 * floor(ct / 8)
  let k3 = floor(ct / 8) - 2 * floor(ct / 16)
  let k4 = floor(ct / 16) - 2 * floor(ct / 32)
  let k5 = floor(ct / 32)
  alterparam e0 = $&k0
  alterparam e1 = $&k1
  alterparam e2 = $&k2
  alterparam e3 = $&k3
  alterparam e4 = $&k4
  alterparam e5 = $&k5
  let vfin = vr[ct]
  rusage totiter
  reset
  tran 20p 60n
  let dev = abs(v(vref) - vfin)
  meas tran devbeg find dev at=0.95n
  meas tran devend find dev at=59.9n
  if devbeg < 0.01
    echo "error: small step $&cf -> $&ct: vref starts $&devbeg V from its final value"
    quit 1
  end
  if devend > 0.001
    echo "error: small step $&cf -> $&ct: vref is $&devend V from the value of code $&ct at the end"
    quit 1
  end
  meas tran tsmall when dev = 0.001 cross=LAST
  set tp = $curplot
  setplot const
  let tsm[i] = ({$tp}.tsmall - 1e-9) * 1e9
  destroy $tp
  let ts1 = tsm[i]
  echo "small step $&cf -> $&ct settles in $&ts1 ns"
  let i = i + 1
end
let ts4dn = tsm[0]
let ts4up = tsm[1]
let ts4xdn = tsm[2]
let ts4xup = tsm[3]
let tsmax = maximum(tsm)
* VDDQ step at code 24 (0b011000), the code held
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 1
alterparam b4 = 1
alterparam b5 = 0
alterparam e0 = 0
alterparam e1 = 0
alterparam e2 = 0
alterparam e3 = 1
alterparam e4 = 1
alterparam e5 = 0
alterparam dq = 0.035
rusage totiter
reset
tran 10p 60n
meas tran vr0 find v(vref) at=1.9n
meas tran vq0 find v(vddq) at=1.9n
meas tran vr1 find v(vref) at=2.2n
meas tran vq1 find v(vddq) at=2.2n
meas tran vr2 find v(vref) at=59.9n
meas tran vq2 find v(vddq) at=59.9n
let trk = abs(v(vref) - vr0 * v(vddq) / vq0)
meas tran trkend find trk at=59.9n
if trkend > 0.001
  echo "error: vref is $&trkend V from vref0 x vddq / vddq0 at the end of the VDDQ step run"
  quit 1
end
meas tran trkmax max trk from=2n to=59.9n
set tp = $curplot
setplot const
let vqf = (({$tp}.vr1 - {$tp}.vr0) / {$tp}.vr0) / (({$tp}.vq1 - {$tp}.vq0) / {$tp}.vq0)
let vqs = (({$tp}.vr2 - {$tp}.vr0) / {$tp}.vr0) / (({$tp}.vq2 - {$tp}.vq0) / {$tp}.vq0)
let vqtrk = {$tp}.trkmax * 1000
let vqstp = ({$tp}.vq2 - {$tp}.vq0) * 1000
echo "inl_mv = $&inl"
echo "dnl_mv = $&dnl"
echo "step_min_mv = $&stpmin"
echo "step_max_mv = $&stpmax"
echo "lsb_mv = $&lsb"
echo "istring_ua = $&istr"
echo "offset_mv = $&off24"
echo "rout_c0_kohm = $&rout0"
echo "rout_c24_kohm = $&rout24"
echo "rout_c63_kohm = $&rout63"
echo "rout_kohm = $&routmax"
echo "settle_up_ns = $&tsu"
echo "settle_dn_ns = $&tsd"
echo "settle_s4_dn_ns = $&ts4dn"
echo "settle_s4_up_ns = $&ts4up"
echo "settle_s4x_dn_ns = $&ts4xdn"
echo "settle_s4x_up_ns = $&ts4xup"
echo "settle_small_ns = $&tsmax"
echo "vq_step_mv = $&vqstp"
echo "vq_follow_fast = $&vqf"
echo "vq_follow_settled = $&vqs"
echo "vq_track_mv = $&vqtrk"
rusage all
.endc
.end
