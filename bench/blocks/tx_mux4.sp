* tx_mux4 block bench: mux delay, dout edges and a bit check of the 8 Gb/s stream, into tx_driver
*
* Inputs: d0..d3 from PWL sources behind 100 ohm with 20 ps edges; d_k changes 250 ps after the start
*   of its window (windows as in the slice conventions: d0 while ck0 and ck270 are high, the 125 ps after
*   ck0 rises, then d1, d2, d3), so each bit is steady around its window. Clocks from bench_clk
*   (2 GHz, 20 ps edges, 100 ohm): ck0 rises at 200 ps, ck90, ck180, ck270 125, 250, 375 ps later.
*   The serial stream (40 bits, 10 cycles of 500 ps, bit j in window j from 200 ps + j x 125 ps):
*   1 0 1 1 0 0 1 0 1 1 1 0 1 0 0 0 0 1 1 0 1 0 1 0 0 1 0 0 1 1 0 1 1 0 0 1 0 1 1 1
*   The first cycle is not checked (ck180 and ck270 start low), so 36 bits are checked.
* Load: dout drives din of a tx_driver (tx_en = 1, the corner's codes nearest 40 ohm) whose pad goes
*   into 40 ohm to VDDQ plus 200 fF.
* Printed: mux_dly_ps, from the clock edge that opens a window (50 % of the source's edge) to dout
*   crossing vdd/2 (mean of a rising and a falling bit); dout_rise_ps and dout_fall_ps (20-80 % of
*   vdd); drv_dly_ps, dout to pad; dout_errors, the bits of dout read wrong at the middle of each
*   bit (window start + mux delay + UI/2) out of dout_bits; pad_errors, the same on the pad against
*   the midpoint of its swing, one driver delay later.

.include bench/models/sources.sp
.include ip/spice/tx_driver.sp

Vdd vdd 0 {vdd}
Vddq vddq 0 {vdd}

* clocks
xck0 ck0 0 bench_clk td=200p
xck90 ck90 0 bench_clk td=325p
xck180 ck180 0 bench_clk td=450p
xck270 ck270 0 bench_clk td=575p

* data, behind 100 ohm
vd0 d0_s 0 pwl(0 {vdd} 450p {vdd} 470p 0 950p 0 970p {vdd} 1950p {vdd} 1970p 0 2450p 0 2470p {vdd} 
+ 2950p {vdd} 2970p 0 3450p 0 3470p {vdd} 4450p {vdd} 4470p 0)
vd1 d1_s 0 pwl(0 0 1075p 0 1095p {vdd} 1575p {vdd} 1595p 0 2075p 0 2095p {vdd} 2575p {vdd} 2595p 0 
+ 3075p 0 3095p {vdd} 4075p {vdd} 4095p 0 4575p 0 4595p {vdd})
vd2 d2_s 0 pwl(0 {vdd} 1700p {vdd} 1720p 0 2200p 0 2220p {vdd} 3200p {vdd} 3220p 0 
+ 4700p 0 4720p {vdd})
vd3 d3_s 0 pwl(0 {vdd} 825p {vdd} 845p 0 3825p 0 3845p {vdd})
rd0 d0_s d0 100
rd1 d1_s d1 100
rd2 d2_s d2 100
rd3 d3_s d3 100

xdut d0 d1 d2 d3 ck0 ck90 ck180 ck270 dout vdd 0 tx_mux4

* load: tx_driver at the codes nearest 40 ohm that the driver bench found, picked by the corner's
* rspread (0.8: ff, 1.0: tt, 1.2: ss), driving 40 ohm to VDDQ plus 200 fF
.param pu_c = {rspread < 0.9 ? 27 : (rspread > 1.1 ? 45 : 35)}
.param pd_c = {rspread < 0.9 ? 28 : (rspread > 1.1 ? 45 : 36)}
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
xdrv dout hi pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 lo lo lo lo lo lo pad vddq vdd 0 tx_driver
rterm pad vtt 40
vtt vtt 0 {vdd}
cpad pad 0 200f

* wire load on the nets this bench ties to the cells' ports
Cw1 d0 0 {cwire}
Cw2 d1 0 {cwire}
Cw3 d2 0 {cwire}
Cw4 d3 0 {cwire}
Cw5 ck0 0 {cwire}
Cw6 ck90 0 {cwire}
Cw7 ck180 0 {cwire}
Cw8 ck270 0 {cwire}
Cw9 dout 0 {cwire}
Cw10 pad 0 {cwire}

.control
set num_threads=1
tran 0.5p 5.3n
let vd = v(vdd)[0]
let vh = vd/2
let v20 = 0.2*vd
let v80 = 0.8*vd
* bit 6 rises and bit 7 falls: windows open at 200 ps + 6 x 125 ps and 200 ps + 7 x 125 ps (+10 ps to 50 %)
let w6 = 200e-12 + 6*125e-12 + 10e-12
let w7 = 200e-12 + 7*125e-12 + 10e-12
meas tran tr6 when v(dout)=$&vh rise=1 from=$&w6
meas tran tf7 when v(dout)=$&vh fall=1 from=$&w7
let tmux = ((tr6 - w6) + (tf7 - w7))/2
let tmuxps = tmux*1e12
echo "mux_dly_ps = $&tmuxps"
meas tran trd trig v(dout) val=$&v20 rise=1 from=$&w6 targ v(dout) val=$&v80 rise=1 from=$&w6
meas tran tfd trig v(dout) val=$&v80 fall=1 from=$&w7 targ v(dout) val=$&v20 fall=1 from=$&w7
let trps = trd*1e12
let tfps = tfd*1e12
echo "dout_rise_ps = $&trps"
echo "dout_fall_ps = $&tfps"
* the pad: its low level, and its delay after dout on the same two bits
meas tran vlo find v(pad) at=2.2n
let vmid = (vd + vlo)/2
meas tran pr6 when v(pad)=$&vmid rise=1 from=$&tr6
meas tran pf7 when v(pad)=$&vmid fall=1 from=$&tf7
let tdrv = ((pr6 - tr6) + (pf7 - tf7))/2
let tdrvps = tdrv*1e12
echo "drv_dly_ps = $&tdrvps"
compose expect values 1 0 1 1 0 0 1 0 1 1 1 0 1 0 0 0 0 1 1 0 1 0 1 0 0 1 0 0 1 1 0 1 1 0 0 1 0 1 1 1
let j = 4
let derr = 0
let perr = 0
let nb = 0
while j < 40
  let ts = 200e-12 + j*125e-12 + 10e-12 + tmux + 62.5e-12
  let tp = ts + tdrv
  meas tran vs find v(dout) at=$&ts
  meas tran vp find v(pad) at=$&tp
  let bd = vs gt vh
  let bp = vp gt vmid
  let ej = expect[$&j]
  let derr = derr + abs(bd - ej)
  let perr = perr + abs(bp - ej)
  let nb = nb + 1
  let j = j + 1
end
echo "dout_bits = $&nb"
echo "dout_errors = $&derr"
echo "pad_errors = $&perr"
.endc
.end
