rx_preamp block bench: gain, -3 dB bandwidth, output common mode, supply current, power-down
* The pad is driven from a source behind 40 ohm (the order of the far end's driver impedance), vref
* and en from bench_level. Both slicers load the outputs, their clock a static level behind 100 ohm:
* low (precharge, as just before a decision) for the operating point and a first .ac, then high
* (decided) for a second .ac. A second preamp with en = 0, on its own pad source, gives the
* power-down current.
* Prints: pre_i_ua (supply current, en = 1), pre_off_na (supply current, en = 0), pre_cm_v (output
* common mode), pre_offset_mv (systematic output offset), pre_gain (differential gain at 10 MHz),
* pre_cin_ff (the pad's load: preamp input and the pad's wire, from the imaginary part of the pad
* current at 1 GHz), pre_bw_ghz (-3 dB, the lower of the two slicer states), pre_swing_lo_mv and
* pre_swing_hi_mv (outp - outn with the pad at 0.35 V and at 0.7 V, vref 0.5 V: the limited swing).
.include bench/models/sources.sp

vpre vdd_pre 0 {vdd}
vpd vdd_pd 0 {vdd}
vsl vdd_sl 0 {vdd}

vpad pad_src 0 dc 0.5 ac 1
rpad pad_src pad 40
xvref vref 0 bench_level level=0.5
xen en 0 bench_level level={vdd}
xdis dis 0 bench_level level=0
* slicer clock: a static level behind 100 ohm, low (precharge) first, then high (decided)
vck ck_src 0 0
rck ck_src ck 100

xdut pad vref en outp outn vdd_pre 0 rx_preamp
xse outp outn ck even even_b vdd_sl 0 rx_slicer
xso outp outn ck odd odd_b vdd_sl 0 rx_slicer
vpad2 pad2_src 0 dc 0.5
rpad2 pad2_src pad2 40
xpd pad2 vref dis pdp pdn vdd_pd 0 rx_preamp

Cw_pad pad 0 {cwire}
Cw_pad2 pad2 0 {cwire}
Cw_vref vref 0 {cwire}
Cw_en en 0 {cwire}
Cw_dis dis 0 {cwire}
Cw_ck ck 0 {cwire}
Cw_outp outp 0 {cwire}
Cw_outn outn 0 {cwire}
Cw_pdp pdp 0 {cwire}
Cw_pdn pdn 0 {cwire}

.control
op
let pre_i_ua = -i(vpre)*1e6
let pre_off_na = -i(vpd)*1e9
let pre_cm_v = (v(outp)+v(outn))/2
let pre_offset_mv = (v(outp)-v(outn))*1000
print pre_i_ua pre_off_na pre_cm_v pre_offset_mv
let vsup = v(vdd_sl)
set vsupv = $&vsup
ac dec 50 1e7 1e11
let hd = mag((v(outp)-v(outn))/v(pad))
let hdb = db(hd)
meas ac pre_gain find hd at=1e7
let ipad_im = abs(imag(i(vpad)))
meas ac ipad1g find ipad_im at=1e9
let pre_cin_ff = ipad1g/(2*pi*1e9)*1e15
print pre_cin_ff
meas ac g0db find hdb at=1e7
let g3 = g0db - 3
meas ac f3 when hdb=g3 fall=1
let bw_pre = f3/1e9
set bwprev = $&bw_pre
alter vck dc = $vsupv
ac dec 50 1e7 1e11
let hd = mag((v(outp)-v(outn))/v(pad))
let hdb = db(hd)
meas ac g0db_ev find hdb at=1e7
let g3 = g0db_ev - 3
meas ac f3_ev when hdb=g3 fall=1
let bw_ev = f3_ev/1e9
let pre_bw_ghz = bw_ev
if bw_ev > $bwprev
  let pre_bw_ghz = $bwprev
end
print pre_bw_ghz
alter vck dc=0
dc vpad 0.3 0.75 0.005
let vdiff = v(outp)-v(outn)
meas dc sw_lo find vdiff at=0.35
meas dc sw_hi find vdiff at=0.7
let pre_swing_lo_mv = sw_lo*1000
let pre_swing_hi_mv = sw_hi*1000
print pre_swing_lo_mv pre_swing_hi_mv
rusage all
.endc
.end
