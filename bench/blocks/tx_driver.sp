* tx_driver block bench: impedance at VDDQ/2 over all codes, the codes nearest 40 ohm, and at those
* codes the 8 Gb/s edges into 40 ohm to VDDQ plus 200 fF: both din-to-pad delays, their skew, the dead
* time, the overlap and the crowbar current.
*
* Impedance: three instances with the pad held at VDDQ/2 by a source each; the current through it gives
*   Z = (VDDQ/2) / |I|:
*     xpu: pull-up block   (din = 1, tx_en = 1, code pu counted, pd = 0)
*     xpd: pull-down block (din = 0, tx_en = 1, code pd counted, pu = 0)
*     xtp: termination     (tx_en = 0, code tpu counted, pu = pd = 0)
*   The counted code is one binary counter of bench clocks: code n holds from n*150 ps to (n+1)*150 ps,
*   and each impedance is read 5 ps before the end of its step (taken as quasi-static: the code edges
*   are 20 ps and the pad edges about 13 ps; not compared here with operating points).
*   Printed: for each block the code nearest 40 ohm and its impedance, the impedance at codes 16, 32
*   and 63, and the pull-down at its code with the pad at 0.2 and 0.8 VDDQ (linearity).
* Thresholds: two one-fin devices (nmos, pmos) at |Vds| = 50 mV whose gates ramp from off to on over
*   the code sweep; the switch threshold of each type is the gate drive at which |Id| = 100 nA x W/L =
*   335.7 nA (constant-current threshold; W = 2 hfin + tfin = 70.5 nm of the kit's typical model
*   cards nmos_lvt and pmos_lvt, at every corner; L = l = 21 nm of its cards at every corner).
*   Printed: vth_n_mv, vth_p_mv.
* Edges: xtr fed from tx_mux4 as in the lane (its four 2 GHz bits from PWL sources behind 100 ohm with
*   20 ps edges, its clocks from bench_clk, 20 ps edges behind 100 ohm), 8 Gb/s pattern
*   0 1 0 1 1 0 0 1 1 1 0 0 0 1 0 0 (four rising and four falling edges), tx_en = 1, the codes found,
*   pad into 40 ohm to VDDQ plus 200 fF (the far end's termination and the pad's load, as in the lane).
*   Printed:
*   t_dly_rise_ps, t_dly_fall_ps: dout of the mux (din of the driver) crossing vdd/2 to the pad
*     crossing the middle of its swing (VDDQ and the pad's low level), mean over the four rising and
*     the four falling edges; dly_skew_ps = t_dly_rise_ps - t_dly_fall_ps;
*   pad_rise_delay_ps, pad_fall_delay_ps: the bit's window opening (its phase's source crossing vdd/2)
*     to the pad's middle, mean over the same edges; pad_skew_ps the magnitude of their difference;
*   the strongest switch of each block: at each instant, the largest gate drive over its six legs
*     (pull-up: vddq - gate of the leg's pmos; pull-down: gate of the leg's nmos); a leg that its code
*     leaves off keeps a drive of 0, so this is the strongest enabled switch;
*   dead_rise_ps, dead_fall_ps: the time, in the UI from 20 ps before dout crosses vdd/2, that both
*     blocks' strongest switches are below their thresholds (neither block conducts), smallest over
*     the rising and over the falling edges (the margin); dead_ps the smaller of the two;
*   overlap_ps: the time, in the same UI, that both are above their thresholds (both blocks conduct),
*     largest over all eight edges;
*   crowbar_ma: peak, from 300 ps to 2.2 ns, of min(I_pu, I_pd) (0 where either is negative): I_pu the
*     current from VDDQ into the pull-up switches, I_pd the current out of the pull-down switches to
*     vss, each at the switches' rail terminals (the channel currents ids of every leg's pmos and nmos:
*     a pull-up switch's source is on vddq, a pull-down's on vss): the current that flows from VDDQ to
*     ground through both blocks at once;
*   sign_check_pu, sign_check_pd: at code 63 of the sweep, those rail-terminal sums of the pull-up and
*     pull-down instances over the current of their pad's source in its known direction (into the
*     source from the pull-up, out of it into the pull-down): 1 when the signs and names are right;
*   t_rise_ps, t_fall_ps: the pad's 20-80 % times on its third rising and falling edges; vol_mv its
*     low level.
* Units: ohm, mV, ps, mA.

.include bench/models/sources.sp
.include ip/spice/tx_driver.sp

Vdd vdd 0 {vdd}
Vddq vddq 0 {vdd}

* static levels and the code counter (bit k: period 2^(k+1) steps, first rise at 2^k steps)
xlo lo 0 bench_level level=0
xhi hi 0 bench_level level={vdd}
xb0 b0 0 bench_clk per=300p td=150p tr=20p rs=100
xb1 b1 0 bench_clk per=600p td=300p tr=20p rs=100
xb2 b2 0 bench_clk per=1200p td=600p tr=20p rs=100
xb3 b3 0 bench_clk per=2400p td=1200p tr=20p rs=100
xb4 b4 0 bench_clk per=4800p td=2400p tr=20p rs=100
xb5 b5 0 bench_clk per=9600p td=4800p tr=20p rs=100

xpu hi hi b0 b1 b2 b3 b4 b5 lo lo lo lo lo lo lo lo lo lo lo lo hi hi pad_pu vddq vdd 0 tx_driver
vpu pad_pu 0 {vdd/2}
xpd lo hi lo lo lo lo lo lo b0 b1 b2 b3 b4 b5 lo lo lo lo lo lo hi hi pad_pd vddq vdd 0 tx_driver
vpd pad_pd 0 {vdd/2}
xtp lo lo lo lo lo lo lo lo lo lo lo lo lo lo b0 b1 b2 b3 b4 b5 hi hi pad_tp vddq vdd 0 tx_driver
vtp pad_tp 0 {vdd/2}
* the pull-down at pad = 0.2 and 0.8 VDDQ, codes set after the search
xpl lo hi lo lo lo lo lo lo l_pd0 l_pd1 l_pd2 l_pd3 l_pd4 l_pd5 lo lo lo lo lo lo hi hi pad_pl vddq vdd 0 tx_driver
vpl pad_pl 0 {0.2*vdd}
xph lo hi lo lo lo lo lo lo l_pd0 l_pd1 l_pd2 l_pd3 l_pd4 l_pd5 lo lo lo lo lo lo hi hi pad_ph vddq vdd 0 tx_driver
vph pad_ph 0 {0.8*vdd}
Cw_b0 b0 0 {cwire}
Cw_b1 b1 0 {cwire}
Cw_b2 b2 0 {cwire}
Cw_b3 b3 0 {cwire}
Cw_b4 b4 0 {cwire}
Cw_b5 b5 0 {cwire}

* ---- edge instance: codes from level sources, set to the codes found
xt_pu0 l_pu0 0 bench_level level=0
xt_pu1 l_pu1 0 bench_level level=0
xt_pu2 l_pu2 0 bench_level level=0
xt_pu3 l_pu3 0 bench_level level=0
xt_pu4 l_pu4 0 bench_level level=0
xt_pu5 l_pu5 0 bench_level level=0
xt_pd0 l_pd0 0 bench_level level=0
xt_pd1 l_pd1 0 bench_level level=0
xt_pd2 l_pd2 0 bench_level level=0
xt_pd3 l_pd3 0 bench_level level=0
xt_pd4 l_pd4 0 bench_level level=0
xt_pd5 l_pd5 0 bench_level level=0
* data: 0 1 0 1 1 0 0 1 1 1 0 0 0 1 0 0 at 125 ps a bit, out of tx_mux4 as in the lane: d0..d3
* from PWL sources behind 100 ohm with 20 ps edges, each bit changing 250 ps after its window opens,
* the four 2 GHz phases from bench_clk (20 ps edges, 100 ohm), ck0 rising from 200 ps; bit j goes out
* in window j (from 200 ps + j x 125 ps)
.param ui=125p tr=20p t0=200p
vd0 d0_s 0 pwl(0 {0*vdd} 450p {0*vdd} 470p {1*vdd} 950p {1*vdd} 970p {1*vdd} 1450p {1*vdd} 1470p {0*vdd})
rd0 d0_s d0 100
Cw_d0 d0 0 {cwire}
vd1 d1_s 0 pwl(0 {1*vdd} 575p {1*vdd} 595p {0*vdd} 1075p {0*vdd} 1095p {1*vdd} 1575p {1*vdd} 1595p {1*vdd})
rd1 d1_s d1 100
Cw_d1 d1 0 {cwire}
vd2 d2_s 0 pwl(0 {0*vdd} 700p {0*vdd} 720p {0*vdd} 1200p {0*vdd} 1220p {0*vdd} 1700p {0*vdd} 1720p {0*vdd})
rd2 d2_s d2 100
Cw_d2 d2 0 {cwire}
vd3 d3_s 0 pwl(0 {1*vdd} 825p {1*vdd} 845p {1*vdd} 1325p {1*vdd} 1345p {0*vdd} 1825p {0*vdd} 1845p {0*vdd})
rd3 d3_s d3 100
Cw_d3 d3 0 {cwire}
xck0 ck0 0 bench_clk td=200p
Cw_ck0 ck0 0 {cwire}
xck90 ck90 0 bench_clk td=325p
Cw_ck90 ck90 0 {cwire}
xck180 ck180 0 bench_clk td=450p
Cw_ck180 ck180 0 {cwire}
xck270 ck270 0 bench_clk td=575p
Cw_ck270 ck270 0 {cwire}
xmux d0 d1 d2 d3 ck0 ck90 ck180 ck270 dout_t vdd 0 tx_mux4
Cw_dout dout_t 0 {cwire}

xtr dout_t hi l_pu0 l_pu1 l_pu2 l_pu3 l_pu4 l_pu5 l_pd0 l_pd1 l_pd2 l_pd3 l_pd4 l_pd5
+ lo lo lo lo lo lo hi hi pad_tr vddq vdd 0 tx_driver
Cw_pad pad_tr 0 {cwire}
rterm pad_tr vtt 40
vtt vtt 0 {vdd}
cpad pad_tr 0 200f

* threshold devices (one fin each): gate ramped 0 to vdd over the code sweep, drain 50 mV off its
* source; the constant-current threshold is read where |Id| = 100 nA x W/L = 335.7 nA
* (W = 2 hfin + tfin = 70.5 nm of the kit's typical model cards nmos_lvt and pmos_lvt, L = l =
* 21 nm of its cards at every corner)
vgn gvn 0 pwl(0 0 9.6n {vdd})
vdn dvn 0 0.05
Nvt_n dvn gvn 0 0 nmos_lvt nfin=1 adej=8.91e-16 pdej=2.7e-8 asej=8.91e-16 psej=2.7e-8
vgp gvp 0 pwl(0 {vdd} 9.6n 0)
vdp dvp 0 {vdd-0.05}
Nvt_p dvp gvp vddq vddq pmos_lvt nfin=1 adej=8.91e-16 pdej=2.7e-8 asej=8.91e-16 psej=2.7e-8

.control
set num_threads=1
* ======== code sweep: one transient, 64 steps of 150 ps
save all @n.xpu.xpu0.nsp[ids] @n.xpu.xpu0.nsn[ids] @n.xpu.xpu1.nsp[ids] @n.xpu.xpu1.nsn[ids] @n.xpu.xpu2.nsp[ids] @n.xpu.xpu2.nsn[ids] @n.xpu.xpu3.nsp[ids] @n.xpu.xpu3.nsn[ids] @n.xpu.xpu4.nsp[ids] @n.xpu.xpu4.nsn[ids] @n.xpu.xpu5.nsp[ids] @n.xpu.xpu5.nsn[ids]
+ @n.xpd.xpd0.nsn[ids] @n.xpd.xpd0.nsp[ids] @n.xpd.xpd1.nsn[ids] @n.xpd.xpd1.nsp[ids] @n.xpd.xpd2.nsn[ids] @n.xpd.xpd2.nsp[ids] @n.xpd.xpd3.nsn[ids] @n.xpd.xpd3.nsp[ids] @n.xpd.xpd4.nsn[ids] @n.xpd.xpd4.nsp[ids] @n.xpd.xpd5.nsn[ids] @n.xpd.xpd5.nsp[ids]
tran 1p 9.6n
let vq = v(vddq)[0]
let vh = vq/2
set vq = "$&vq"
echo "vddq_v = $vq"
let n = 1
let epu = 1e9
let epd = 1e9
let etp = 1e9
let cpu = 0
let cpd = 0
let ctp = 0
let zpu = 0
let zpd = 0
let ztp = 0
while n lt 64
  let ts = (n+1)*150e-12 - 5e-12
  meas tran ipu find i(vpu) at=$&ts
  meas tran ipd find i(vpd) at=$&ts
  meas tran itp find i(vtp) at=$&ts
  let z1 = vh/abs(ipu)
  let z2 = vh/abs(ipd)
  let z3 = vh/abs(itp)
  if abs(z1-40) lt epu
    let epu = abs(z1-40)
    let cpu = n
    let zpu = z1
  end
  if abs(z2-40) lt epd
    let epd = abs(z2-40)
    let cpd = n
    let zpd = z2
  end
  if abs(z3-40) lt etp
    let etp = abs(z3-40)
    let ctp = n
    let ztp = z3
  end
  if n = 16
    let zpu16 = z1
    let zpd16 = z2
  end
  if n = 32
    let zpu32 = z1
    let zpd32 = z2
  end
  if n = 63
    let zpu63 = z1
    let zpd63 = z2
  end
  let n = n + 1
end
echo "pu_code = $&cpu"
echo "pu_ohm = $&zpu"
echo "pd_code = $&cpd"
echo "pd_ohm = $&zpd"
echo "tpu_code = $&ctp"
echo "term_ohm = $&ztp"
echo "zpu_c16_ohm = $&zpu16"
echo "zpu_c32_ohm = $&zpu32"
echo "zpu_c63_ohm = $&zpu63"
echo "zpd_c16_ohm = $&zpd16"
echo "zpd_c32_ohm = $&zpd32"
echo "zpd_c63_ohm = $&zpd63"
* sign check (known direction): at code 63, the pull-up instance pushes current into its pad's source
* (i(vpu) > 0) and the pull-down instance draws it out of its pad's source (i(vpd) < 0); the currents at
* the switches' rail terminals, as the edge instance's crowbar takes them, must read the same (ratio 1)
let ts = 64*150e-12 - 5e-12
let rpu = -(@n.xpu.xpu0.nsp[ids] + @n.xpu.xpu0.nsn[ids] + @n.xpu.xpu1.nsp[ids] + @n.xpu.xpu1.nsn[ids] + @n.xpu.xpu2.nsp[ids] + @n.xpu.xpu2.nsn[ids] + @n.xpu.xpu3.nsp[ids] + @n.xpu.xpu3.nsn[ids] + @n.xpu.xpu4.nsp[ids] + @n.xpu.xpu4.nsn[ids] + @n.xpu.xpu5.nsp[ids] + @n.xpu.xpu5.nsn[ids])
let rpd = @n.xpd.xpd0.nsn[ids] + @n.xpd.xpd0.nsp[ids] + @n.xpd.xpd1.nsn[ids] + @n.xpd.xpd1.nsp[ids] + @n.xpd.xpd2.nsn[ids] + @n.xpd.xpd2.nsp[ids] + @n.xpd.xpd3.nsn[ids] + @n.xpd.xpd3.nsp[ids] + @n.xpd.xpd4.nsn[ids] + @n.xpd.xpd4.nsp[ids] + @n.xpd.xpd5.nsn[ids] + @n.xpd.xpd5.nsp[ids]
meas tran rpu63 find rpu at=$&ts
meas tran rpd63 find rpd at=$&ts
meas tran ipu63 find i(vpu) at=$&ts
meas tran ipd63 find i(vpd) at=$&ts
let spu = rpu63/ipu63
let spd = rpd63/(0 - ipd63)
echo "sign_check_pu = $&spu"
echo "sign_check_pd = $&spd"
* codes to the edge and linearity instances
let b0 = cpu - 2*floor(cpu/2)
let b1 = floor(cpu/2) - 2*floor(cpu/4)
let b2 = floor(cpu/4) - 2*floor(cpu/8)
let b3 = floor(cpu/8) - 2*floor(cpu/16)
let b4 = floor(cpu/16) - 2*floor(cpu/32)
let b5 = floor(cpu/32)
let l0 = b0*vq
let l1 = b1*vq
let l2 = b2*vq
let l3 = b3*vq
let l4 = b4*vq
let l5 = b5*vq
alter @v.xt_pu0.v1[dc] = $&l0
alter @v.xt_pu1.v1[dc] = $&l1
alter @v.xt_pu2.v1[dc] = $&l2
alter @v.xt_pu3.v1[dc] = $&l3
alter @v.xt_pu4.v1[dc] = $&l4
alter @v.xt_pu5.v1[dc] = $&l5
let b0 = cpd - 2*floor(cpd/2)
let b1 = floor(cpd/2) - 2*floor(cpd/4)
let b2 = floor(cpd/4) - 2*floor(cpd/8)
let b3 = floor(cpd/8) - 2*floor(cpd/16)
let b4 = floor(cpd/16) - 2*floor(cpd/32)
let b5 = floor(cpd/32)
let l0 = b0*vq
let l1 = b1*vq
let l2 = b2*vq
let l3 = b3*vq
let l4 = b4*vq
let l5 = b5*vq
alter @v.xt_pd0.v1[dc] = $&l0
alter @v.xt_pd1.v1[dc] = $&l1
alter @v.xt_pd2.v1[dc] = $&l2
alter @v.xt_pd3.v1[dc] = $&l3
alter @v.xt_pd4.v1[dc] = $&l4
alter @v.xt_pd5.v1[dc] = $&l5

* the switches' thresholds, from the threshold devices during the sweep
let idn = abs(i(vdn))
let idp = abs(i(vdp))
meas tran vtn find v(gvn) when idn=335.7e-9
meas tran vgpt find v(gvp) when idp=335.7e-9
let vthn = vtn
let vthp = vq - vgpt
let vthnmv = vthn*1000
let vthpmv = vthp*1000
echo "vth_n_mv = $&vthnmv"
echo "vth_p_mv = $&vthpmv"
set vthn_s = "$&vthn"
set vthp_s = "$&vthp"

* ======== edges, dead time, overlap (and the pull-down's linearity) at the codes found
save v(dout_t) v(pad_tr) v(vddq) i(vpl) i(vph)
+ v(xtr.gpb0) v(xtr.gpb1) v(xtr.gpb2) v(xtr.gpb3) v(xtr.gpb4) v(xtr.gpb5)
+ v(xtr.on0) v(xtr.on1) v(xtr.on2) v(xtr.on3) v(xtr.on4) v(xtr.on5)
+ @n.xtr.xpu0.nsp[ids] @n.xtr.xpu0.nsn[ids] @n.xtr.xpu1.nsp[ids] @n.xtr.xpu1.nsn[ids] @n.xtr.xpu2.nsp[ids] @n.xtr.xpu2.nsn[ids] @n.xtr.xpu3.nsp[ids] @n.xtr.xpu3.nsn[ids] @n.xtr.xpu4.nsp[ids] @n.xtr.xpu4.nsn[ids] @n.xtr.xpu5.nsp[ids] @n.xtr.xpu5.nsn[ids]
+ @n.xtr.xpd0.nsn[ids] @n.xtr.xpd0.nsp[ids] @n.xtr.xpd1.nsn[ids] @n.xtr.xpd1.nsp[ids] @n.xtr.xpd2.nsn[ids] @n.xtr.xpd2.nsp[ids] @n.xtr.xpd3.nsn[ids] @n.xtr.xpd3.nsp[ids] @n.xtr.xpd4.nsn[ids] @n.xtr.xpd4.nsp[ids] @n.xtr.xpd5.nsn[ids] @n.xtr.xpd5.nsp[ids]
tran 0.5p 2.4n
let vq = v(vddq)[0]
meas tran ipl find i(vpl) at=2.3n
meas tran iph find i(vph) at=2.3n
let zlo = 0.2*vq/abs(ipl)
let zhi = 0.8*vq/abs(iph)
echo "zpd_0p2_ohm = $&zlo"
echo "zpd_0p8_ohm = $&zhi"
meas tran vol find v(pad_tr) at=1.78n
let swing = vq - vol
let v20 = vol + 0.2*swing
let v80 = vol + 0.8*swing
let v50 = vol + 0.5*swing
let d50 = vq/2
* din delays: every edge of the pattern (rising: bits 1, 3, 7, 13; falling: bits 2, 5, 10, 14)
let k = 1
let sr = 0
let sf = 0
while k le 4
  meas tran tdr trig v(dout_t) val=$&d50 td=300p rise=$&k targ v(pad_tr) val=$&v50 td=300p rise=$&k
  meas tran tdf trig v(dout_t) val=$&d50 td=300p fall=$&k targ v(pad_tr) val=$&v50 td=300p fall=$&k
  let sr = sr + tdr
  let sf = sf + tdf
  let k = k + 1
end
* from the window's opening (its phase's source at vdd/2: 210 ps + j x 125 ps) to the pad's middle
compose rbit values 1 3 7 13
compose fbit values 2 5 10 14
let k = 0
let wr = 0
let wf = 0
while k lt 4
  let kk = k + 1
  meas tran tpr when v(pad_tr)=$&v50 rise=$&kk from=300p
  meas tran tpf when v(pad_tr)=$&v50 fall=$&kk from=300p
  let wr = wr + tpr - (210e-12 + rbit[$&k]*125e-12)
  let wf = wf + tpf - (210e-12 + fbit[$&k]*125e-12)
  let k = k + 1
end
let padr = wr/4*1e12
let padf = wf/4*1e12
let pskew = abs(padr - padf)
echo "pad_rise_delay_ps = $&padr"
echo "pad_fall_delay_ps = $&padf"
echo "pad_skew_ps = $&pskew"
meas tran trr trig v(pad_tr) val=$&v20 rise=3 targ v(pad_tr) val=$&v80 rise=3
meas tran tff trig v(pad_tr) val=$&v80 fall=3 targ v(pad_tr) val=$&v20 fall=3
* the strongest gate drive of any enabled leg on each side (a disabled leg's drive stays at 0)
let gpu = vq - v(xtr.gpb0)
let g = vq - v(xtr.gpb1)
let gpu = (gpu + g + abs(gpu - g))/2
let g = vq - v(xtr.gpb2)
let gpu = (gpu + g + abs(gpu - g))/2
let g = vq - v(xtr.gpb3)
let gpu = (gpu + g + abs(gpu - g))/2
let g = vq - v(xtr.gpb4)
let gpu = (gpu + g + abs(gpu - g))/2
let g = vq - v(xtr.gpb5)
let gpu = (gpu + g + abs(gpu - g))/2
let gpd = v(xtr.on0)
let g = v(xtr.on1)
let gpd = (gpd + g + abs(gpd - g))/2
let g = v(xtr.on2)
let gpd = (gpd + g + abs(gpd - g))/2
let g = v(xtr.on3)
let gpd = (gpd + g + abs(gpd - g))/2
let g = v(xtr.on4)
let gpd = (gpd + g + abs(gpd - g))/2
let g = v(xtr.on5)
let gpd = (gpd + g + abs(gpd - g))/2
* block currents at the switches' rail terminals: ids runs from drain to source; a pull-up switch
* has its source on vddq (current from VDDQ = -ids), a pull-down switch on vss (current to vss = +ids)
let ipub = -(@n.xtr.xpu0.nsp[ids] + @n.xtr.xpu0.nsn[ids] + @n.xtr.xpu1.nsp[ids] + @n.xtr.xpu1.nsn[ids] + @n.xtr.xpu2.nsp[ids] + @n.xtr.xpu2.nsn[ids] + @n.xtr.xpu3.nsp[ids] + @n.xtr.xpu3.nsn[ids] + @n.xtr.xpu4.nsp[ids] + @n.xtr.xpu4.nsn[ids] + @n.xtr.xpu5.nsp[ids] + @n.xtr.xpu5.nsn[ids])
let ipdb = @n.xtr.xpd0.nsn[ids] + @n.xtr.xpd0.nsp[ids] + @n.xtr.xpd1.nsn[ids] + @n.xtr.xpd1.nsp[ids] + @n.xtr.xpd2.nsn[ids] + @n.xtr.xpd2.nsp[ids] + @n.xtr.xpd3.nsn[ids] + @n.xtr.xpd3.nsp[ids] + @n.xtr.xpd4.nsn[ids] + @n.xtr.xpd4.nsp[ids] + @n.xtr.xpd5.nsn[ids] + @n.xtr.xpd5.nsp[ids]
let icb = (ipub + ipdb - abs(ipub - ipdb))/2
let icb = (icb + abs(icb))/2
let dead = (gpu lt $vthp_s)*(gpd lt $vthn_s)
let both = (gpu gt $vthp_s)*(gpd gt $vthn_s)
* per edge, integrate each indicator over the UI from 20 ps before its dout crossing
compose ebit values 1 2 3 5 7 10 13 14
compose erise values 1 0 1 0 1 0 1 0
let j = 0
let nr = 0
let nf = 0
let dmr = 1
let dmf = 1
let ovm = 0
while j lt 8
  * the edge's window: from 20 ps before dout crosses vdd/2 for one UI
  if erise[$&j] = 1
    let nr = nr + 1
    meas tran tc when v(dout_t)=$&d50 rise=$&nr
  else
    let nf = nf + 1
    meas tran tc when v(dout_t)=$&d50 fall=$&nf
  end
  let ta = tc - 20e-12
  let tb = ta + 125e-12
  meas tran dj integ dead from=$&ta to=$&tb
  meas tran oj integ both from=$&ta to=$&tb
  if erise[$&j] = 1
    if dj lt dmr
      let dmr = dj
    end
  else
    if dj lt dmf
      let dmf = dj
    end
  end
  if oj gt ovm
    let ovm = oj
  end
  let j = j + 1
end
meas tran icbmax max icb from=300p to=2.2n
let tdrp = sr/4*1e12
let tdfp = sf/4*1e12
let skew = tdrp - tdfp
let deadr = dmr*1e12
let deadf = dmf*1e12
let deadm = (deadr + deadf - abs(deadr - deadf))/2
let ovps = ovm*1e12
let icbma = icbmax*1000
let trise = trr*1e12
let tfall = tff*1e12
let volmv = vol*1000
echo "t_dly_rise_ps = $&tdrp"
echo "t_dly_fall_ps = $&tdfp"
echo "dly_skew_ps = $&skew"
echo "dead_rise_ps = $&deadr"
echo "dead_fall_ps = $&deadf"
echo "dead_ps = $&deadm"
echo "overlap_ps = $&ovps"
echo "crowbar_ma = $&icbma"
echo "t_rise_ps = $&trise"
echo "t_fall_ps = $&tfall"
echo "vol_mv = $&volmv"
rusage all
.endc
.end
