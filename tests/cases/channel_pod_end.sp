pod_end: DC levels and edges of the bench's DRAM end, alone and through the channel
* Part 1, pod_end alone (ron 34, rtt 40) into a 40 ohm termination to VDDQ (the slice's termination
* on reads): data 1 -> 0 -> 1 with drv = 1, then drv = 0 (terminating) while the far end also pulls
* down through 40 ohm. Figures: high_v (expected VDDQ), low_v (VDDQ x 34/74 = 0.322 V), term_v (rtt
* and the 40 ohm both to VDDQ against 40 ohm down: VDDQ x 40/60 = 0.467 V), fall_ps and rise_ps (10-90 %
* of the pin's swing, expected tedge = 30 ps). Part 2, through the channel: the same driver at the DRAM side of dq, read at the controller
* pad (c_dq) in a 40 ohm termination to VDDQ; every neighbour end is a pod_end (ron 40, rtt 40),
* terminating. Figure: far_swing_v (c_dq swing at the end of a long 0 and a long 1).
* Run by tests/test_channel.py (ngspice -b, includes made absolute); from the project root it also runs
* as ngspice -b tests/cases/channel_pod_end.sp.
.include bench/models/dram.sp
.include bench/models/channel.sp
.param vq = 0.7
Vq vddq 0 {vq}

* part 1: alone
Vd dsrc 0 pwl(0 {vq} 1n {vq} 1.01n 0 3n 0 3.01n {vq} 5n {vq})
Rd dsrc data 100
Ve esrc 0 pwl(0 {vq} 5n {vq} 5.01n 0)
Re esrc drv 100
Xd pin data drv vddq 0 pod_end ron=34 rtt=40 tedge=30p
Rt pin vddq 40
* after drv falls, the far end pulls down through 40 ohm (a switch of the bench, as a PWL-fed conductance)
Vpd pdsrc 0 pwl(0 0 5.5n 0 5.51n 1)
Bpd pin 0 I = V(pdsrc)*V(pin)/40

* part 2: through the channel
Xc c_dq c_a1 c_a2 d_dq d_a1 d_a2 channel
Rtc c_dq vddq 40
Xdq d_dq data drv vddq 0 pod_end ron=34 rtt=40 tedge=30p
Vlo lo 0 0
Xa1c c_a1 lo lo vddq 0 pod_end ron=40 rtt=40
Xa2c c_a2 lo lo vddq 0 pod_end ron=40 rtt=40
Xa1d d_a1 lo lo vddq 0 pod_end ron=34 rtt=40
Xa2d d_a2 lo lo vddq 0 pod_end ron=34 rtt=40

.control
tran 1p 7n 0 1p
meas tran high_v find v(pin) at=0.9n
meas tran low_v find v(pin) at=2.9n
meas tran term_v find v(pin) at=6.9n
meas tran far_high_v find v(c_dq) at=0.9n
meas tran far_low_v find v(c_dq) at=2.9n
let far_swing_v = far_high_v - far_low_v
let v90 = low_v + 0.9*(high_v - low_v)
let v10 = low_v + 0.1*(high_v - low_v)
meas tran tfall trig v(pin) val=$&v90 fall=1 targ v(pin) val=$&v10 fall=1
meas tran trise trig v(pin) val=$&v10 rise=1 targ v(pin) val=$&v90 rise=1
let fall_ps = tfall*1e12
let rise_ps = trise*1e12
echo "far_swing_v = $&far_swing_v"
echo "fall_ps = $&fall_ps"
echo "rise_ps = $&rise_ps"
.endc
.end
