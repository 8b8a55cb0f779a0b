rx_demux block bench: word framing after en rises, three times, and the reset levels while en = 0
* Sources: clk is a PWL behind 100 ohm with 20 ps edges (the strobe_delay output's stand-in, shaped
* as bench_clk): 4 GHz, the 50 % point of its rising edge k at t_k = 200 ps + k x 250 ps for
* k = 0..37 (also while en = 0), then held low from 9.585 ns (as strobe_delay holds it while
* rx_en = 0, and as the idle strobe leaves it before a read), running again for k = 56..69 from
* 14.2 ns. even and odd are PWL sources behind 1 kohm with 20 ps edges, standing for the two
* slicers' q: even takes bit b(2k) 45 ps after t_k, odd takes b(2k+1) 45 ps after the falling edge
* t_k + 125 ps (a slicer's clk-to-q), for k = 0..39 and 55..69 (edge 55 is not clocked: there the
* sources take the bits that the slicers hold when the clock restarts); b is PRBS7 (x^7 + x^6 + 1,
* all-ones seed), the vector pat below.
* en: PWL behind 100 ohm, 50 ps edges: low from the start, rises at 1.387 ns (50 % point, inside a
* low phase of clk), falls at 5.0 ns, rises again at 6.230 ns (30 ps after the rising edge t_24,
* inside a high phase), falls at 9.8 ns and rises at 12.0 ns (both with the clock stopped low; the
* clock restarts 2.2 ns after en rises). Load: q0..q3 and clk2 each carry 0.5 fF for the
* deserialiser's flip-flop.
* The framing rule of rx_demux's header gives the expected words from the source timing alone:
* edge 0 is the rising edge of clk just before the first falling edge after en rises (k0 = 5 for
* the first rise, 24 for the second, 56 for the third); clk2 first rises after falling edge
* t_k0 + 125 ps; at clk2's rising edge n after en rises the deserialiser takes q0..q3 = 0 0 0 0 for
* n = 0 and b(2 k0 + 4n - 5) .. b(2 k0 + 4n - 2) for n >= 1 (n = 0..6, seven words each time).
* Prints dmx_words (words compared), dmx_errors (bits unlike the rule's), dmx_first_ok (1 when
* clk2's first rise after each en rise falls within 125 ps after falling edge t_k0, else 0),
* dmx_clk2_delay_ps (worst of the three, falling edge of clk to that clk2 rise), dmx_reset_max_mv
* (highest level of q0..q3 and clk2 while en = 0 with the clock running, from 0.3 to 1.35 ns and
* from 5.4 to 6.2 ns, and with the clock stopped low, from 9.9 to 11.95 ns with en = 0 and from
* 12.1 to 14.3 ns with en = 1 before clk2's first rise) and dmx_reset_ok (1 when that level stays
* below vdd/2, else 0), and dmx_q_after_clk2_ps (after the first en rise: clk2's rising edge n = 1
* to q0's first rise, which loads with word 2; the deserialiser's hold time, its setup time being
* the clk2 period, 500 ps, less this).
vdx vdd_dx 0 {vdd}
vclk clk_s 0 pwl(0p 0 190p 0 210p {vdd} 315p {vdd} 335p 0 440p 0 460p {vdd} 565p {vdd} 585p 0
+ 690p 0 710p {vdd} 815p {vdd} 835p 0 940p 0 960p {vdd} 1065p {vdd} 1085p 0 1190p 0 1210p {vdd}
+ 1315p {vdd} 1335p 0 1440p 0 1460p {vdd} 1565p {vdd} 1585p 0 1690p 0 1710p {vdd} 1815p {vdd}
+ 1835p 0 1940p 0 1960p {vdd} 2065p {vdd} 2085p 0 2190p 0 2210p {vdd} 2315p {vdd} 2335p 0 2440p 0
+ 2460p {vdd} 2565p {vdd} 2585p 0 2690p 0 2710p {vdd} 2815p {vdd} 2835p 0 2940p 0 2960p {vdd}
+ 3065p {vdd} 3085p 0 3190p 0 3210p {vdd} 3315p {vdd} 3335p 0 3440p 0 3460p {vdd} 3565p {vdd}
+ 3585p 0 3690p 0 3710p {vdd} 3815p {vdd} 3835p 0 3940p 0 3960p {vdd} 4065p {vdd} 4085p 0 4190p 0
+ 4210p {vdd} 4315p {vdd} 4335p 0 4440p 0 4460p {vdd} 4565p {vdd} 4585p 0 4690p 0 4710p {vdd}
+ 4815p {vdd} 4835p 0 4940p 0 4960p {vdd} 5065p {vdd} 5085p 0 5190p 0 5210p {vdd} 5315p {vdd}
+ 5335p 0 5440p 0 5460p {vdd} 5565p {vdd} 5585p 0 5690p 0 5710p {vdd} 5815p {vdd} 5835p 0 5940p 0
+ 5960p {vdd} 6065p {vdd} 6085p 0 6190p 0 6210p {vdd} 6315p {vdd} 6335p 0 6440p 0 6460p {vdd}
+ 6565p {vdd} 6585p 0 6690p 0 6710p {vdd} 6815p {vdd} 6835p 0 6940p 0 6960p {vdd} 7065p {vdd}
+ 7085p 0 7190p 0 7210p {vdd} 7315p {vdd} 7335p 0 7440p 0 7460p {vdd} 7565p {vdd} 7585p 0 7690p 0
+ 7710p {vdd} 7815p {vdd} 7835p 0 7940p 0 7960p {vdd} 8065p {vdd} 8085p 0 8190p 0 8210p {vdd}
+ 8315p {vdd} 8335p 0 8440p 0 8460p {vdd} 8565p {vdd} 8585p 0 8690p 0 8710p {vdd} 8815p {vdd}
+ 8835p 0 8940p 0 8960p {vdd} 9065p {vdd} 9085p 0 9190p 0 9210p {vdd} 9315p {vdd} 9335p 0 9440p 0
+ 9460p {vdd} 9565p {vdd} 9585p 0 14190p 0 14210p {vdd} 14315p {vdd} 14335p 0 14440p 0
+ 14460p {vdd} 14565p {vdd} 14585p 0 14690p 0 14710p {vdd} 14815p {vdd} 14835p 0 14940p 0
+ 14960p {vdd} 15065p {vdd} 15085p 0 15190p 0 15210p {vdd} 15315p {vdd} 15335p 0 15440p 0
+ 15460p {vdd} 15565p {vdd} 15585p 0 15690p 0 15710p {vdd} 15815p {vdd} 15835p 0 15940p 0
+ 15960p {vdd} 16065p {vdd} 16085p 0 16190p 0 16210p {vdd} 16315p {vdd} 16335p 0 16440p 0
+ 16460p {vdd} 16565p {vdd} 16585p 0 16690p 0 16710p {vdd} 16815p {vdd} 16835p 0 16940p 0
+ 16960p {vdd} 17065p {vdd} 17085p 0 17190p 0 17210p {vdd} 17315p {vdd} 17335p 0 17440p 0
+ 17460p {vdd} 17565p {vdd} 17585p 0)
rclk clk_s clk 100
veven even_s 0 pwl(0p {vdd} 1235p {vdd} 1255p 0 2735p 0 2755p {vdd} 2985p {vdd} 3005p 0 4235p 0
+ 4255p {vdd} 4735p {vdd} 4755p 0 5735p 0 5755p {vdd} 5985p {vdd} 6005p 0 6235p 0 6255p {vdd}
+ 6485p {vdd} 6505p 0 7235p 0 7255p {vdd} 8235p {vdd} 8255p 0 8735p 0 8755p {vdd} 8985p {vdd}
+ 9005p 0 9735p 0 9755p {vdd} 9985p {vdd} 10005p 0 13985p 0 14005p {vdd} 14735p {vdd} 14755p 0
+ 14985p 0 15005p {vdd} 15235p {vdd} 15255p 0 16235p 0 16255p {vdd} 16985p {vdd} 17005p 0)
reven even_s even 1k
vodd odd_s 0 pwl(0p {vdd} 1110p {vdd} 1130p 0 1860p 0 1880p {vdd} 2110p {vdd} 2130p 0 2610p 0
+ 2630p {vdd} 2860p {vdd} 2880p 0 3360p 0 3380p {vdd} 3860p {vdd} 3880p 0 4110p 0 4130p {vdd}
+ 4610p {vdd} 4630p 0 4860p 0 4880p {vdd} 5110p {vdd} 5130p 0 5360p 0 5380p {vdd} 5860p {vdd}
+ 5880p 0 6110p 0 6130p {vdd} 7110p {vdd} 7130p 0 7360p 0 7380p {vdd} 7860p {vdd} 7880p 0 8610p 0
+ 8630p {vdd} 9110p {vdd} 9130p 0 9360p 0 9380p {vdd} 9610p {vdd} 9630p 0 10110p 0 10130p {vdd}
+ 14110p {vdd} 14130p 0 14360p 0 14380p {vdd} 14610p {vdd} 14630p 0 14860p 0 14880p {vdd}
+ 15110p {vdd} 15130p 0 15360p 0 15380p {vdd} 17110p {vdd} 17130p 0)
rodd odd_s odd 1k
ven en_s 0 pwl(0p 0 1362p 0 1412p {vdd} 4975p {vdd} 5025p 0 6205p 0 6255p {vdd} 9775p {vdd}
+ 9825p 0 11975p 0 12025p {vdd})
ren en_s en 100

xdut even odd clk q0 q1 q2 q3 clk2 en vdd_dx 0 rx_demux

Cw_clk clk 0 {cwire}
Cw_even even 0 {cwire}
Cw_odd odd 0 {cwire}
Cw_en en 0 {cwire}
Cl_q0 q0 0 {0.5f+cwire}
Cl_q1 q1 0 {0.5f+cwire}
Cl_q2 q2 0 {0.5f+cwire}
Cl_q3 q3 0 {0.5f+cwire}
Cl_clk2 clk2 0 {0.5f+cwire}

.control
set num_threads=1
tran 0.5p 17.6n
let vhalf = v(vdd_dx)[0]/2
set vh = $&vhalf
compose pat values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0
compose ten values 1.387e-9 6.230e-9 12.0e-9
compose k0s values 5 24 56
let dmx_errors = 0
let dmx_words = 0
let dmx_first_ok = 1
let dmx_clk2_delay_ps = 0
let rec = vector(4)
let e = 0
repeat 3
  let tenv = ten[e]
  set tens = $&tenv
  let k0 = k0s[e]
  let tf0 = 200e-12 + k0*250e-12 + 125e-12
  meas tran tc2 when v(clk2)=$vh rise=1 td=$tens
  let dly = tc2 - tf0
  if dly lt 0
    let dmx_first_ok = 0
  end
  if dly gt 125e-12
    let dmx_first_ok = 0
  end
  if dly*1e12 gt dmx_clk2_delay_ps
    let dmx_clk2_delay_ps = dly*1e12
  end
  let n = 0
  repeat 7
    let nr = n + 1
    set nrs = $&nr
    meas tran tw when v(clk2)=$vh rise=$nrs td=$tens
    set twv = $&tw
    meas tran w0 find v(q0) at=$twv
    meas tran w1 find v(q1) at=$twv
    meas tran w2 find v(q2) at=$twv
    meas tran w3 find v(q3) at=$twv
    let rec[0] = w0 gt vhalf
    let rec[1] = w1 gt vhalf
    let rec[2] = w2 gt vhalf
    let rec[3] = w3 gt vhalf
    let base = 2*k0 + 4*n - 5
    let i = 0
    repeat 4
      let want = 0
      if n gt 0
        let want = pat[base + i]
      end
      if rec[i] <> want
        let dmx_errors = dmx_errors + 1
      end
      let i = i + 1
    end
    let r0 = rec[0]
    let r1 = rec[1]
    let r2 = rec[2]
    let r3 = rec[3]
    echo "en rise $&e word $&n at $&tw s: q0..q3 = $&r0 $&r1 $&r2 $&r3"
    let dmx_words = dmx_words + 1
    let n = n + 1
  end
  let e = e + 1
end
* q0..q3 change after the clk2 rising edge at which the deserialiser takes the word before
let tenv = ten[0]
set tens = $&tenv
meas tran tr2 when v(clk2)=$vh rise=2 td=$tens
meas tran tq0 when v(q0)=$vh rise=1 td=$tens
let dmx_q_after_clk2_ps = (tq0 - tr2)*1e12
* levels while en = 0 (the clock runs throughout)
let dmx_reset_max_mv = 0
meas tran a0 max v(q0) from=0.3n to=1.35n
meas tran a1 max v(q1) from=0.3n to=1.35n
meas tran a2 max v(q2) from=0.3n to=1.35n
meas tran a3 max v(q3) from=0.3n to=1.35n
meas tran a4 max v(clk2) from=0.3n to=1.35n
meas tran b0 max v(q0) from=5.4n to=6.2n
meas tran b1 max v(q1) from=5.4n to=6.2n
meas tran b2 max v(q2) from=5.4n to=6.2n
meas tran b3 max v(q3) from=5.4n to=6.2n
meas tran b4 max v(clk2) from=5.4n to=6.2n
* ... and with the clock stopped low: while en = 0, then while en = 1 until clk2's first rise
meas tran c0 max v(q0) from=9.9n to=11.95n
meas tran c1 max v(q1) from=9.9n to=11.95n
meas tran c2 max v(q2) from=9.9n to=11.95n
meas tran c3 max v(q3) from=9.9n to=11.95n
meas tran c4 max v(clk2) from=9.9n to=11.95n
meas tran d0 max v(q0) from=12.1n to=14.3n
meas tran d1 max v(q1) from=12.1n to=14.3n
meas tran d2 max v(q2) from=12.1n to=14.3n
meas tran d3 max v(q3) from=12.1n to=14.3n
meas tran d4 max v(clk2) from=12.1n to=14.3n
compose lv values $&a0 $&a1 $&a2 $&a3 $&a4 $&b0 $&b1 $&b2 $&b3 $&b4 $&c0 $&c1 $&c2 $&c3 $&c4 $&d0 $&d1 $&d2 $&d3 $&d4
let dmx_reset_max_mv = maximum(lv)*1000
let dmx_reset_ok = 1
if maximum(lv) gt vhalf
  let dmx_reset_ok = 0
end
print dmx_words dmx_errors dmx_first_ok dmx_clk2_delay_ps dmx_reset_max_mv dmx_reset_ok
print dmx_q_after_clk2_ps
rusage all
.endc
.end
