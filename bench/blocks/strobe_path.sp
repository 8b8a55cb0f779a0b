strobe path block bench: the DRAM's strobe driver through the strobe's line into strobe_delay
* The read strobe as in the lane: dqs_end (40 ohm push-pull, its own supply, series-terminated) fed
* by bench_clk (4 GHz, 20 ps edges, 100 ohm), the 50 % point of its rising edge k at
* t_k = 200 ps + k x 250 ps from the start of the run; through strobe_line (bench/models/channel.sp)
* to the strobe pin, unterminated (the line's 200 fF of pad, {cwire}, strobe_delay's input). The
* code is 21 (bench_level sources, 1 kohm), en high; out clocks the even rx_slicer and rx_demux,
* outb the odd rx_slicer, as in dq_slice.
* Prints, over the steady state from 2.2 ns to 4.2 ns (the strobe running since 0.2 ns):
*   stb_pin_max_mv, stb_pin_min_mv, stb_pin_swing_mv: the strobe pin's highest and lowest level and
*     their difference (what reaches strobe_delay's input inverter);
*   stb_pin_duty_pct: the pin's high time at vdd/2 over the period, mean of 8 periods;
*   stb_out_duty_pct: the same at out (what clocks the even slicer);
*   stb_launch_to_out_ps: t_k (launch) to out rising at vdd/2, mean of 8; stb_launch_to_outb_ps:
*     t_k + 125 ps (the falling launch) to outb rising; stb_dcd_ps: their difference (outb's
*     clock edge against out's, beyond the half period: the duty-cycle distortion that the lane
*     model carries in t_outb against t_out);
*   stb_first_edge_ps: the first rising edge at the pin (vdd/2) after its launch t_0, minus the
*     mean of the steady-state ones: how late the first edge out of a long low comes (what the
*     read preamble and the characterisation's warm-up absorb).
.include bench/models/sources.sp
.include bench/models/channel.sp
.include bench/models/dram.sp
Vdd vdd 0 {vdd}
Vdqs vddq_dqs 0 {vdd}
xstb dqs_data 0 bench_clk per=250p td=190p tr=20p rs=100
xdqs d_dqs dqs_data vddq_dqs 0 dqs_end ron=40
xsl strobe d_dqs strobe_line
xen en 0 bench_level level={vdd} rs=100
xc0 c0 0 bench_level level={vdd}
xc1 c1 0 bench_level level=0
xc2 c2 0 bench_level level={vdd}
xc3 c3 0 bench_level level=0
xc4 c4 0 bench_level level={vdd}
xc5 c5 0 bench_level level=0
xdut strobe c0 c1 c2 c3 c4 c5 out outb en vdd 0 strobe_delay
xvp sp 0 bench_level level=0.51
xvn sn 0 bench_level level=0.49
xse sp sn out qe qeb vdd 0 rx_slicer
xso sp sn outb qo qob vdd 0 rx_slicer
xdmx qe qo out q0 q1 q2 q3 clk2 en vdd 0 rx_demux
Cw_strobe strobe 0 {cwire}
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
save strobe out outb vdd dqs_data
tran 1p 4.3n 0 1p
meas tran vsup find v(vdd) at=10p
let vh = vsup / 2
meas tran pmax max v(strobe) from=2.2n to=4.2n
meas tran pmin min v(strobe) from=2.2n to=4.2n
let pmaxmv = pmax * 1000
let pminmv = pmin * 1000
let pswmv = (pmax - pmin) * 1000
* edges counted from the start: the line starts at rest, strobe low, out low, outb high; rising
* crossing n (1-based) of the pin and of out answers launch t_(n-1), rising crossing n of outb the
* falling launch t_(n-1) + 125 ps. Steady state: launches t_8 = 2.2 ns and t_12 = 3.2 ns.
meas tran pr1 when v(strobe) = $&vh rise=1
meas tran pr9 when v(strobe) = $&vh rise=9
meas tran pf9 when v(strobe) = $&vh fall=9
meas tran pr13 when v(strobe) = $&vh rise=13
meas tran pf13 when v(strobe) = $&vh fall=13
let pduty = 100 * ((pf9 - pr9) + (pf13 - pr13)) / 2 / 250e-12
meas tran or9 when v(out) = $&vh rise=9
meas tran of9 when v(out) = $&vh fall=9
meas tran or13 when v(out) = $&vh rise=13
meas tran of13 when v(out) = $&vh fall=13
let oduty = 100 * ((of9 - or9) + (of13 - or13)) / 2 / 250e-12
meas tran ob9 when v(outb) = $&vh rise=9
meas tran ob13 when v(outb) = $&vh rise=13
let lout = ((or9 - 2.2e-9) + (or13 - 3.2e-9)) / 2 * 1e12
let loutb = ((ob9 - 2.325e-9) + (ob13 - 3.325e-9)) / 2 * 1e12
let dcd = loutb - lout
let first = ((pr1 - 200e-12) - ((pr9 - 2.2e-9) + (pr13 - 3.2e-9)) / 2) * 1e12
echo "stb_pin_max_mv = $&pmaxmv"
echo "stb_pin_min_mv = $&pminmv"
echo "stb_pin_swing_mv = $&pswmv"
echo "stb_pin_duty_pct = $&pduty"
echo "stb_out_duty_pct = $&oduty"
echo "stb_launch_to_out_ps = $&lout"
echo "stb_launch_to_outb_ps = $&loutb"
echo "stb_dcd_ps = $&dcd"
echo "stb_first_edge_ps = $&first"
rusage all
.endc
.end
