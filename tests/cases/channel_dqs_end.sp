dqs_end: levels and edges of the DRAM's strobe driver, alone and through the strobe's line
* Part 1, dqs_end alone (ron 40) into 40 ohm to ground (xa) and into 40 ohm to VDDQ (xb), data
* 1 -> 0 -> 1. Figures: a_high_v (expected VDDQ x 40/80 = 0.35 V), a_low_v (0 V), b_low_v (VDDQ x
* 40/80 = 0.35 V), b_high_v (VDDQ), a_rise_ps and a_fall_ps (10-90 % of xa's swing, expected about
* tedge = 30 ps, as pod_end's).
* Part 2, through strobe_line: dqs_end at d_dqs, the controller end c_dqs open but for a 1 fF gate
* (the line holds its 200 fF of pad), a 4 GHz clock at its input from 1 ns, the 50 % point of
* rising edge k at t_k = 1 ns + k x 250 ps. Figures over launches k = 8..15 (steady state):
* far_max_v, far_min_v (c_dqs' highest and lowest level), far_duty_pct (c_dqs above VDDQ/2 over the
* period, mean of two periods), far_delay_ps (t_k to c_dqs' rising VDDQ/2 crossing, mean of two).
* Run by tests/test_channel.py (ngspice -b, includes made absolute); from the project root it also
* runs as ngspice -b tests/cases/channel_dqs_end.sp.
.include bench/models/dram.sp
.include bench/models/channel.sp
.param vq = 0.7
Vq vddq 0 {vq}

* part 1: alone
Vd dsrc 0 pwl(0 {vq} 1n {vq} 1.02n 0 3n 0 3.02n {vq} 5n {vq})
Rd dsrc data 100
Xa pa data vddq 0 dqs_end ron=40 tedge=30p
Ra pa 0 40
Xb pb data vddq 0 dqs_end ron=40 tedge=30p
Rb pb vddq 40

* part 2: through the strobe's line, 4 GHz, 20 ps edges behind 100 ohm
Vc csrc 0 pulse(0 {vq} 0.99n 20p 20p 105p 250p)
Rc csrc ck 100
Xd d_dqs ck vddq 0 dqs_end ron=40
Xl c_dqs d_dqs strobe_line
Cg c_dqs 0 1f

.control
set num_threads=1
tran 1p 5n 0 1p
meas tran a_high_v find v(pa) at=0.9n
meas tran a_low_v find v(pa) at=2.9n
meas tran b_low_v find v(pb) at=2.9n
meas tran b_high_v find v(pb) at=0.9n
let v90 = 0.9*a_high_v
let v10 = 0.1*a_high_v
meas tran tfall trig v(pa) val=$&v90 fall=1 targ v(pa) val=$&v10 fall=1
meas tran trise trig v(pa) val=$&v10 rise=1 targ v(pa) val=$&v90 rise=1
let a_fall_ps = tfall*1e12
let a_rise_ps = trise*1e12
meas tran far_max_v max v(c_dqs) from=3n to=5n
meas tran far_min_v min v(c_dqs) from=3n to=5n
let vh = 0.35
meas tran r9 when v(c_dqs) = $&vh rise=9
meas tran f9 when v(c_dqs) = $&vh fall=9
meas tran r13 when v(c_dqs) = $&vh rise=13
meas tran f13 when v(c_dqs) = $&vh fall=13
let far_duty_pct = 100*((f9 - r9) + (f13 - r13))/2/250e-12
let far_delay_ps = ((r9 - 3e-9) + (r13 - 4e-9))/2*1e12
echo "a_fall_ps = $&a_fall_ps"
echo "a_rise_ps = $&a_rise_ps"
echo "far_duty_pct = $&far_duty_pct"
echo "far_delay_ps = $&far_delay_ps"
.endc
.end
