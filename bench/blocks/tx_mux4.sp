* tx_mux4 block bench: dout timing at 50 % and 53 % clock duty, the windows' overlap and gaps, and a
* bit check of the 8 Gb/s stream, each mux loaded by a tx_driver
*
* Two copies of the same set-up run in one transient, one with every clock phase at 50 % duty (xm50)
* and one at 53 % (xm53); the rising edges of both sets are at the same instants, so a duty that
* moved the data would show as a shift of dout between the two.
* Inputs: d0..d3 from PWL sources behind 100 ohm (one resistor per mux) with 20 ps edges; d_k changes
*   250 ps after the start of its window (windows as in the slice conventions: d0 in the 125 ps after
*   ck0 rises, then d1, d2, d3), so each bit is steady around its window. Clocks: bench_clk_duty
*   (below: bench_clk of the bench sources with a duty parameter; 2 GHz, 20 ps edges, 100 ohm): ck0
*   rises at 200 ps, ck90, ck180, ck270 125, 250, 375 ps later.
*   The serial stream (40 bits, 10 cycles of 500 ps, bit j in window j from 200 ps + j x 125 ps):
*   1 0 1 1 0 0 1 0 1 1 1 0 1 0 0 0 0 1 1 0 1 0 1 0 0 1 0 0 1 1 0 1 1 0 0 1 0 1 1 1
*   Bits 4..39 are checked (the first cycle starts from the sources' initial levels): 36 bits.
* Load: each dout drives din of a tx_driver (tx_en = 1, on the ZQ calibration's codes at the corner,
*   set by bench/block_codes.py; below) whose pad goes into 40 ohm to VDDQ plus 200 fF, as in the lane.
* Printed, for each duty DC in 50, 53 (suffix _dDC):
*   mux_dly_ps: from the clock edge that opens a window (the phase source crossing vdd/2) to dout
*     crossing vdd/2, mean over every dout edge of bits 4..39 (22 edges); mux_dly_min_ps,
*     mux_dly_max_ps: the earliest and latest of those edges;
*   win_overlap_ps: the longest time, at any of the 36 window boundaries, that two adjacent windows
*     are both open; a window is open while its TG conducts: its nmos gate sel_k above the nmos
*     threshold, or its pmos gate sel_k_b below vdd minus the pmos threshold (constant-current
*     thresholds, |Id| = 100 nA x W/L = 335.7 nA per fin at |Vds| = 50 mV, W = 2 hfin + tfin =
*     70.5 nm of the kit's typical model cards nmos_lvt and pmos_lvt at every corner, L = l = 21 nm
*     of its cards at every corner, read from two one-fin
*     devices whose gates ramp over the run);
*   win_gap_ps: the longest time at a boundary that neither window is open (mx holds its charge);
*   dout_errors, pad_errors out of dout_bits: bits read wrong at the middle of each bit (window start
*     + mux delay + UI/2; the pad one driver delay later, against the midpoint of its swing).
*   Then dout_shift_ps: the largest |t(53 %) - t(50 %)| over the same dout edges; and for the 50 %
*   copy dout_rise_ps, dout_fall_ps (20-80 % of vdd) and drv_dly_ps (dout to pad).
* The run ends at 5.5 ns, so that the last bit's pad sample (its window + mux delay + UI/2 + the
* driver's delay, about 5.31 ns at ss with the driver's lock) lies inside it.
* Units: ps.

.include bench/models/sources.sp
.include ip/spice/tx_driver.sp

* bench_clk with a duty: high for duty x per between the 50 % points of its edges
.subckt bench_clk_duty out vss params: per=500p td=0 tr=20p rs=100 duty=0.5
V1 n vss pulse(0 {vdd} {td} {tr} {tr} {per*duty-tr} {per})
R1 n out {rs}
.ends bench_clk_duty

Vdd vdd 0 {vdd}
Vddq vddq 0 {vdd}

* clocks, 50 % and 53 % duty, rising edges at the same instants
xck0_50 ck0_50 0 bench_clk_duty td=200p duty=0.5
xck90_50 ck90_50 0 bench_clk_duty td=325p duty=0.5
xck180_50 ck180_50 0 bench_clk_duty td=450p duty=0.5
xck270_50 ck270_50 0 bench_clk_duty td=575p duty=0.5
xck0_53 ck0_53 0 bench_clk_duty td=200p duty=0.53
xck90_53 ck90_53 0 bench_clk_duty td=325p duty=0.53
xck180_53 ck180_53 0 bench_clk_duty td=450p duty=0.53
xck270_53 ck270_53 0 bench_clk_duty td=575p duty=0.53

* data
vd0 d0_s 0 pwl(0 {vdd} 450p {vdd} 470p 0 950p 0 970p {vdd} 1950p {vdd} 1970p 0 2450p 0 2470p {vdd} 
+ 2950p {vdd} 2970p 0 3450p 0 3470p {vdd} 4450p {vdd} 4470p 0)
vd1 d1_s 0 pwl(0 0 1075p 0 1095p {vdd} 1575p {vdd} 1595p 0 2075p 0 2095p {vdd} 2575p {vdd} 2595p 0 
+ 3075p 0 3095p {vdd} 4075p {vdd} 4095p 0 4575p 0 4595p {vdd})
vd2 d2_s 0 pwl(0 {vdd} 1700p {vdd} 1720p 0 2200p 0 2220p {vdd} 3200p {vdd} 3220p 0 
+ 4700p 0 4720p {vdd})
vd3 d3_s 0 pwl(0 {vdd} 825p {vdd} 845p 0 3825p 0 3845p {vdd})
rd0_50 d0_s d0_50 100
rd1_50 d1_s d1_50 100
rd2_50 d2_s d2_50 100
rd3_50 d3_s d3_50 100
rd0_53 d0_s d0_53 100
rd1_53 d1_s d1_53 100
rd2_53 d2_s d2_53 100
rd3_53 d3_s d3_53 100

xm50 d0_50 d1_50 d2_50 d3_50 ck0_50 ck90_50 ck180_50 ck270_50 dout50 vdd 0 tx_mux4
xm53 d0_53 d1_53 d2_53 d3_53 ck0_53 ck90_53 ck180_53 ck270_53 dout53 vdd 0 tx_mux4

* load: tx_driver at the ZQ calibration's codes, driving 40 ohm to VDDQ plus 200 fF. The block
* benches run this deck through bench/block_codes.py, which runs the ZQ calibration at the corner and
* sets the two code lines below to the codes it found; run alone, the deck keeps the codes written
* here, the calibration's at each corner as the zq bench found them (0.8: ff, 1.0: tt, 1.2: ss)
.param pu_c = {rspread < 0.9 ? 26 : (rspread > 1.1 ? 42 : 33)}
.param pd_c = {rspread < 0.9 ? 26 : (rspread > 1.1 ? 41 : 33)}
xlo lo 0 bench_level level=0
xhi hi 0 bench_level level={vdd}
xpu0 pu0 0 bench_level level={vdd*(floor(pu_c/1) - 2*floor(pu_c/2))}
xpu1 pu1 0 bench_level level={vdd*(floor(pu_c/2) - 2*floor(pu_c/4))}
xpu2 pu2 0 bench_level level={vdd*(floor(pu_c/4) - 2*floor(pu_c/8))}
xpu3 pu3 0 bench_level level={vdd*(floor(pu_c/8) - 2*floor(pu_c/16))}
xpu4 pu4 0 bench_level level={vdd*(floor(pu_c/16) - 2*floor(pu_c/32))}
xpu5 pu5 0 bench_level level={vdd*(floor(pu_c/32) - 2*floor(pu_c/64))}
xpd0 pd0 0 bench_level level={vdd*(floor(pd_c/1) - 2*floor(pd_c/2))}
xpd1 pd1 0 bench_level level={vdd*(floor(pd_c/2) - 2*floor(pd_c/4))}
xpd2 pd2 0 bench_level level={vdd*(floor(pd_c/4) - 2*floor(pd_c/8))}
xpd3 pd3 0 bench_level level={vdd*(floor(pd_c/8) - 2*floor(pd_c/16))}
xpd4 pd4 0 bench_level level={vdd*(floor(pd_c/16) - 2*floor(pd_c/32))}
xpd5 pd5 0 bench_level level={vdd*(floor(pd_c/32) - 2*floor(pd_c/64))}
xdrv50 dout50 hi pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 lo lo lo lo lo lo hi hi pad50 vddq vdd 0 tx_driver
rterm50 pad50 vtt 40
cpad50 pad50 0 200f
xdrv53 dout53 hi pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 lo lo lo lo lo lo hi hi pad53 vddq vdd 0 tx_driver
rterm53 pad53 vtt 40
cpad53 pad53 0 200f
vtt vtt 0 {vdd}

* threshold devices (one fin each), gates ramped over the run, drain 50 mV off the source
vgn gvn 0 pwl(0 0 5.3n {vdd})
vdn dvn 0 0.05
Nvt_n dvn gvn 0 0 nmos_lvt nfin=1 adej=8.91e-16 pdej=2.7e-8 asej=8.91e-16 psej=2.7e-8
vgp gvp 0 pwl(0 {vdd} 5.3n 0)
vdp dvp 0 {vdd-0.05}
Nvt_p dvp gvp vdd vdd pmos_lvt nfin=1 adej=8.91e-16 pdej=2.7e-8 asej=8.91e-16 psej=2.7e-8

* wire load on the nets this bench ties to the cells' ports
Cw1 d0_50 0 {cwire}
Cw2 d1_50 0 {cwire}
Cw3 d2_50 0 {cwire}
Cw4 d3_50 0 {cwire}
Cw5 ck0_50 0 {cwire}
Cw6 ck90_50 0 {cwire}
Cw7 ck180_50 0 {cwire}
Cw8 ck270_50 0 {cwire}
Cw9 dout50 0 {cwire}
Cw10 pad50 0 {cwire}
Cw11 d0_53 0 {cwire}
Cw12 d1_53 0 {cwire}
Cw13 d2_53 0 {cwire}
Cw14 d3_53 0 {cwire}
Cw15 ck0_53 0 {cwire}
Cw16 ck90_53 0 {cwire}
Cw17 ck180_53 0 {cwire}
Cw18 ck270_53 0 {cwire}
Cw19 dout53 0 {cwire}
Cw20 pad53 0 {cwire}

.control
set num_threads=1
save v(vdd) v(dout50) v(dout53) v(pad50) v(pad53) v(gvn) v(gvp) i(vdn) i(vdp)
+ v(xm50.sel0) v(xm50.sel1) v(xm50.sel2) v(xm50.sel3)
+ v(xm50.sel0_b) v(xm50.sel1_b) v(xm50.sel2_b) v(xm50.sel3_b)
+ v(xm53.sel0) v(xm53.sel1) v(xm53.sel2) v(xm53.sel3)
+ v(xm53.sel0_b) v(xm53.sel1_b) v(xm53.sel2_b) v(xm53.sel3_b)
tran 0.5p 5.5n
let vd = v(vdd)[0]
let vh = vd/2
let v20 = 0.2*vd
let v80 = 0.8*vd
* thresholds
let idn = abs(i(vdn))
let idp = abs(i(vdp))
meas tran vtn find v(gvn) when idn=335.7e-9
meas tran vgpt find v(gvp) when idp=335.7e-9
let vthn = vtn
let vthp = vd - vgpt
let vthnmv = vthn*1000
let vthpmv = vthp*1000
echo "vth_n_mv = $&vthnmv"
echo "vth_p_mv = $&vthpmv"
compose expect values 1 0 1 1 0 0 1 0 1 1 1 0 1 0 0 0 0 1 1 0 1 0 1 0 0 1 0 0 1 1 0 1 1 0 0 1 0 1 1 1
* dout's edge times, by bit, for each copy (the window opening times: phase source at vdd/2,
* 200 ps + j x 125 ps + 10 ps)
let tw50 = vector(40)*0
let tw53 = vector(40)*0
* each window's state: open (1) while its TG conducts; ov: two adjacent windows open at once;
* gp: no window open (mx holds its charge)
let o0_50 = (((v(xm50.sel0) - vthn) gt 0) + ((vd - v(xm50.sel0_b) - vthp) gt 0)) gt 0
let o1_50 = (((v(xm50.sel1) - vthn) gt 0) + ((vd - v(xm50.sel1_b) - vthp) gt 0)) gt 0
let o2_50 = (((v(xm50.sel2) - vthn) gt 0) + ((vd - v(xm50.sel2_b) - vthp) gt 0)) gt 0
let o3_50 = (((v(xm50.sel3) - vthn) gt 0) + ((vd - v(xm50.sel3_b) - vthp) gt 0)) gt 0
let ov_50 = o3_50*o0_50 + o0_50*o1_50 + o1_50*o2_50 + o2_50*o3_50
let gp_50 = (1-o0_50)*(1-o1_50)*(1-o2_50)*(1-o3_50)
let o0_53 = (((v(xm53.sel0) - vthn) gt 0) + ((vd - v(xm53.sel0_b) - vthp) gt 0)) gt 0
let o1_53 = (((v(xm53.sel1) - vthn) gt 0) + ((vd - v(xm53.sel1_b) - vthp) gt 0)) gt 0
let o2_53 = (((v(xm53.sel2) - vthn) gt 0) + ((vd - v(xm53.sel2_b) - vthp) gt 0)) gt 0
let o3_53 = (((v(xm53.sel3) - vthn) gt 0) + ((vd - v(xm53.sel3_b) - vthp) gt 0)) gt 0
let ov_53 = o3_53*o0_53 + o0_53*o1_53 + o1_53*o2_53 + o2_53*o3_53
let gp_53 = (1-o0_53)*(1-o1_53)*(1-o2_53)*(1-o3_53)
foreach dc 50 53
  let j = 4
  let ovm = 0
  let gpm = 0
  let sd = 0
  let nedge = 0
  let dmin = 1
  let dmax = -1
  while j lt 40
    let tb = 200e-12 + j*125e-12 + 10e-12
    let ta = tb - 62.5e-12
    let tc = tb + 62.5e-12
    meas tran oj integ ov_$dc from=$&ta to=$&tc
    meas tran gj integ gp_$dc from=$&ta to=$&tc
    if oj gt ovm
      let ovm = oj
    end
    if gj gt gpm
      let gpm = gj
    end
    let jm = j - 1
    if expect[$&j] ne expect[$&jm]
      meas tran te when v(dout$dc)=$&vh cross=1 from=$&tb
      let dl = te - tb
      let sd = sd + dl
      let nedge = nedge + 1
      if dl lt dmin
        let dmin = dl
      end
      if dl gt dmax
        let dmax = dl
      end
      if $dc = 50
        let tw50[$&j] = te
      else
        let tw53[$&j] = te
      end
    end
    let j = j + 1
  end
  let tmux = sd/nedge
  let tmuxps = tmux*1e12
  let dminps = dmin*1e12
  let dmaxps = dmax*1e12
  let ovps = ovm*1e12
  let gpps = gpm*1e12
  echo "mux_dly_ps_d$dc = $&tmuxps"
  echo "mux_dly_min_ps_d$dc = $&dminps"
  echo "mux_dly_max_ps_d$dc = $&dmaxps"
  echo "win_overlap_ps_d$dc = $&ovps"
  echo "win_gap_ps_d$dc = $&gpps"
  echo "dout_edges_d$dc = $&nedge"
  * the pad: its low level, and its delay after dout on bits 6 (rising) and 7 (falling)
  let w6 = 200e-12 + 6*125e-12 + 10e-12
  let w7 = 200e-12 + 7*125e-12 + 10e-12
  meas tran tr6 when v(dout$dc)=$&vh rise=1 from=$&w6
  meas tran tf7 when v(dout$dc)=$&vh fall=1 from=$&w7
  meas tran vlo find v(pad$dc) at=2.2n
  let vmid = (vd + vlo)/2
  meas tran pr6 when v(pad$dc)=$&vmid rise=1 from=$&tr6
  meas tran pf7 when v(pad$dc)=$&vmid fall=1 from=$&tf7
  let tdrv = ((pr6 - tr6) + (pf7 - tf7))/2
  let j = 4
  let derr = 0
  let perr = 0
  let nb = 0
  while j lt 40
    let ts = 200e-12 + j*125e-12 + 10e-12 + tmux + 62.5e-12
    let tp = ts + tdrv
    meas tran vs find v(dout$dc) at=$&ts
    meas tran vp find v(pad$dc) at=$&tp
    let bd = vs gt vh
    let bp = vp gt vmid
    let ej = expect[$&j]
    let derr = derr + abs(bd - ej)
    let perr = perr + abs(bp - ej)
    let nb = nb + 1
    let j = j + 1
  end
  echo "dout_bits_d$dc = $&nb"
  echo "dout_errors_d$dc = $&derr"
  echo "pad_errors_d$dc = $&perr"
  if $dc = 50
    let tdrvps = tdrv*1e12
    echo "drv_dly_ps = $&tdrvps"
    meas tran trd trig v(dout50) val=$&v20 rise=1 from=$&w6 targ v(dout50) val=$&v80 rise=1 from=$&w6
    meas tran tfd trig v(dout50) val=$&v80 fall=1 from=$&w7 targ v(dout50) val=$&v20 fall=1 from=$&w7
    let trps = trd*1e12
    let tfps = tfd*1e12
    echo "dout_rise_ps = $&trps"
    echo "dout_fall_ps = $&tfps"
  end
end
let sh = abs(tw53 - tw50)
let shps = vecmax(sh)*1e12
echo "dout_shift_ps = $&shps"
rusage all
.endc
.end
