strobe_delay block bench: en gating, out and outb held low while en = 0, running once en = 1
* The strobe (4 GHz, 25 ps edges, 100 ohm source) runs from the start; the code is 21 (bench_level
* sources, 1 kohm); en is a PWL source behind 1 kohm, low until 1.2 ns, then rising in 20 ps. out
* clocks the even rx_slicer and rx_demux, outb the odd rx_slicer, as in dq_slice.
* Prints dly_en_off_max_mv (the highest of out and outb from 0.3 to 1.2 ns, en = 0: both must sit
* low, so both slicers precharge), and, from 1.5 to 2.5 ns (en = 1), dly_en_on_low_mv and
* dly_en_on_high_mv (out's lowest and highest: full swing), dly_en_on_rises (4 when out's fourth
* rising edge at vdd/2 after 1.5 ns comes before 2.5 ns, as at 4 GHz, else 0) and
* dly_en_on_period_ps (the mean period of those four edges: 250).
.include bench/models/sources.sp
Vdd vdd 0 {vdd}
xstb in 0 bench_clk per=250p td=62.5p tr=25p rs=100
Ven ens 0 pwl(0 0 1.2n 0 1.22n {vdd})
Ren ens en 1k
xc0 c0 0 bench_level level={vdd}
xc1 c1 0 bench_level level=0
xc2 c2 0 bench_level level={vdd}
xc3 c3 0 bench_level level=0
xc4 c4 0 bench_level level={vdd}
xc5 c5 0 bench_level level=0
xdut in c0 c1 c2 c3 c4 c5 out outb en vdd 0 strobe_delay
xvp sp 0 bench_level level=0.51
xvn sn 0 bench_level level=0.49
xse sp sn out qe qeb vdd 0 rx_slicer
xso sp sn outb qo qob vdd 0 rx_slicer
xdmx qe qo out q0 q1 q2 q3 clk2 en vdd 0 rx_demux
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
Cw_sp sp 0 {cwire}
Cw_sn sn 0 {cwire}
Cw_qe qe 0 {cwire}
Cw_qeb qeb 0 {cwire}
Cw_qo qo 0 {cwire}
Cw_qob qob 0 {cwire}
Cw_q0 q0 0 {cwire}
Cw_q1 q1 0 {cwire}
Cw_q2 q2 0 {cwire}
Cw_q3 q3 0 {cwire}
Cw_clk2 clk2 0 {cwire}
.options method=gear
.control
set num_threads=1
save in out outb vdd en
tran 1p 2.5n
meas tran vsup find v(vdd) at=10p
let vh = vsup / 2
meas tran omax max v(out) from=0.3n to=1.2n
meas tran obmax max v(outb) from=0.3n to=1.2n
meas tran onlow min v(out) from=1.5n to=2.5n
meas tran onhigh max v(out) from=1.5n to=2.5n
let offmax = omax
if obmax > offmax
  let offmax = obmax
end
let offmv = offmax * 1000
let lowmv = onlow * 1000
let highmv = onhigh * 1000
meas tran tr1 when v(out) = $&vh rise=1 td=1.5n
meas tran tr4 when v(out) = $&vh rise=4 td=1.5n
let nr = 0
if tr4 < 2.5e-9
  let nr = 4
end
let per = (tr4 - tr1) / 3 * 1e12
echo "dly_en_off_max_mv = $&offmv"
echo "dly_en_on_low_mv = $&lowmv"
echo "dly_en_on_high_mv = $&highmv"
echo "dly_en_on_rises = $&nr"
echo "dly_en_on_period_ps = $&per"
rusage all
.endc
.end
