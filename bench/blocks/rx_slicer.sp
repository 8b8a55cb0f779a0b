rx_slicer block bench: decisions at 4 GHz on +-5 mV and +-20 mV inputs, clk-to-q
* inp/inn: PWL sources behind 1 kohm (the preamp's load resistance) around the preamp's output
* common mode at the typical corner (0.55 V); the differential input steps 150 ps before each rising
* clock edge through the sequence +5 -5 +20 -20 -5 +5 -20 +20 +5 +5 mV. clk: bench_clk, 4 GHz,
* 20 ps edges, 100 ohm, 50 % points of its rising edges at 100 ps + n x 250 ps. q and qb load:
* the demux (q into its even input, qb into its odd input, the strobe on its clock, en held high).
* q is read 240 ps after each rising edge, at the end of the following precharge, so a decision
* must be right and still held. Prints slc_errors (of 10), slc_tcq_5mv_ps and slc_tcq_20mv_ps
* (worst clk-to-q, 50 % to 50 %, over the q edges after 5 mV and after 20 mV decisions).
.include bench/models/sources.sp

vsl vdd_sl 0 {vdd}
vdx vdd_dx 0 {vdd}
vinp inp_src 0 pwl(0p 0.5525 190p 0.5525 210p 0.5475 440p 0.5475 460p 0.5600 690p 0.5600 710p 0.5400
+ 940p 0.5400 960p 0.5475 1190p 0.5475 1210p 0.5525 1440p 0.5525 1460p 0.5400 1690p 0.5400 1710p
+ 0.5600 1940p 0.5600 1960p 0.5525 2190p 0.5525 2210p 0.5525)
vinn inn_src 0 pwl(0p 0.5475 190p 0.5475 210p 0.5525 440p 0.5525 460p 0.5400 690p 0.5400 710p 0.5600
+ 940p 0.5600 960p 0.5525 1190p 0.5525 1210p 0.5475 1440p 0.5475 1460p 0.5600 1690p 0.5600 1710p
+ 0.5400 1940p 0.5400 1960p 0.5475 2190p 0.5475 2210p 0.5475)
rinp inp_src inp {1k}
rinn inn_src inn {1k}
xclk clk 0 bench_clk per=250p td=90p tr=20p rs=100

xdut inp inn clk q qb vdd_sl 0 rx_slicer
xen en 0 bench_level level={vdd}
xload q qb clk l0 l1 l2 l3 lclk2 en vdd_dx 0 rx_demux

Cw_inp inp 0 {cwire}
Cw_inn inn 0 {cwire}
Cw_clk clk 0 {cwire}
Cw_q q 0 {cwire}
Cw_qb qb 0 {cwire}
Cw_en en 0 {cwire}

.control
tran 0.5p 2.6n
let vhalf = v(vdd_sl)[0]/2
set vh = $&vhalf
let expect = vector(10)
compose expect values 1 0 1 0 0 1 0 1 1 1
let slc_errors = 0
let n = 0
repeat 10
  let tread = 340e-12 + n*250e-12
  set trd = $&tread
  meas tran qv find v(q) at=$trd
  let bit = qv gt vhalf
  if bit <> expect[n]
    let slc_errors = slc_errors + 1
  end
  let n = n + 1
end
print slc_errors
* q edges: n=1 fall (-5 mV), n=5 rise (+5 mV); n=2 rise, n=3 fall, n=6 fall, n=7 rise (20 mV)
meas tran c1 when v(clk)=$vh rise=2
meas tran q1 when v(q)=$vh fall=1 td=300p
meas tran c5 when v(clk)=$vh rise=6
meas tran q5 when v(q)=$vh rise=1 td=1300p
meas tran c2 when v(clk)=$vh rise=3
meas tran q2 when v(q)=$vh rise=1 td=550p
meas tran c3 when v(clk)=$vh rise=4
meas tran q3 when v(q)=$vh fall=1 td=800p
meas tran c6 when v(clk)=$vh rise=7
meas tran q6 when v(q)=$vh fall=1 td=1550p
meas tran c7 when v(clk)=$vh rise=8
meas tran q7 when v(q)=$vh rise=1 td=1800p
let slc_tcq_5mv_ps = 1e12*max(q1-c1, q5-c5)
let slc_tcq_20mv_ps = 1e12*max(max(q2-c2, q3-c3), max(q6-c6, q7-c7))
print slc_tcq_5mv_ps slc_tcq_20mv_ps
rusage all
.endc
.end
