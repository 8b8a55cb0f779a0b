rx_front chain bench: pad -> rx_preamp -> two rx_slicer -> rx_demux, bits and delays at 8 Gb/s
* Pad: a PWL data source behind 40 ohm with 30 ps edges (0 to 100 %), levels 0.35 / 0.7 V, and the
* pad's 200 fF; 48 bits at 8 Gb/s from 200 ps: eight zeros, then a single one (bit 8), then 39 more.
* vref from bench_level at 0.525 V (the middle); en (bench_level at vdd) enables the preamp and the
* demux from the start. The strobe: two complementary bench_clk at 4 GHz
* (20 ps edges, 100 ohm) standing for strobe_delay's out (sclk: even slicer and demux) and outb
* (sclk_b: odd slicer). The parameter tstr is the 50 % point of the first sclk rising edge. A sweep
* of tstr at tt (5 ps steps near the edges) moved the sampled bit by one (a UI slip, seen as a change
* of the word offset) between 200 and 205 ps and between 325 and 330 ps; 265 ps is the middle, so the
* slicers decide at the centre of the preamp's output eye (that sweep was made with the 4 kohm
* preamp and 32-fin slicer pairs; with the 1 kohm preamp and 128-fin pairs the preamp's delay moved
* by 0.2 ps and 265 ps still read 0 errors, the sweep not repeated). q0..q3 and clk2 each carry 0.5 fF
* standing for the deserialiser's flip-flop.
* Reads q0..q3 at the rising edges 3 to 11 of clk2 (36 bits), finds the bit offset of the word
* boundary (the divider powers up in either state) and counts errors against the pattern at that
* offset. Prints rxf_errors, rxf_bits, rxf_offset (pattern index of q0 at the third edge),
* rxf_phase_ok (1 when that index is odd, as q0 must carry an odd slicer's bit, else 0: a UI slip),
* rxf_pre_delay_ps (pad crossing vref to outp - outn crossing zero, rising, bit 8),
* rxf_slc_tcq_ps (sclk to even slicer q, the edge that carries bit 8), rxf_pad_to_q_ps (pad edge of
* bit 8 to the first q0..q3 edge that carries it), rxf_word_ps (pad edge of bit 8 to the clk2 rising
* edge at which the deserialiser takes its word), rxf_pre_i_ua (preamp supply current, average),
* rxf_kick_cm_mv and rxf_kick_mv (the slicers' kickback: the largest dip of the slicer inputs' common
* mode, and of either input alone, within 60 ps after a rising edge of either strobe, 40 edges);
* the kick at the deciding slicer's instant (rxf_kick_res1_mv, rxf_kick_res0_mv, rxf_kick_win_mv,
* rxf_kick_edges), defined exactly as follows. On each of eight clock edges at which the pad's
* source has held its level from at least 150 ps before the edge to 45 ps after it (the pattern's
* low run from 0 to 1185 ps: the even slicer's edges at 515, 765, 1015 ps and the odd one's at 390,
* 640, 890 ps; its high run from 4590 to 5060 ps: the even slicer's edge at 4765 ps and the odd
* one's at 4890 ps; pad low means a decision 0 and pad high a decision 1), let te be the deciding
* slicer's clock crossing vdd/2 at its pin and tr the first instant after te at which that slicer
* resolves, |v(sp) - v(sn)| of its StrongARM outputs reaching vdd/2. The disturbance is
* vd(t) - vd(te - 5 ps), vd = v(outp) - v(outn), against its value just before the edge (the pad
* steady, the other slicer's last kick decayed 120 ps earlier). rxf_kick_res1_mv (pad high) and
* rxf_kick_res0_mv (pad low): the disturbance at tr, the signed value of the largest magnitude over
* that level's edges; rxf_kick_win_mv: the largest magnitude of the disturbance anywhere from te
* to tr over all eight edges (the instant at which the decision is taken lies in that window);
* rxf_kick_edges: the edges measured (8). The block between the "kick-at-instant" comments is
* tested on synthetic waveforms by tests/test_rx_front_kick.py.
.include bench/models/sources.sp
.param tstr = 265p

vpre vdd_pre 0 {vdd}
vsl vdd_sl 0 {vdd}
vdx vdd_dx 0 {vdd}
vdata pad_src 0 pwl(0p 0.35 1185p 0.35 1215p 0.7 1310p 0.7 1340p 0.35 1685p 0.35 1715p 0.7 1935p 0.7 1965p 0.35
+ 2060p 0.35 2090p 0.7 2185p 0.7 2215p 0.35 2310p 0.35 2340p 0.7 2685p 0.7 2715p 0.35 2935p 0.35
+ 2965p 0.7 3060p 0.7 3090p 0.35 3185p 0.35 3215p 0.7 3310p 0.7 3340p 0.35 3560p 0.35 3590p 0.7
+ 3810p 0.7 3840p 0.35 3935p 0.35 3965p 0.7 4185p 0.7 4215p 0.35 4560p 0.35 4590p 0.7 5060p 0.7
+ 5090p 0.35 5185p 0.35 5215p 0.7 5310p 0.7 5340p 0.35 5435p 0.35 5465p 0.7 5560p 0.7 5590p 0.35
+ 5685p 0.35 5715p 0.7 5935p 0.7 5965p 0.35
+ )
rpad pad_src pad 40
cpad pad 0 {200f*cspread}
xvref vref 0 bench_level level=0.525
xen en 0 bench_level level={vdd}
xsclk sclk 0 bench_clk per=250p td={tstr-10p} tr=20p rs=100
xsclkb sclk_b 0 bench_clk per=250p td={tstr+115p} tr=20p rs=100

xpre pad vref en outp outn vdd_pre 0 rx_preamp
xse outp outn sclk even even_b vdd_sl 0 rx_slicer
xso outp outn sclk_b odd odd_b vdd_sl 0 rx_slicer
xdmx even odd sclk q0 q1 q2 q3 clk2 en vdd_dx 0 rx_demux

Cw_pad pad 0 {cwire}
Cw_vref vref 0 {cwire}
Cw_en en 0 {cwire}
Cw_outp outp 0 {cwire}
Cw_outn outn 0 {cwire}
Cw_sclk sclk 0 {cwire}
Cw_sclk_b sclk_b 0 {cwire}
Cw_even even 0 {cwire}
Cw_even_b even_b 0 {cwire}
Cw_odd odd 0 {cwire}
Cw_odd_b odd_b 0 {cwire}
Cl_q0 q0 0 {0.5f+cwire}
Cl_q1 q1 0 {0.5f+cwire}
Cl_q2 q2 0 {0.5f+cwire}
Cl_q3 q3 0 {0.5f+cwire}
Cl_clk2 clk2 0 {0.5f+cwire}

.control
tran 0.5p 6.6n
let vhalf = v(vdd_dx)[0]/2
set vh = $&vhalf
compose pat values 0 0 0 0 0 0 0 0 1 0 0 0 1 1 0 1 0 1 1 1 0 0 1 0 1 0 0 1 1 0 1 1 0 0 0 1 1 1 1 0 1 0 1 0 1 1 0 0
* received bits: q0..q3 at rising edges 3..11 of clk2
let rec = vector(36)
let w = 0
repeat 9
  let edge = w + 3
  set ed = $&edge
  meas tran tw when v(clk2)=$vh rise=$ed
  set twv = $&tw
  meas tran b0 find v(q0) at=$twv
  meas tran b1 find v(q1) at=$twv
  meas tran b2 find v(q2) at=$twv
  meas tran b3 find v(q3) at=$twv
  let rec[4*w] = b0 gt vhalf
  let rec[4*w+1] = b1 gt vhalf
  let rec[4*w+2] = b2 gt vhalf
  let rec[4*w+3] = b3 gt vhalf
  let w = w + 1
end
* word boundary: the offset with the fewest errors
let rxf_errors = 99
let rxf_offset = -1
let o = 0
repeat 13
  let e = 0
  let i = 0
  repeat 36
    if rec[i] <> pat[o+i]
      let e = e + 1
    end
    let i = i + 1
  end
  if e < rxf_errors
    let rxf_errors = e
    let rxf_offset = o
  end
  let o = o + 1
end
let rxf_bits = 36
* q0 carries an odd slicer's bit: an even offset means the strobe sampled a whole UI away
let rxf_phase_ok = rxf_offset - 2*floor(rxf_offset/2)
print rxf_errors rxf_bits rxf_offset rxf_phase_ok
* delays on bit 8, the lone one after eight zeros (pad edge at 1.2 ns)
let vd = v(outp) - v(outn)
meas tran tpad when v(pad)=0.525 rise=1
meas tran tpre when vd=0 rise=1 td=1n
let rxf_pre_delay_ps = (tpre - tpad)*1e12
meas tran tq when v(even)=$vh rise=1 td=1n
meas tran tqo when v(odd)=$vh rise=1 td=1n
let tqs = tq
if tqo < tq
  let tqs = tqo
end
set tqsv = $&tqs
set tpadv = $&tpad
meas tran tck when v(sclk)=$vh rise=1 td=$tpadv
meas tran tckb when v(sclk_b)=$vh rise=1 td=$tpadv
let tcks = tck
if tqo < tq
  let tcks = tckb
end
let rxf_slc_tcq_ps = (tqs - tcks)*1e12
meas tran t0 when v(q0)=$vh rise=1 td=1n
meas tran t1 when v(q1)=$vh rise=1 td=1n
meas tran t2 when v(q2)=$vh rise=1 td=1n
meas tran t3 when v(q3)=$vh rise=1 td=1n
let tqw = min(min(t0, t1), min(t2, t3))
set tqwv = $&tqw
meas tran tword when v(clk2)=$vh rise=1 td=$tqwv
let rxf_pad_to_q_ps = (tqw - tpad)*1e12
let rxf_word_ps = (tword - tpad)*1e12
meas tran ipre avg i(vpre) from=1n to=6.5n
let rxf_pre_i_ua = -ipre*1e6
print rxf_pre_delay_ps rxf_slc_tcq_ps rxf_pad_to_q_ps rxf_word_ps rxf_pre_i_ua
* kickback: at each rising edge of either strobe from 1 ns on (20 of each), the dip of the slicers'
* input common mode (outp + outn)/2 and of either input alone over the next 60 ps, against its
* value at the edge; the largest of each over the 40 edges
let vcm = (v(outp) + v(outn))/2
let rxf_kick_cm_mv = 0
let rxf_kick_mv = 0
let kedge = 1
repeat 20
  set nes = $&kedge
  meas tran tea when v(sclk)=$vh rise=$nes td=1n
  meas tran teb when v(sclk_b)=$vh rise=$nes td=1n
  let k2 = 0
  repeat 2
    let te = tea
    if k2 > 0.5
      let te = teb
    end
    let te2 = te + 60e-12
    set tev = $&te
    set te2v = $&te2
    meas tran c0 find vcm at=$tev
    meas tran cmin min vcm from=$tev to=$te2v
    meas tran p0 find v(outp) at=$tev
    meas tran pmin min v(outp) from=$tev to=$te2v
    meas tran n0 find v(outn) at=$tev
    meas tran nmin min v(outn) from=$tev to=$te2v
    let dcm = (c0 - cmin)*1000
    let dpn = max((p0 - pmin)*1000, (n0 - nmin)*1000)
    if dcm > rxf_kick_cm_mv
      let rxf_kick_cm_mv = dcm
    end
    if dpn > rxf_kick_mv
      let rxf_kick_mv = dpn
    end
    let k2 = k2 + 1
  end
  let kedge = kedge + 1
end
print rxf_kick_cm_mv rxf_kick_mv
* kick-at-instant: begin (the differential kick at the deciding slicer's instant; see the header)
let vdk = v(outp) - v(outn)
let dse = abs(v(xse.sp) - v(xse.sn))
let dso = abs(v(xso.sp) - v(xso.sn))
let rxf_kick_res1_mv = 0
let rxf_kick_res0_mv = 0
let rxf_kick_win_mv = 0
let rxf_kick_edges = 0
compose kedges values 515e-12 765e-12 1015e-12 4765e-12 390e-12 640e-12 890e-12 4890e-12
compose kslc values 0 0 0 0 1 1 1 1
compose klvl values 0 0 0 1 0 0 1 1
let kk = 0
repeat 8
  let tg = kedges[kk] - 30e-12
  set tgv = $&tg
  if kslc[kk] < 0.5
    meas tran tek when v(sclk)=$vh rise=1 td=$tgv
  else
    meas tran tek when v(sclk_b)=$vh rise=1 td=$tgv
  end
  set tekv = $&tek
  * a failed search keeps the last value: start each below the edge, so that an edge whose
  * slicer never resolves is not counted (rxf_kick_edges then reads less than 8)
  let trk = 0
  if kslc[kk] < 0.5
    meas tran trk when dse=$vh rise=1 td=$tekv
  else
    meas tran trk when dso=$vh rise=1 td=$tekv
  end
  if trk > tek
    set trkv = $&trk
    let tb = tek - 5e-12
    set tbv = $&tb
    meas tran kb find vdk at=$tbv
    meas tran kr find vdk at=$trkv
    meas tran kmx max vdk from=$tekv to=$trkv
    meas tran kmn min vdk from=$tekv to=$trkv
    let kres = (kr - kb)*1000
    let kwin = abs(kmx - kb)*1000
    if abs(kmn - kb)*1000 > kwin
      let kwin = abs(kmn - kb)*1000
    end
    if klvl[kk] > 0.5
      if abs(kres) > abs(rxf_kick_res1_mv)
        let rxf_kick_res1_mv = kres
      end
    else
      if abs(kres) > abs(rxf_kick_res0_mv)
        let rxf_kick_res0_mv = kres
      end
    end
    if kwin > rxf_kick_win_mv
      let rxf_kick_win_mv = kwin
    end
    let rxf_kick_edges = rxf_kick_edges + 1
  end
  let kk = kk + 1
end
print rxf_kick_res1_mv rxf_kick_res0_mv rxf_kick_win_mv rxf_kick_edges
* kick-at-instant: end
rusage all
.endc
.end
