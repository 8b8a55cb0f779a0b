# The slice's logic: RTL, training and its benches

Synthesisable SystemVerilog in `ip/rtl/`, one module a file; cocotb benches in Icarus in `bench/logic/`;
the training function `bench/logic/train.py`; the sign-off bench `python -m bench.logic.run` (`logic`).

## Modules

| module | what it does | parameters (default) |
|---|---|---|
| `zq_cal` | ZQ calibration: level checks, then the two-pass search of the pull-up against 240 ohm and of the pull-down against the calibrated pull-up; on a warm start a tracking calibration from the stored codes; a start from any state begins anew, an abort drops a calibration in progress | CodeWidth (6), SettleCycles (8), TimeoutCycles (64) |
| `prbs7_gen` | PRBS7 words (x^7 + x^6 + 1, seed 0x7F starts 1111111 000000 1, as `model/prbs.py`), bit 0 first | Width (16), Seed (7'h7F) |
| `prbs7_chk` | PRBS7 checker of a burst's words from the known seed, one word a cycle of the controller clock: all Bits bits compared (a fixed mask a word drops the bits past the burst), bits and errors counted | Width (16), CntWidth (16), Bits (127), Seed (7'h7F) |
| `serialiser` | a word at the word clock (the 2 GHz clock divided by Width/4, `word_ready_o`) to four bits a 2 GHz cycle, `d_o[0]` = d0 first | Width (16) |
| `deserialiser` | the receive side's only clk2 logic: q_i registered on entry, the history shift, the nibble counter and the framing of words at the alignment in use (`align_i`); a bank of a training burst's words (the last framed at the burst's last bit) and a registered done flag | Width (16), BitCntWidth (12), BurstBits (127) |
| `word_align` | read training's alignment on a burst's words, one a cycle of the controller clock: finds the first 16 bits of the training burst's PRBS7 and gives the stream index of its first bit; frozen once found | Width (16), BitCntWidth (12), PatBits (16), Seed (7'h7F) |
| `read_centre` | read centring, a 2-D search over Vref and strobe delay codes together (below), each axis's edges found in coarse steps and bisection; a warm start refines around codes trained before | CodeWidth (6), StepCodes (4) |
| `error_map` | self-test error map: a burst a grid point, each point's bit and error counts handed to the registers one at a time; a step above 2^6 is taken as 2^6; a point not read within its bound ends the map flagged; a start from any state begins anew, an abort drops a map in progress | CodeWidth (6), CntWidth (16), PointTimeoutCycles (16384) |
| `sequencer` | the bring-up steps, each with a time-out, and the burst engine shared by training and the map, with a short and a long settle wait for the Vref DAC; a start (training or map) from any state ends what runs (the burst dropped, the step's child aborted) and begins anew | ZqStepTimeoutCycles (16384), BurstSettleCycles (9), BurstSettleLongCycles (19), SettleStepCodes (4), BurstTimeoutCycles (256), GapCycles (4), GapTimeoutCycles (64), AlignStepCodes (4), AlignTries (256), CentreTimeoutCycles (262144), PrbsBits (127), PrbsWords (8), ScanWidth (5) |
| `reg_block` | registers: control, status, trained codes (read), overrides (write), initial codes, counts, map | CodeWidth (6, which the 16-bit register layout assumes), BitCntWidth (12), CntWidth (16) |
| `dq_logic_top` | joins them; three clock domains; a mission read's settle wait | Width (16), CodeWidth, BitCntWidth, CntWidth, ZqSettleCycles, ZqCmpTimeoutCycles (64: zq_cal's TimeoutCycles), CentreStepCodes, MapPointTimeoutCycles (16384), PrbsBits (127), ReadSettleCycles (21) |

Clock domains of the top: `clk_i` (the controller at the word clock, 500 MHz for 16-bit words),
`clk_tx_i` (2 GHz, of one source with clk_i: clk_i is clk_tx_i divided by four, their rising
edges together, and flow/dq_logic.sdc times the paths between them as synchronous paths; tx_en is
taken at a falling edge of clk_tx_i (tx_start_q), half a clk_tx_i period from the edges at which it
changes, then passes three rising edges (rst_tx_sync_q), the third releasing the serialiser's and
the generator's reset, so a write burst starts at the PRBS7 seed and its first nibble leaves d_o at
the fourth rising edge of clk_tx_i after the clk_i edge that raised tx_en_o, the same edge at every
phase of clk_tx_i within 250 ps either way (The write burst's start, below); tx_word_ready_o's flop
reads the second and third stages as its look-ahead, never the first), `clk_rx_i` (clk2 from
rx_demux). Only what must run at
2 GHz runs on clk2: q_i registered on entry, the deserialiser's history shift and framing, its
nibble counter (and, on the transmit side, the serialiser). The receive side is held in reset
while rx_en = 0, and its reset is released through two flops of clk2, which take the first two
clk2 edges of a burst; rx_demux is held by the same rx_en. The entry register keeps the nibble
taken at the second edge, so the deserialiser's stream index 0 is the first bit of the demux's
second nibble: a fixed shift of 4 bits (RX_LEAD_BITS in the benches) that the alignment absorbs.
The benches and the lane count the demux stream from its first nibble, so their alignment
(`Trained.align_bits`) is the ALIGN register plus 4.

Outputs: every output but the register bus's read data (reg_rdata_o, a multiplexer of the
register file that the host reads at clk_i's edges) leaves from a flop with an asynchronous clear
(slew_o from flops with an asynchronous set, its reset value being 3: Resets, below):
the codes to the analog blocks (pu_o, pd_o, tpu_o, slew_o, vref_o, delay_o; zq_pu_o, zq_pd_o,
zq_sel_pd_o, zq_cmp_en_o from zq_cal's flops), rx_en_o, tx_en_o, the status (trained_o, fail_o,
step_o, burst_ack_o, the sequencer's flops of its next state's decode), and the fast domains'
(tx_word_ready_o, d_o, rx_word_o, rx_valid_o, rx_word_idx_o). The logic bench's `structure` case
(bench/logic/structure.py; tests/test_logic_outputs.py runs it too) reads the RTL with Yosys as
the flow does and holds every bit of them to such a flop, those of clk_i cleared by its reset
synchroniser (Resets, below); at commit df6edee pu_o to delay_o were multiplexers, zq_cmp_en_o,
trained_o and tx_word_ready_o gates, and at commit cb624d9 fail_o, step_o and burst_ack_o were
still decodes of the sequencer's state (an equality, a multiplexer and an equality in that
reading), fail_o free to glitch between the state codes of Check and Done or Map and Done.
fail_o, step_o and burst_ack_o from their flops are in step with the decodes they replace (each
flop takes the decode of the next state), so the lane case's training, its trace of bursts and
every cycle count of the bench are as before.
The read codes (vref_o, delay_o), the alignment in use by the receive side (the clk2 framing
compares' and the word aligner's base) and the transmit words' source (CTRL.tx_prbs) are held in
registers that load only while their burst's enable (rx_en, tx_en) is low, now and in the next
cycle: READ_OVR, ALIGN_OVR and CTRL's ovr_read and tx_prbs written during a burst take effect
after it (tb_top's `quasi_static`: a read burst keeps the framing and the codes of its start while
READ_OVR and ALIGN_OVR are written, and takes the new codes once rx_en falls; a write burst from
the PRBS7 generator stays PRBS7 through a write of CTRL that clears tx_prbs; at commit df6edee the
read's word 4 came out at the new alignment, the codes moved mid-burst and 47 of the write's 144
bits were not PRBS7). The driver's and termination's codes (pu_o, pd_o, tpu_o) load only while
both enables are low, now and in the next cycle: the legs hold still through a write burst, where
they drive, and through a read burst, where the pull-up legs terminate, and ZQ_OVR or
CTRL.ovr_zq written during a burst takes effect after it (tb_top's `driver_codes_hold`, figures
below; at commit cb624d9 the codes loaded in every cycle and changed mid-burst). Outside bursts
they follow CTRL and ZQ_OVR one edge after the register (tb_top's `registers`).
The driver's slew code (slew_o, to tx_driver's sr1 sr0: 3 the fastest edges, the lane's setting,
0 the slowest) is ZQ_OVR's bits 13:12 (reset 3), always in force (no override bit: it is not a
trained code), and loads as the driver's codes do, only while both enables are low, now and in
the next cycle: a slew code written during a burst reads back at once and reaches the driver
after the burst (tb_top's `slew_code`, its own simulation `slew`; The slew code's runs, below).
It sits in ZQ_OVR, the driver's register, rather than in CTRL, whose start and map start bits
are written at every start: there every start's write would also have to carry the slew code,
and a start written as 1 would set the slowest edges. A write of the override codes writes the
slew code too, so a host that sets the overrides reads ZQ_OVR first and keeps bits 13:12.

Receive checks (a training or self-test map burst): the deserialiser frames words at the alignment
in use and keeps words 0 .. PrbsWords - 2 of the burst in a bank, and one more word framed at the
burst's last bit (stream bit align + 126), so that the burst needs no clk2 edge after its own but
the one that the entry register costs; a register, done, is set at the edge that takes that last
word. The sequencer takes done through two flops of `clk_i` and then scans the bank, static from
then on, a word a cycle (8 cycles at Width 16) into `word_align` and `prbs7_chk`, both in the
500 MHz domain on 16-bit words: the checker compares all 127 bits with PRBS7 from the burst's known
seed 0x7F through a fixed mask a word (the last word's bit past the burst does not count), and the
aligner finds the burst's start and freezes. Their results are taken the cycle after the scan. In
the alignment step the alignment in use is 0 (or the training's before), so the burst's start must
lie within the first 112 bits of the stream. The stream checker of 4 bits a clk2 cycle with its
window compares, and the combinational done compare fed to the sequencer's synchroniser, are gone.
Because the checker compares the whole burst at the alignment in use, a point whose framing moves
(the strobe delay takes the burst's first bit to another demux slot) fails, as a mission read there
would: on the tt lane model (tests/cases/lane_model_tt.json, read_stream at Vref 24, 32 and 40)
the delays that pass at alignment 13 are codes 0 to 29 (to 22 at Vref 40), and the next bit's eye,
from code 40 (47) up at alignment 12, fails there, where the self-seeded window passed it.

Yosys (`read_slang ip/rtl/*.sv --top dq_logic_top; synth -top dq_logic_top; stat`, generic cells)
maps the 16-bit top to 8,936 cells with 914 flip-flops at commit 130afce (8,539 and 894 at commit
153ae8f, before the tracking ZQ calibration, the refinement's coarse steps and the settle waits: zq_cal
554 -> 952 cells, read_centre 3,226 -> 3,156, sequencer 801 -> 878, each synthesised alone); the
timing is the flow's (docs/flow.md). The new logic sits in the 500 MHz domain only.

## State machines and how each restarts

The project's rule: every wait in the logic is bounded, and every state machine restarts from any
state. Each state machine of `ip/rtl/` and how it restarts:

| state machine | restarts from any state by | its waits, each bounded by |
|---|---|---|
| `sequencer`, steps | start_i (CTRL.start) and map_start_i (CTRL bit 4) in every state, start_i first: what runs ends in the cycle that takes the start (the burst engine drops its burst, the step's child is aborted, no child's start goes out in that cycle), then the training or the map begins as from rest; a map started during a training ends it, and the sequencer rests idle after that map; reset (rst_n, synchronous) to idle, its status outputs (trained_o, fail_o, step_o, burst_ack_o: flops of the next state's decode) cleared at once with no clock | the ZQ step 16,384 cycles, the alignment 256 bursts, the centring 262,144 cycles, each burst its own bounds, the map by error_map's point bound |
| `sequencer`, burst engine | a start: a burst in flight goes to the drop phase (rx_en low at once; at least GapCycles and until the receive side's done flag has gone, at most GapTimeoutCycles = 64 cycles; no acknowledgement, the last burst's results kept), a burst not begun does not begin | settle 10 or 20 cycles, rx_en 256 cycles (BurstTimeoutCycles), gap and drop 64 cycles |
| `zq_cal` | start_i from any state (the codes and sel_pd from the level check's, all-off); abort_i (the sequencer leaves its ZQ step: its time-out, a new start or a map) drops a calibration in progress: idle, every leg off, sel_pd 0, the comparator's enable low; done and failed keep their result; reset to idle, its outputs to the replica and comparator (codes, sel_pd, cmp_en) cleared at once with no clock | each level TimeoutCycles (64), each search the code range |
| `read_centre` | start_i from any state; abort_i (the sequencer leaves its centring step) drops a search in progress (to idle); done and failed keep their result (read centring, step 6) | none of its own: each burst is the sequencer's |
| `error_map` | start_i from any state (a new map at its first point; the parent drops the burst in flight, as the sequencer's engine does); abort_i (the sequencer leaves its map for a new start) drops a map in progress: idle, neither busy nor done; an ended map keeps done and its time-out flag | each point PointTimeoutCycles (16,384) |
| `deserialiser` (nibble count, framing, bank, done flag) | its reset, which is rx_en low: every burst starts from reset, and a dropped burst's rx_en fall resets it at once | none: it follows clk2; the count saturates |
| `word_align`, `prbs7_chk` | clear_i from any state (the sequencer's settle phase of every burst): count, found flag and alignment, or the checker's state and counts, start again | none |
| `serialiser`, `prbs7_gen` | their reset, which is tx_en low (released through three flops of clk_tx_i): every write burst starts from the seed and the first nibble; prbs7_gen also by load_i (tied low in the top) | none |
| `reg_block` | no state machine: registers, and one-cycle pulses (start, map start, a point's acknowledgement) that end by themselves | none |
| `dq_logic_top` | no state machine of its own: reset synchronisers (rst_ni, rx_en), the transmit start (tx_en taken at clk_tx_i's falling edge, three stages), the enables' and codes' output registers, the mission read's settle count (restarted by a read code's change, saturating at ReadSettleCycles - 1); the read codes and the alignment load only while rx_en is low, the transmit source only while tx_en is low, the driver's and termination's codes and the slew code only while both are low; with rst_ni low every output but reg_rdata_o is at its reset value with or without a clock (the flops that leave the logic take an asynchronous clear from the reset synchroniser, the slew code's an asynchronous set) | rx_en is the sequencer's (bounded) or the host's mission read (rd_req_i, a level the host holds), which waits at most ReadSettleCycles = 21 cycles after the last change of a read code; tx_en the host's mission write (wr_req_i, a level) |

There is no abort from the host: a new start (CTRL.start or the map start) is the way to end a
training or a map, and reset the way to end everything. Before this change the sequencer took
start_i and map_start_i only at rest (idle, done, failed), error_map its start only at rest and
zq_cal its start only at rest, with no abort: a start during a training or a map was ignored
(each case below failed on the logic of commit f3a9000 and passes since commit 1d8be18).

## ZQ calibration (`zq_cal`)

After `start_i`, each code change is followed by SettleCycles cycles before the comparator is sampled:
1. level check, low: `sel_pd` = 0, pull-up all-off: the ZQ pin is at ground; the comparator must read
   0 within TimeoutCycles, else fail_why 3 (time-out);
2. level check, high: `sel_pd` = 1, pull-up all-on, pull-down all-off: zqmid is at VDDQ; it must read 1
   within TimeoutCycles, else fail_why 3. Together they make a comparator stuck at either level a
   time-out (stuck at 0 would otherwise look like a resistor out of range);
3. pull-up pass: codes 1, 2, ... until cmp = 1 (c_up); code 63 (must read 1), then 62, ... until cmp
   = 0 (c_dn). No flip up to 63, a flip at the first step (c_up = 1, or c_dn = 62), all-on reading 0,
   or a down pass reaching code 0: fail_why 1;
4. pull-down pass at the calibrated pull-up: wait for cmp = 1 at pull-down all-off (else fail_why 3),
   then the same two searches with the levels swapped; out of range: fail_why 2.
The comparator's output (zq_cmp_i) passes one flop of clk_i before the state machine's
next-state logic; the settle wait (SettleCycles, counted from a code change to the sample) absorbs
that cycle, so every decision falls on the same cycle as before and the calibrations' codes and
cycle counts are unchanged (the logic bench's zq_* cases: 1,197 cycles for the full calibration at
tt, 81 / 135 / 297 / 315 for the tracking cases, as before). The comparator's clock enable
(zq_cmp_en_o) leaves from a flop: the busy decode of the next state, so it is high in exactly the
cycles that the state machine is busy (before, a combinational decode of the state register).
tb_zq's `zq_cmp_registered` holds cmp_i at 1 in the low level check and drops it: the state
machine moves on at the second rising edge after it (one at commit df6edee); every calibration of
tb_zq checks cmp_en_o against busy_o at every cycle.
Each code is (c_up + c_dn + 1) >> 1 (rounded half up; for a clean comparator c_dn = c_up - 1 and the
code is c_up); |c_up - c_dn| > 4 is fail_why 4. On a failure both code outputs return to 0 (every leg
off): no code at an end of the range is presented as a result. A calibration at 240 ohm takes 1,197
cycles of `clk_i` on the stand-in model (`bench/logic/tb_zq.py`; 2.4 us at 500 MHz).
Restart: start_i begins a new calibration from any state (the one in progress dropped), and
abort_i, the sequencer's when it leaves its ZQ step, drops one in progress and leaves zq_cal idle
with every leg off, sel_pd 0 and the comparator's enable low; a done or failed calibration keeps
its result. tb_zq's `zq_restart` (every zq_track* simulation, the case's resistor): a start
halfway through a full calibration gives from it the calibration alone (at 240 ohm: pu 33, pd 33,
1,197 cycles, the same walk of codes; at 63 ohm fail_why 1 in 585 cycles), an abort halfway leaves
busy, done, cmp_en, sel_pd and both codes 0, and a start then calibrates as alone; on the zq_cal
of commit f3a9000 the second start was ignored and the calibration ended 597 cycles after it.

Tracking calibration (`track_i` with `start_i`, from `pu_from_i` and `pd_from_i`: the sequencer's
warm start, from the trained codes). Steps 1 and 2 and step 4's wait at pull-down all-off are the
same; each pass then starts at its stored code (code 0 taken as 1), reads the comparator, steps one
code at a time away from it towards the other side of the trip point (weaker when the stored code
reads strong, stronger when it reads weak; strong is cmp = 1 on the pull-up pass and cmp = 0 on
the pull-down pass) until the comparator flips, then back from the code next to that flip until it
flips again. The two flip codes are the full sweep's c_up and c_dn (each found coming from the same
side as there), averaged and checked for disagreement the same way, so on a comparator without
memory the codes are the full sweep's. Out of range, fail_why 1 or 2 as in the full sweep: strong at
code 1 (the full sweep's flip at its first step), weak at code 63 (all-on short of the trip point),
or a strong flip at code 63 (its down pass flipping back at its first step). A drift of any size is
followed a code a step; the walk never visits code 0. When nothing drifted a pass takes three
comparator reads: 81 cycles for both passes on the real model at tt (0.16 us; the logic bench's
`zq_track`), 135 after R_zq moved by 10 % (`zq_track_drift`, 4 codes), and 297 or 315 cycles to
the flagged failure when R_zq is out of range low or high (`zq_track_low`, `zq_track_high`).

## Training sequence (`sequencer`), with its time-outs

| step | what | ends | time-out / bound |
|---|---|---|---|
| 1 ZQ | `zq_cal` runs: the full sweep, or on a warm start the tracking calibration from the trained codes | its done without fail; codes become the driver's (tpu = pu); a failure sets them to 0 | 16,384 cycles (ZqStepTimeoutCycles; zq_cal's own wait for each level, 64 cycles, is the top's ZqCmpTimeoutCycles, before one name stood for both) |
| 2 read alignment | bursts around (vref_init, delay_init) from the INIT register (32, 32), centre outwards in steps of 4 codes (offsets 0, -4, +4, -8, ... modulo 64; delay inner): the centring's grid resolution | `word_align` finds the burst's start | 256 bursts (AlignTries); each burst 256 cycles |
| 3 read centring | `read_centre` maps and centres, the checker at step 2's alignment | done without fail | 262,144 cycles; each burst 256 cycles |
| 4 re-alignment | a burst at the centre | found: the trained alignment | one burst, 256 cycles |
| 5 check | a burst at the centre | same alignment, the checker 0 errors over all 127 bits | one burst, 256 cycles |

A warm start (CTRL.warm with start, from a trained state: a wake from idle) runs the same steps
with the same time-outs, but ZQ is the tracking calibration from the trained codes, the alignment
search starts at the trained codes, and the centring first tries one burst there: if it passes,
only the refinement runs from there; if not, a local search around the trained codes (read
centring, step 5), and the centring runs cold only when that finds no passing point.

A failure sets fail, the step (STATUS[5:3]: 1 ZQ, 2 alignment, 3 centring, 4 re-alignment, 5 check)
and, when it was a time-out, STATUS[6]. Each burst: codes set, a settle wait, rx_en high until the
receive side is done (or 256 cycles: a time-out of the step), rx_en low for 4 cycles. The settle
wait: rx_en reaches the slice 11 cycles (22 ns) after the codes when Vref moves by at most 4 codes
(SettleStepCodes) from the previous burst's code, else 21 cycles (42 ns), and the first burst of a
training or a self-test map always takes the long one (the codes on the slice before it were the
registers'). Why: the Vref DAC, loaded by the preamp's gate, settles to 1 mV in at most 14.3 ns
after a four-code step and 27.4 ns after a full-scale step at ss (the same with every wire load
doubled; 8.9 and 16.8 ns at tt; 5.4 and 10.2 ns at ff), so the waits cover them by 1.54x and 1.53x
counted to rx_en alone, before the DRAM's read latency (3 ns in the bench) and the checker's first 8 bits
(runs: `signoff sim bench/blocks/blocks.toml blk_vref_dac --corner C --at cwire=0.15e-15 -j 1` and
`--corner ss --at cwire=0.30e-15`, at
commit 3e0fb56, the DAC with its 1.5 pF of decoupling; the four-code step 4 -> 0 at the bottom of
the range, where the switch tree has the least drive). The strobe delay line takes a new code
within about 300 ps (its thermometer decoder: the delay bench times out's edge 325 ps after each
code change, and at 75 ps the carries into segments 4 to 6 had not settled), far inside the waits;
its code changes only while the strobe is idle (the top's code register loads only while rx_en is
low, now and in the next cycle), and the logic bench asserts both over every simulation of the top
(tb_top's settle watch: each change of delay_o and vref_o while rx_en_o is low and the strobe
idle, and at each rise of rx_en_o at least 1.5 times the DAC's settling for the Vref step from the
previous burst's code, 21.45 ns up to four codes and 41.1 ns above, from the last change of either
code; the `train` case and, over the lane simulation's whole run, `codes_idle`). Until this
change the watch's second check was that delay_o changed at least 325 ps before the strobe's first
edge, which no logic could miss without also changing a code with rx_en high (the first check):
the codes load only while rx_en is low and the bench's strobe starts 3 ns after rx_en rises; it is
gone. Mission reads (the host's rd_req_i) wait in the top: rx_en_o rises ReadSettleCycles = 21
cycles (42 ns) after the last change of either read code, or later (The mission read's settle
wait, below). The codes reach the slice through that register, one cycle after the
sequencer sets them, and the settle count includes the cycle (CodeRegCycles), so the waits on the
slice are as before; each burst is one cycle (2 ns) longer, the lane case's training 33.82 us
simulated against 33.25 (288 bursts) and its wake 3.23 us against 3.17. Inside the centring, the map's rows and the refinement's coarse steps and bisection move Vref
by at most 4 codes (short waits); the alignment search's Vref rows, the refinement's turns and the
jumps between steps take the long wait. Before these waits the engine waited 4 cycles (12 ns to
rx_en), less than a four-code step's settling at ss, with up to 60 codes of Vref step between
bursts (docs/failures.md).

The checker compares all 127 bits of a burst, stream bits [align, align + 127), from the known seed.
A burst's gap state (rx_en low after its results are taken) waits at least 4 cycles and until the
receive side's done flag has fallen, at most GapTimeoutCycles = 64 cycles: a flag that does not
fall ends the burst as a time-out of the step (or the self-test map) that asked for it. The done
flag is a register of the receive side, reset with it, and the first word's and the last word's
framing compares are one bit wider than the stream index, so an alignment near the index's end
(ALIGN_OVR = 3977 with the read override: the bank would end past bit 4095) makes no word and no
done, and the burst ends by its 256-cycle time-out; before, the 12-bit done sum wrapped there (3977
+ 119 = 4096, so done was always true) and a self-test map sat in the gap state for good (the logic
bench's `map_align_wrap` now ends it flagged).

Self-test map: each point has a bound, MapPointTimeoutCycles = 16,384 cycles of clk_i (32.8 us at
500 MHz) from its start (the map's start or the last point's acknowledgement) through its burst and
the host's read: a point that takes longer ends the map flagged as a time-out (MAP_POINT[14]), and
the sequencer, which leaves its map state on the map's done, returns to the rest state it left.
Before, error_map waited for the host's acknowledgement without a bound, and the sequencer with it.
tb_top's `map_point_timeout` (a host that never acknowledges the first point) ends done and
flagged 16,387 cycles after the map's start, the sequencer back at its trained rest; on the logic
of commit df6edee the same case had not ended within its bound of 16,448 cycles (the map held its first point).

Restart from any state: the sequencer takes start_i and map_start_i in every state (start_i
first when both come). In the cycle that takes a start it ends what runs: a burst in flight goes to
the burst engine's drop phase (rx_en low at once; then, as a gap, at least 4 cycles and until the
receive side's done flag has gone, at most 64; no acknowledgement reaches the step or the child
that asked for the burst, and the last burst's results stay), the step's child is aborted
(zq_abort to zq_cal, rc_abort to read_centre, map_abort to error_map: each is sent whenever the
sequencer leaves that step, and a child that has ended ignores it) and no child's start goes out in
that cycle; then the training (from ZQ) or the map begins as from rest, its first burst with the
long settle wait. A warm start needs the trained state: done, or a map that left done. A map
started during a training ends that training; the sequencer rests idle after the map (not
trained, neither done nor failed). The analog blocks meanwhile: rx_en falls within three cycles of
the register write (the register, the sequencer's drop, the top's rx_en flop), the read codes
change only once rx_en has been low a cycle (the top's code register), the replica's codes return
to all-off and sel_pd to 0 (zq_cal's abort or its new start), and tx_en stays low as in every
training or map. Cases (tb_top, the lane simulation, after wake_moved): `map_restart`,
`map_in_training` and `train_restart` (the bench's table below). On the logic of commit 1d8be18
(`signoff sim signoff/dataslice.toml logic --corner tt -j 1`): map_restart, a map start in the
third point's burst of a 4 x 4 map: rx_en low 2 cycles after the write, then 16 points from (8, 8),
each equal to the reference on its own burst, done without time-out, the sequencer back at its
trained rest; map_in_training: rx_en low 2 cycles after the map start, the training and
read_centre ended, 16 points mapped, the sequencer idle (STATUS 0); train_restart: the map dropped
by the training's start, rx_en low 2 cycles after each start, 300 cycles into ZQ the replica's
codes (32, 0, sel_pd 0) back to (0, 0, 0) and the ZQ step then 1,200 cycles from the write, as
a whole one's; from the start in a centring burst trained at pu 33, pd 33, tpu 33, Vref 25,
delay 14, alignment 13 through the train case's 288 bursts (step, codes and errors of each). On
the logic of commit f3a9000 the three cases failed: rx_en was still high 20 cycles after the map
start (map_restart went on with 14 points from (8, 40); map_in_training got no map point, the
training ran on) and the training start during a map was ignored (train_restart: no ZQ step
within 40,000 cycles). error_map alone (tb_blocks' `block_error_map`): a start while a point's
burst is asked for, and one while a point waits to be read, after three points, each give the
whole 8 x 8 map again, and an abort leaves it idle; on the error_map of commit f3a9000 the map went
on with 61 points from (4, 28) and stayed busy after the abort.

## Read centring (`read_centre`)

1. Map: a coarse grid of 16 x 16 points, codes 2, 6, ..., 62 on both axes (StepCodes = 4), one burst
   a point (pass: zero errors over the whole burst), Vref outer, delay inner. Each Vref row keeps
   one passing run of cells along delay, its longest (the first of equal ones): its first and last
   cell and a flag, 9 bits a row (144 in all) in place of a pass bit a point (256), and a 16:1
   multiplexer of a row's 9 bits in place of the map's 256:1. A row's other, shorter runs are
   dropped (to the centring they fail): on the model's maps a row holds two runs where the delay
   line reaches the next eye, and the longer is the eye that the map's centre picks.
2. Centre of the map: for every cell in its row's run, the passing run beyond it in each of the four
   directions up to the first cell outside its row's run or the edge; its margin is the least of the
   four; the cell of the largest margin wins (ties: the larger sum of the four runs, then the first
   in scan order). No passing cell: failure. When every row holds at most one run this is the centre
   of the whole map's pass bits. The cut to per-row runs made no difference to the bursts on the
   logic bench's tt case model (`signoff sim signoff/dataslice.toml logic --corner tt -j 1` at
   commit a86bbc5, whose top cases run with CENTRE 0, against the whole map's search in the same
   bench at commit 4705b6e): the cold training's and the wake's 382 bursts the same burst for
   burst (Vref, delay, errors), the same centre (25, 14); the cold training's scan walks fewer
   cells (a row's shorter run is gone), 22.88 us of simulated training against 24.86 us. Yosys's
   generic synthesis of `read_centre` alone (`synth -flatten`, no Liberty) gave 1,757 cells (252
   flops) for the cut of commit 13351be against 3,156 (350 flops) for the whole map, and 2,303 (272
   flops) with the whole-eye centring and the local search below (commit a86bbc5).
3. Refinement at full resolution: at the winner's Vref, the upper and then the lower edge of the
   passing run along delay from the winner; the delay is the middle of that run, (lo + hi) >> 1
   with CENTRE at 0 and rounded to the nearest code (half up, (lo + hi + 1) >> 1) with the codes
   per UI known, unless the run is cut by the delay line's range (step 4). At that delay, the same along Vref.
   Each edge is found in coarse steps and then by bisection: from the last passing code p, p +- 4
   codes (StepCodes, clipped to 0..63) one burst each until one fails (f) or the range's end passes;
   then the midpoint (p + f) >> 1 replaces whichever of p and f it agrees with until they are one
   code apart, and the edge is p. An edge of a run of n codes takes about n / 4 + 2 bursts instead
   of n + 1. The edge is the one a walk of one code a burst would find (the last passing code before
   the first failing one) whenever no code within 4 codes beyond that first failing code passes: a
   failing hole in the run narrower than a step next to the edge may be stepped over, and the edge
   found lies beyond it (`block_read_centre` of the logic bench shows both on made-up regions). The
   cold and the warm start share this refinement. The result is a point that passed, in the middle
   of the run found on each axis (on the delay axis, of the whole eye: step 4).
4. The whole eye along delay. A delay run that touches code 0 but not 63 (or 63 but not 0) is cut
   by the line's range: its other edge lies outside the codes, and its middle is not the eye's. The
   centring then finds, with the same coarse steps and bisection, the next eye's opening above the
   run (the first passing code above hi, 64 when none passes up to 63), or the last eye's closure
   below it (the last passing code below lo, -1 when none), at the same Vref. Midway between the
   run's own edge and that one is the crossing between the two eyes; the eye's centre is half a UI
   before it (a run cut at 0) or after it (cut at 63): delay = round(crossing -+ U / 2), with U the
   line's codes per UI from the CENTRE register. When that falls outside 0..63 the other eye's
   centre, half a UI on the other side of the crossing, is taken (the word alignment that follows
   finds the burst's start again). The code found is tried once (one burst at the run's Vref); if it
   fails, or the register holds 0 (codes per UI not known), the delay is the run's middle as before.
   CENTRE[9:8] reads how the centre was found (0 the middle, 1 the crossing less half a UI, 2 the
   crossing plus half a UI). Each burst of the search for the other eye's edge is judged at the
   alignment that eye needs: the receive checker compares all 127 bits against the known PRBS7
   at the alignment in use (the sequencer's `align_ref` while it trains), and in the eye above
   the strobe samples each bit one UI later, so the burst starts one bit earlier in the stream
   (one bit later in the eye below). read_centre gives each burst an alignment offset
   (`burst_align_o`: -1 seeking above a run cut at 0, +1 seeking below a run cut at 63, else 0),
   which the sequencer adds to `align_ref` for that burst only; a delay centre taken in the
   other eye keeps that eye's offset for its tried burst and for the Vref axis's bursts that
   follow, and the re-alignment step then finds the burst's start there (the trained alignment).
   The sign is the lane model's (tests/cases/lane_model_tt.json, at Vref 25: the delay codes 0 to
   28 read 0 errors at alignment 13, the codes 40 to 62 at 12, 64 errors a bit off either way)
   and the deserialiser's (its align input is the stream index of the burst's first bit). An
   offset of one bit takes the strobe line's range as under 2 UI (64 codes are 1.28 UI at tt, 50
   codes a UI), so that one eye at most lies on either side of the run. Before, at offset 0 the
   next eye never passed with this checker: its opening was taken as 64 and the centre landed
   late (failure notes, read centring on the whole eye). The whole-eye centring costs about 4 to
   6 bursts more than the run's middle when the run is cut (tb_centre's cases: 33 bursts against
   27 for a cut run's warm start; the tt model's warm start 35 bursts against 30 with CENTRE at 0). A delay pass once more
   at the trained Vref was tried and taken out (docs/failures.md, read centring on the whole eye).
   Why this and not another: the passing runs at the trained Vref reach code 0 at tt and ff (the
   strobe line's first code already samples after the eye opens), so the middle of the cut run
   samples late by half the missing part. Swapping to the other strobe edge moves nothing, since
   both edges are used, one slicer each, and the line's range or a selectable half-UI stage is a
   change of the strobe line's circuit, which is not made here. Centring on the closure alone
   (closure less half the eye's width) needs the eye's width, which a cut run does not give; the
   crossing to the next eye needs only the line's codes per UI, and the delay line reaches the next
   eye's opening at every corner (its range is more than a UI, the delay range row's limit of
   125 ps). The eye is taken as symmetric about its centre in time: the crossing's estimate is the
   midpoint of the failing gap between the two eyes, at the trained Vref.
   What is measured and where: the codes per UI come from the strobe line's delay at every code,
   measured on the transistors at the corner by the bring-up's block runs (meas/characterise.py;
   `t_out` and `t_outb` of the lane model's strobe parameters, both edges' lines):
   U = 4 UI / s quarter codes, s = (t(63) - t(0)) / 63 averaged over both lines
   (`bench.bringup.codes_per_ui_q4`, which fails on a record of other than 64 codes, a falling
   line or one shorter than a UI). As a DDR PHY's master delay line measures its codes per clock,
   firmware writes it into CENTRE (address 16, [7:0], quarter codes, up to 63.75 codes a UI); in
   the benches the logic is built with it as the register's reset value (parameter
   CentreCodesPerUiQ4 of `dq_logic_top`, 0 by default), since the top bench writes no CENTRE
   register (`bench.logic.train.train(..., codes_per_ui_q4=...)`, called so by the bring-up). The
   logic bench's top cases run with 0 (the run's middle, as before); its `centre_whole_eye`
   simulation (`bench/logic/tb_centre.py`) holds the whole-eye centring to hand-worked answers
   around made-up periodic eyes: a run cut at 0 (centre 10 = the eye's own), the same with the
   register at 0 (the middle, 14), a run cut at 63 (55), a cut run whose eye centre lies below code
   0 (the next eye's centre, 55), one eye with no opening in range (the opening taken as 64: 18),
   an estimate that fails its burst (the middle, 14), and a cold start (10), each passing at any
   alignment (the old checker); the same eyes as the checker sees them now, eye n passing only at
   an alignment offset of -n (cut at 0: 10, and from a cold start; cut at 63: 55; cut at 0 with
   its centre below 0: the next eye's 55; cut at 63 with its centre above 63: the last eye's 8;
   at offset 0 throughout these give 22, 22, 44, 10 and 54); and the codes per UI
   on a made-up line (50 codes a UI, 200 quarter codes, for 2.5 ps a code at 125 ps; both lines
   averaged in either order; a short line and a short record fail).
5. Warm start (a wake from idle, CTRL.warm). One burst at the trained codes; if it passes, the
   refinement (3, 4) runs from there. If it fails, a local search: the points of square rings of
   4 codes (StepCodes) around the trained codes, ring 1 (8 points), ring 2 (16), ring 3 (24)
   (LocalRings = 3: up to 12 codes on either axis), points outside 0..63 skipped, one burst each,
   delay inner; the first that passes starts the refinement. Only when none of them passes does
   the centring run cold (the map). tb_centre's `centre_local` holds it to two made-up cases: the
   cut-at-0 region moved by +24 Vref codes (the trained point fails; found at ring 1's sixth
   point, centre (48, 10) in 34 bursts against 321 for the cold path) and moved by +40 (no
   passing point within 12 codes: the map runs, 321 bursts, centre (56, 10)). On the logic bench's
   tt case model (`wake_moved`: the region moved by 24 codes on both axes, the trained point
   failing) the wake took 3.95 us in 60 bursts, against 24.27 us in 298 bursts for the cold path
   (`signoff sim signoff/dataslice.toml logic --corner tt -j 1`, commit a86bbc5 against 4705b6e).

6. Restart. A start (start_i) begins a new search from any state, dropping a search in
   progress, and an abort (abort_i: the sequencer leaves its centring step, as on a burst's
   time-out) drops a search in progress and leaves read_centre idle; a done or failed search
   keeps its result. Before, read_centre took a start only in its idle, done and failed states:
   after a centring time-out the sequencer served no more bursts and read_centre kept its request
   for good, so a new start was ignored and the next centring step went on with the old search
   (tb_centre's `centre_restart` on the read_centre of commit df6edee: after three bursts of a cold
   start and a stop, a warm start at (40, 20) asked first for map cell (2, 14)). Cases:
   `centre_restart` (read_centre alone: the warm start after a stop asks first for (40, 20) and
   ends as it does alone, at (30, 10); an abort mid-map leaves it idle, and a cold start then ends
   as alone) and the logic bench's `centre_retry` (the whole logic: clk2 stops after three bursts
   of centring; training fails at the centring step by a time-out; with the strobe back a new
   start trains from the beginning, its first seven bursts as the first attempt's, and ends trained
   at pu 33, pd 33, Vref 25, delay 14 in 288 bursts, as the lane case, with no model errors; on
   the old read_centre the retry's centring went on from map cell (2, 18) and the case fails).

Figures on the model (the model bench, `signoff sim signoff/dataslice.toml model --corner C -j 1`;
the model's eyes and the logic in Icarus around it; margins at the slicers' instants on the model
computed as the lane bench takes them, each slicer's clock edge plus its sampling delay on the
model's outp - outn with the kickback, against the trip point, noise-free):
- tt (commit d16c5c1): 50.00 codes per UI (200 quarter codes, from the line's 160.5 / 154.8 ps
  over 63 codes); the delay run at the map's Vref 22 is [0, 28], the next eye opens at 39, the
  crossing 33.5, the centre 8.5 -> 9 (CENTRE[9:8] 1); trained Vref 24, delay 9 (before: 25, 14)
  in 293 bursts. On the model at (24, 9): even slicer left 0.426 / right 0.413 UI, odd 0.406 /
  0.409 UI, each within 0.004 UI of the eye's centre; at (25, 14), the centring before: 0.528 /
  0.334 and 0.528 / 0.312 UI, 0.086 and 0.108 UI late. The model bench's statistical eye (its own
  noise and jitter, at 1e-12) at the trained instants: 0.349 / 0.357 and 0.351 / 0.355 UI.
  wake_us = 2.4 (35 bursts), wake_drift_us = 2.462 (moved by +2 Vref, +4 delay: 36 bursts, centre
  (25, 13); moved back: 36 bursts, (24, 9)).
- ss (commit 80352d8): 41.00 codes per UI (164 quarter codes); the run at the map's Vref 22 is
  [26, 56], not cut: delay 41 (CENTRE[9:8] 0), trained Vref 25, as before. On the model at
  (25, 41): 0.392 / 0.431 UI (even) and 0.399 / 0.447 UI (odd), 2 to 4 ps early; the
  statistical eye at 1e-12 0.330 / 0.370 and 0.315 / 0.385 UI. Not centred within the aim of
  0.40 UI (docs/failures.md). wake_us = 2.4, wake_drift_us = 2.338.
- ff (commit b8f058e): 56.75 codes per UI (227 quarter codes); the run at the map's Vref 22 is
  [0, 37], the next eye opens at 48, the crossing 42.5, the centre 14.1 -> 14 (CENTRE[9:8] 1);
  trained Vref 25, delay 14 (before: 18). On the model at (25, 14): 0.403 / 0.449 UI (even) and
  0.411 / 0.417 UI (odd), 0.034 and 0.003 UI early (the even slicer's clock runs 3.9 ps before
  the odd's at ff, so no one code centres both); at (25, 18), the centring before: 0.468 / 0.385
  and 0.470 / 0.360 UI. The statistical eye at 1e-12: 0.327 / 0.394 and 0.358 / 0.363 UI.
  wake_us = 2.648 (39 bursts, back at (25, 15): the warm start's delay run at the trained Vref 25
  gives 15), wake_drift_us = 2.71.
- The lane as transistors at tt (`signoff sim signoff/dataslice.toml lane --corner tt --at
  cwire=0.15e-15 -j 1`, commit 80352d8, the same read centring as now): trained Vref 24, delay 9;
  0 errors of 254 bits, lane_trained 1; even slicer at its real instants left 0.393 / right
  0.438 UI, 4.4 ps early of the transistors' read eye's centre; odd slicer 0.367 / 0.435 UI,
  4.2 ps early (before, the sign-off run of commit ea71869: 0.497 / 0.357 and 0.491 / 0.335 UI,
  7.1 and 9.7 ps late). Within 0.05 UI of the eye's centre; the smaller margin 0.367 UI, under
  the 0.40 aimed at (docs/failures.md).
- The lane as transistors at ff (`signoff sim signoff/dataslice.toml lane --corner ff --at
  cwire=0.15e-15 -j 1`, commit 074e49c, the same read centring): trained Vref 25, delay 14; 0
  errors of 254 bits, lane_trained 1; even slicer left 0.369 / right 0.476 UI, 8.2 ps (0.066 UI)
  early; odd slicer 0.373 / 0.443 UI, 4.4 ps early (before, the sign-off run of commit ea71869 at
  delay 18: 0.435 / 0.411 and 0.431 / 0.386 UI, 0.1 ps early and 2.9 ps late). Worse than
  before at ff on the transistors, though centred on the model (docs/failures.md). The other
  lane points (ss, and every point at doubled wire load) were not run with this centring.
- On the receive side's known-seed checker, with the other eye's bursts at that eye's alignment
  (step 4), commit 967dbde (model figures; the statistical eye at 1e-12 at the trained instants,
  even then odd slicer, left / right): tt trained Vref 24, delay 9 (21 before the fix, when the
  next eye never passed at the run's own alignment), 0.349 / 0.357 and 0.351 / 0.355 UI, timing
  margin 0.349 UI, PDA read margin 191.3 and 191.5 mV, wake_us 3.182, wake_drift_us 3.264; ss
  Vref 25, delay 41 (not cut), 0.336 / 0.375 and 0.320 / 0.391 UI, 0.320 UI, 154.9 and 153.1 mV,
  wake_us 2.936; ff Vref 25, delay 15, 0.348 / 0.372 and 0.370 / 0.351 UI, 0.348 UI, 223.7 and
  226.0 mV, wake_us 3.346. The tt lane point (schematic, the same commit): Vref 24, delay 9, 0
  errors of 254 bits, lane_trained 1, even slicer 0.393 / 0.438 UI and 4.4 ps early, odd 0.367 /
  0.435 UI and 4.2 ps early: the figures of the line above; the smaller margin under 0.40 UI.

## Registers (`reg_block`, 16-bit)

0 CTRL (start, ovr_zq, ovr_read, tx_prbs, map start, warm), 1 STATUS, 2 ZQ (trained pu, pd), 3 ZQ_OVR
(the override pu and pd in bits 11:0, in force with CTRL.ovr_zq; the driver's slew code in bits
13:12, reset 3, always in force), 4 READ (trained vref, delay), 5 READ_OVR, 6 ALIGN, 7 ALIGN_OVR, 8 ERRS, 9 BITS, 10 WERRS, 11 WBITS
(last burst's counts), 12 INIT (initial codes, map step), 13 MAP_POINT (a write acknowledges the
point), 14 MAP_ERRS, 15 MAP_BITS, 16 CENTRE (the strobe delay line's codes per UI in quarter codes,
and how the delay centre was found: read centring, step 4); the address is 5 bits. The bit fields
are in the header of `ip/rtl/reg_block.sv`.

## Training function

`bench.logic.train.train(zq, lane, work, width=16) -> Trained` builds `dq_logic_top` at `width` and runs
the `train` test of `bench/logic/tb_top.py` in one Icarus simulation. The bench stands for the analog
side and the DRAM through the models only: the comparator's level from `zq.cmp(...)`, and each read
burst's stream from `lane.read_stream(vref, delay, sent)`, handed over four bits a clk2 cycle, with
clk2 stopping after the stream's last whole nibble as the strobe does. Every bit of every burst goes
through the RTL: there is no shortcut for the centring sweep. The `train` test also fails when a
read code changed with the strobe running or rx_en rose before the codes had settled (tb_top's
settle watch, settle_need_ps), so every training of the model and lane benches checks it. The codes, the alignment and the flags
are read back through the register block. `deser_latency_cycles` is counted in that simulation, on the
check burst: clk2 cycles from the rising edge that takes the nibble holding word 0's first bit to the
edge at which a clk2 flop can take word 0 from `word_o`. `self_test_map(zq, lane, work, width,
step_log2, tx_quiet)` trains and then runs the RTL's self-test map (tx_quiet stops the bench's
transmit clock and ZQ comparator process while the map runs: both are idle then, which each point
checks, and the map costs about a third less); `train_and_wake(zq, lane, work, width)`
trains, then starts again warm, and gives the wake's simulated time. `train(..., wake=True)` runs
the same warm start in the training's own simulation and keeps its cycles, time, bursts and trace
apart from the cold training's (`Trained.wake`): the model bench's `wake_us` (docs/model.md); then,
in the same simulation, `bench/logic/tb_centre.py`'s `wake_drift` starts it warm twice more, with
the lane model's passing region moved by +2 Vref and +4 delay codes after training and then moved
back (a drift of -2 and -4 from the first's centre), each required to end trained at a point
with no model errors (`Trained.wake_drift`): the model bench's `wake_drift_us` is the longer of
the two, with a `detail:` line that states the drift. `train(..., codes_per_ui_q4=None)` builds
the logic with the CENTRE register's reset value set to the strobe line's codes per UI measured in
the lane model (`codes_per_ui_of`; the bring-up passes its own, the same figure), and the
self-test map's training does the same, so both train alike. Each
trace entry is (step, Vref code, delay code, errors, simulated ns at the burst's end). The model
bench's map over every code pair (`bench/selftest_map.py`) is in the model's page.

Figures of one run, `train(StandinZqModel(), StandinLaneModel(), work, width=16, wake=True)` on the
stand-in models (made up, bench/logic/standin.py) at commit 130afce: pu 30, pd 29, vref 30, delay 26,
alignment 9 bits, deserialiser latency 5 clk2 cycles (a 16-bit word starting at bit 1 of a nibble
spans five nibbles; 4 when it starts at bit 0), 281 bursts, 20.4 us of simulated time from start to
trained (ZQ about 2.4 us, the 256-point map most of the rest), about 6 s of wall time with the build.
The same run's warm start took 921 cycles (1.84 us of simulated time) in 26 bursts: the tracking
calibration about 0.16 us and about 62 ns a burst (22 ns of settle wait, the bench's 3 ns read
latency, the stream and the gap), 82 ns for a burst after a long wait. At commit 072a505 (the full
ZQ sweep, the one-code walk and 4 cycles of settle) the same models gave 305 bursts and 18.7 us
cold, and a warm start of 4.9 us in 50 bursts.

### Resets and the logic's size

The controller domain (`clk_i`) has its own reset synchroniser in `dq_logic_top`: rst_ni clears
two flops of clk_i at once (asynchronous assertion) and their output, rst_n, rises two clk_i edges
after rst_ni does (synchronous release). Reset needs no clock: rst_n is the asynchronous clear of
every flop whose output leaves the logic, 54 bits at CodeWidth 6 (in the top the enables rx_en_q
and tx_en_q and the codes pu_q, pd_q, tpu_q, vref_q and delay_q; in zq_cal cmp_en_q, sel_pd_q,
pu_q and pd_q, the replica's and comparator's; in the sequencer trained_q, fail_q, step_q and
ack_q, the status), the slew code's two (slew_q) set rather than cleared: its reset value is 3,
the fastest edges, the lane's setting. The inverse stored in cleared flops would have put an
inverter between the flop and slew_o, a gate on an output to the analog blocks, which the
structure case does not allow (tests/test_logic_outputs.py's known answer: such an output fails,
a set flop's passes); the set flop is the same cell in the layout, the kit's one asynchronous
flop DFFASRHQNx1 with its clear pin tied in place of its set pin. With rst_ni low every leg of
the driver is off and tx_en low, the
receiver and its strobe line disabled (rx_en low), the replica's legs off and the comparator's
clock disabled at once, whether clk_i runs or not. Every other flop of clk_i keeps rst_n as a
synchronous reset; both kinds leave reset at the same clk_i edge (at the edge that raises rst_n
the asynchronous ones still see it low), so no cycle after reset moves. The top's align_q and
tx_prbs_q stay synchronous: they reach only the receive and transmit sides, which are held in
reset while rx_en and tx_en are low. The receive side (clk2) keeps its asynchronous reset,
cleared by rst_ni or rx_en low and released through two flops of clk2; the transmit side
(clk_tx_i) is cleared at once by rst_ni alone, and tx_en reaches it as data (taken at a falling
edge of clk_tx_i, then three rising edges, the third its reset: the write burst's start, below;
before commit 6707842 tx_en low cleared it too and its release passed a synchroniser on
clk_tx_i, whose third stage gave tx_word_ready_o's flop a settled look-ahead where, before that,
it read the first stage, which may go metastable as tx_en rises), so their outputs clear at once
with rst_ni too; at commit cb624d9 they already did (reset_no_clock's power_up and
mission there: d_o, tx_word_ready_o, rx_word_o, rx_valid_o and rx_word_idx_o at 0, as now).
The register bus's read data, reg_rdata_o, a multiplexer of the synchronous-reset register file,
is known from clk_i's second edge in reset (the clocked reset test) but not without a clock; it
reaches the host, which reads it at clk_i's edges, and no block of the slice.

The reset test (`bench/logic/tb_reset.py`) samples from the second rising edge of clk_i with
rst_ni low, since a synchronous reset acts at an edge; `bench/logic/tb_reset_noclk.py` (the logic
bench's `reset_no_clock`) holds every clock and samples the top's outputs 1 and 5 ns after rst_ni
falls: at power-up (no clock ever started), in a write and a read burst on the overrides, in the
ZQ step's high level check and after a failed training. On the logic of commit cb624d9 (a copy of
commit 3bf6c00's tree with ip/rtl/*.sv of commit cb624d9, `python -m bench.logic.run
--require-models`): all four failed; at power-up 49 bits unknown (tx_en_o, rx_en_o, every code
to the analog blocks, zq_cal's four outputs, trained_o, fail_o, burst_ack_o), in the bursts 22
bits away from 0 (tx_en_o = 1 and rx_en_o = 1, pu_o, pd_o, tpu_o, vref_o and delay_o at the
overrides), in the ZQ step 9 (zq_sel_pd_o 1, zq_pu_o 63, zq_cmp_en_o 1, step_o 1) and after the
failure 1 (fail_o); reset_unknowns = 49. On commit 2a7d0e3: 0 unknown and 0 away in all four.

Before (commit b1c75d3, the change to the synchronous reset): Yosys's generic synthesis of the
top at Width 16 as the flow reads it (`read_slang -D SYNTHESIS --keep-hierarchy --compat=vcs
--ignore-assertions --top dq_logic_top ip/rtl/*.sv -G Width=16; synth -top dq_logic_top -flatten;
stat`) had 589 asynchronous-reset flops at commit df6edee and 208 after; the flow's own synthesis
alone (`make -C $FLOW_HOME -f $FLOW_HOME/Makefile DESIGN_CONFIG=COPY/flow/config.mk DQ_ROOT=COPY
WORK_HOME=COPY/work NUM_CORES=1 synth`, COPY a copy of ip/rtl and flow; the cells of 1_2_yosys.v
counted by type) 6,862 cells, 589 DFFASRHQNx1 and 265 DFFHQx4 at commit df6edee against 7,388
cells, 209 DFFASRHQNx1 and 716 DFFHQx4 at commit 20d7e58 (the synchronous reset costs a gate in
front of each flop, AND2x2 and AND3x1 +463, and saves a tie cell each for the set input of the
asynchronous flops). The asynchronous clears of this change add 52 DFFASRHQNx1 on clk_i and the
third transmit stage one, each with its tie cell; the flow's figures are below (The reset change's
runs).

Every control register, every register that feeds a module's output and the deserialiser's word
register keep a reset (asynchronous in the clk2 and clk_tx_i domains, where the kit's only such
flop, DFFASRHQNx1, takes a tie cell for its set input; synchronous in the clk_i domain). Datapath registers that a state machine always writes before it reads them have
none, as the lowRISC style allows, and map to the kit's flop without reset:
- `read_centre`: the map's kept runs (first and last cell and the has-a-run bit of each of the 16
  rows: cleared at start, each row written at its last cell), the run in progress and the row's
  longest run (read only under in_run_q and bhas_q, both reset), the lookup's step and the walk's
  four runs, the best cell's margin, sum and codes (read only under have_q), the refinement's
  passing, failing and edge codes, and the local search's ring and offsets. code_q keeps its reset
  (it feeds the burst codes). The map scan's own lookup of a cell is the walk's lookup at step 0,
  so the row table is read through one set of 16-to-1 multiplexers, not two.
- `deserialiser`: the history (its bits below a word's first are never taken). The word, the bank
  and its last word keep their reset: they feed `word_o` and `bank_o` (the logic bench's reset test
  checks every module's outputs).
- `word_align`: the history, which clear_i no longer empties (a window reaching before the first
  word after clear_i is not compared); each window's start test is a compare of the word offset
  with a constant, and one adder makes the alignment from the first matching window (a priority
  pick) in place of one adder a window.
- Narrower counters: the sequencer's burst-phase count is as wide as its longest wait (9 bits for
  a burst time-out of 256 cycles, 16 before); prbs7_chk's bit and error counters are as wide as a
  burst's bits need (7 bits for 127), the outputs still CntWidth wide, so the sequencer's and the
  error map's copies of the counts lose their constant upper bits in synthesis.

Cell counts (synthesis figures), the flow's own synthesis alone (`make -C $FLOW_HOME -f
$FLOW_HOME/Makefile DESIGN_CONFIG=COPY/flow/config.mk DQ_ROOT=COPY WORK_HOME=COPY/work NUM_CORES=1
synth`, COPY a copy of the commit's ip/rtl and flow; about 80 CPU s; the instances of 1_2_yosys.v
counted by type and by name): commit 9d89871 7,882 cells with 913 flops (909 DFFASRHQNx1, 4
without reset); commit b6d805a 6,871 cells with 852 flops (587 DFFASRHQNx1, 265 without reset,
which Yosys maps to DFFHQx4: u_centre 231 of its 280, u_deser 19, u_align 15). By instance, the
same synthesis kept hierarchical (`SYNTH_HIERARCHICAL=1 SYNTH_MINIMUM_KEEP_SIZE=0` added; the
hierarchy keeps constant bits across module ports, so the total is above the flat count):

| instance | cells, commit 9d89871 | cells, commit b6d805a |
|---|---|---|
| u_centre (read_centre) | 2,892 | 2,611 |
| u_seq (sequencer) | 1,187 | 1,151 |
| u_deser (deserialiser) | 999 | 991 |
| u_zq (zq_cal) | 831 | 832 |
| u_align (word_align) | 799 | 437 |
| u_regs (reg_block) | 597 | 597 |
| u_chk (prbs7_chk) | 499 | 350 |
| dq_logic_top itself | 409 | 409 |
| u_map (error_map) | 372 | 372 |
| u_ser, u_gen | 56, 52 | 56, 52 |
| all | 8,693 | 7,858 |

The logic bench at tt on commit b6d805a (`signoff sim signoff/dataslice.toml logic --corner tt -j 1
--out build/logic4`, `--require-models`): failures = 0, cases = 48, zq_fail_flagged = 5,
reset_unknowns = 0. The planted fault `logic_unreset_word` (its patch regenerated for the moved
lines), applied to a copy of the tree of commit b6d805a and run the same way: failures = 2,
reset_unknowns = 32, row logic_reset missed. The model bench at tt on commit b6d805a (`signoff sim
signoff/dataslice.toml model --corner tt -j 1 --out build/model1`, model figures): trained at pu 33,
pd 33, Vref 25, delay 21, alignment 13 bits in 296 bursts (29.30 us simulated), as before; the
self-test map's 4,096 points equal to the reference, map margins Vref 19 and delay 9 codes, wake_us
3.346; cpu_s_point 918.4. After the merge of branches logic-rx and logic-ctl (commit 3e9e5cf: in
ip/rtl only read_centre's comments and the widths of three constants), the logic bench at tt
(`--out build/logic5`): failures = 0, cases = 48, zq_fail_flagged = 5, reset_unknowns = 0; the
flow's synthesis alone gives the netlist of commit b6d805a but for its source-location attributes;
the model bench at tt (`--out build/model2`, model figures): the same training (pu 33, pd 33, Vref
25, delay 21, alignment 13 bits, 296 bursts) and every figure as at commit b6d805a, cpu_s_point
810.6.

## The `logic` bench (`python -m bench.logic.run`)

37 Icarus simulations at 8-bit width (the top) and at the blocks' own widths, 15 Verilator runs (11 of one build of
the top, 4 of one build of zq_cal), Verilator's lint pass and Yosys's reading of the top's structure, around the ZQ and lane models: `tests/cases/zq_model_tt.json` and `tests/cases/lane_model_tt.json` when they exist, else the
stand-ins, with a detail line saying so (`--require-models` makes a missing file an error).

| simulation | cases (cocotb tests) | checks |
|---|---|---|
| lane | train, zq_codes, read_centre, serialiser_prbs, lane_loopback, error_map, registers, quasi_static, driver_codes_hold, mission_settle, map_align_wrap, map_point_timeout, wake, wake_moved, map_restart, map_in_training, train_restart, wake_zq_drift, codes_idle | trained, with every read code change while the strobe is idle and every rise of rx_en_o at least 1.5 times the Vref DAC's settling for its Vref step after the last code change (also over the whole simulation: codes_idle); a mission read asked for one cycle after the read codes moved 32 Vref codes (READ_OVR with CTRL.ovr_read, then back) rises rx_en_o 21 cycles (42 ns) after the change (mission_settle); ZQ codes within one of the model's best (pull-up against R_zq, pull-down against the calibrated pull-up); the centre has zero errors on the model and the alignment equals the model's offset; PRBS7 out of the serialiser bit for bit; write through `lane.write_stream`, DRAM loop-back, read through `lane.read_stream` at the trained codes and the deserialiser: every word equal to the bits sent; every point of an 8 x 8 self-test map equal to a reference checker (`bench/logic/refcheck.py`: all 127 bits at the trained alignment from the known seed) on the same stream; the self-test map with ALIGN_OVR = 3977 on the read override and a grid step of 2^7 ends within 20,000 cycles, flagged as a time-out, with at most one point (the step clamped to 2^6); trained codes readable, the ZQ, read and alignment overrides in force (a read with the alignment overridden by one bit gives words shifted by one bit), the driver's codes one edge behind CTRL (an output register); READ_OVR, ALIGN_OVR and CTRL.tx_prbs written during a burst act after it (quasi_static); ZQ_OVR and CTRL.ovr_zq written during a write burst reach pu_o, pd_o and tpu_o only once tx_en_o has fallen, and CTRL with ovr_zq cleared written during a read burst returns them to the trained codes only once rx_en_o has fallen, the codes the same at every falling edge of clk_i from the burst's start (driver_codes_hold); a self-test map whose host never acknowledges ends flagged after its point's bound (map_point_timeout); a warm start trains again with the same ZQ codes and an error-free centre; a warm start after the model's passing region moved (by the least multiple of 8 codes on both axes that makes the trained point fail) ends trained at an error-free point; a map start in a map's burst (4 x 4 points) ends that burst (rx_en low within 3 cycles) and the map begins anew and ends mapped, 16 points from (8, 8) each equal to the reference on its own burst, the sequencer back at its trained rest (map_restart); a map start in a cold training's centring burst ends the training (read_centre dropped), the map ends mapped and the sequencer rests idle, not trained (map_in_training); a training start in a map's burst (the map dropped, neither busy nor done), again 300 cycles into its ZQ step (the replica's codes back to 0, the ZQ step as long as a whole one) and again in a centring burst ends trained at the train case's codes through the train case's bursts (train_restart); a warm start after R_zq drifted to zq_low's value ends in a flagged ZQ failure (fail_why 1 or 2) with the driver's codes at 0 |
| tx_phase | tx_start_phase | write bursts from the PRBS7 generator on the untrained top, clk_tx_i restarted with its rising edges -240, -125, -1, 0, +1, +125 and +240 ps from clk_i's, three bursts each: the first nibble (PRBS7's 1111) on d_o at the fourth rising edge of clk_tx_i's grid after the clk_i edge that raised tx_en_o, and the serialiser in reset at the third after the edge that lowered it, in every burst at every phase; at -260 and +260 ps, past the window, one edge later and one earlier (known answers of where the window ends) |
| slew | slew_code | the driver's slew code on the untrained top (ZQ_OVR bits 13:12, slew_o): 3 and ZQ_OVR reading 0x3000 after reset; with 0 written, rst_ni low between clk_i's edges sets slew_o to 3 before the next edge, it stays 3 through the reset and the register reads 0x3000 after it; codes 1, 2, 0 and 3 written with the pull-up and pull-down fields and bits 15:14 set read back as written (bits 15:14 as 0) and reach slew_o one edge after the register (an output register), the driver's codes unmoved with CTRL.ovr_zq clear, and CTRL written leaves the code; 1 written during a write burst at 2 and 0 during a read burst at 1 read back at once and reach slew_o only once the burst's enable has fallen, slew_o the same at every falling edge of clk_i from the burst's start |
| zq_low, zq_high | train | R_zq at half the all-on pull-up resistance and at twice the one-leg resistance: a flagged ZQ failure (fail_why 1 or 2), no trained codes |
| cmp_stuck_1, cmp_stuck_0 | train | a flagged ZQ comparator time-out (fail_why 3) |
| strobe_dead | train | no clk2: a flagged time-out of the read alignment step |
| centre_retry | centre_retry | clk2 stops after three bursts of the centring step: a flagged centring time-out (step 3); with the strobe back, a new start trains again from the beginning (its bursts up to the death the same as the first attempt's) and ends trained with no model errors at its centre |
| zq_track, zq_track_drift | zq_case, zq_comparator_memory, zq_cmp_registered, zq_restart (`tb_zq`, zq_cal alone) | a full calibration, then the tracking calibration from its codes, at the same R_zq and at R_zq 10 % low: the same codes as a full calibration at that resistor, run after it; in every zq_* case, the comparator's output registered once (zq_cmp_registered: the state machine moves at the second rising edge after cmp_i changes) and cmp_en_o high exactly while busy; a start halfway through a calibration gives from it the calibration alone, an abort leaves it idle with every output 0 (zq_restart) |
| zq_track_low, zq_track_high | zq_case, zq_comparator_memory, zq_cmp_registered, zq_restart | the tracking calibration with R_zq at zq_low's and zq_high's values: a flagged failure (fail_why 1 or 2), codes 0 |
| centre_whole_eye | centre_cuts, centre_local, centre_restart, cpui_known_answer (`tb_centre`, read_centre alone) | the whole-eye centring, the local search and the codes per UI against hand-worked answers (read centring, step 4); a search abandoned by the sequencer restarts on a start, and an abort leaves it idle (centre_restart) |
| block_* (11) | one each | known answers: PRBS7 generator; checker at 8 and 16 bits (the 127-bit burst clean, 5 flipped bits two of them among the first seven, the bits past the burst flipped and not counted, all-zero and all-one lines, another seed); serialiser at 8 and 16 bits; deserialiser at 8 and 16 bits at every alignment 0 .. 2 Width + 3 (words, the bank, the done flag's edge); word alignment at 8 and 16 bits behind leads of 0 .. 40 bits from bases 0 and 5, and an idle line that it must not match; read centring around made-up regions (rectangles, a diamond, the whole range, a one-code failing hole; warm starts, a failing warm start and a cold start), the centre and the burst count equal to a reference of the refinement, and, but for the hole, the centre equal to a one-code walk's; the self-test map alone (8 x 8 points with made-up counts; a start while a point's burst is asked for, and one while a point waits to be read, each give the whole map again; an abort leaves it idle) |
| reset_* (11) | one each | every output bit of every module known (no x or z) during and after reset |
| reset_no_clock | power_up, mission, zq_step, zq_failed (`tb_reset_noclk`, dq_logic_top) | reset with every clock held: rst_ni falls with clk_i, clk_tx_i and clk_rx_i stopped where they stand, and 1 ns and 5 ns later every output but reg_rdata_o (the register bus's combinational read data) is at its reset value, 0 but slew_o's 3: at power-up (no clock ever started, every input 0), in a write and a read burst held on the overrides (tx_en_o, rx_en_o, the driver's and read codes, d_o and a deserialised word non-zero and the slew code 0 first), in the ZQ step's high level check (zq_sel_pd_o 1, zq_pu_o 63, zq_cmp_en_o 1, step_o 1 first) and after the training failed (fail_o 1 first); its unknown bits add to reset_unknowns |
| verilator_lint | lint_w8, lint_w16, lint_waivers (`bench/logic/lint.py`) | Verilator's `--lint-only -Wall` of every file of ip/rtl, top dq_logic_top, at widths 8 and 16, with and without the waivers of `ip/rtl/lint_waivers.vlt` (one a line: rule, file, message and its reason): a warning left with the waivers fails its width, and so does one that the bench's reading of the waivers and Verilator's treat apart; a waiver that matches no warning at either width (stale) or a line that is not a waiver with its reason fails lint_waivers |
| structure | outputs_async_flops, clk_async_flops, sync_first_stages (`bench/logic/structure.py`) | the top as Yosys reads it for the flow (read_slang, Width 16, `proc; flatten; opt_clean`): every output bit but reg_rdata_o driven by a flop with an asynchronous clear (or set: an asynchronous load of a constant, the slew code's), those of clk_i cleared by its reset synchroniser's output; clk_i's asynchronous-clear flops are the synchroniser's 2 and those that drive outputs, no other; the first stage of each synchroniser (rst_sync_q, rst_rx_sync_q, the sequencer's done_sync_q) and the transmit start's first two (tx_start_q, rst_tx_sync_q[0]) read by the D input of the next stage alone (through a synchronous reset's mux at most), no gate, other flop or output |
| verilator_seed1 .. 4 | train, and on seeds 1 and 2 train_restart after it, on seeds 3 and 4 error_map, wake and wake_zq_drift after it (Verilator) | the lane case's training in Verilator 5, built once with `--x-initial unique` and the lint waivers (no -Wno-fatal: any other warning fails the build) and run with every variable initialised from seed 1, 2, 3 and 4 (`+verilator+rand+reset+2 +verilator+seed+N`): trained, with the trained codes (pu, pd, tpu, vref, delay, alignment) equal to the Icarus lane case's (a difference is a failed case); train_restart's own checks on seeds 1 and 2; on seeds 3 and 4 the 8 x 8 map's 64 points (codes, bit and error counts), the warm start's codes, bursts and cycles and the drifted wake's failure (step, fail_why, codes, cycles) equal to the Icarus lane case's, with each test's own checks |
| verilator_centre_retry_seed3, 4 | centre_retry (Verilator) | centre_retry in the same build on seeds 3 and 4: its own checks, and the retry's codes equal to the Icarus centre_retry's |
| verilator_zq_low_seed1, verilator_zq_high_seed2, verilator_cmp_stuck_1_seed3, verilator_cmp_stuck_0_seed4, verilator_strobe_dead_seed1 | train (Verilator) | the failure cases in the same build, each on its seed: their own checks (the flagged step, fail_why, time-out), and the flags, codes, bursts and cycles equal to the Icarus case's |
| verilator_zq_track_seed1, verilator_zq_track_drift_seed2, verilator_zq_track_low_seed3, verilator_zq_track_high_seed4 | zq_case (`tb_zq`, Verilator) | zq_cal's tracking cases in one Verilator build of zq_cal alone: their own checks, and the full and the tracking calibration (codes, flags, cycles and the whole walk of codes) equal to the Icarus case's |

Why the Verilator runs: the reset test holds every input at 0, so no state machine leaves idle
there, and the datapath flops without reset (read_centre's, the deserialiser's history, the word
aligner's) are read under `if`, which Icarus resolves optimistically for an x; in Verilator every
variable starts at a value drawn from the run's seed, so a flop read before it is written makes
the training depend on the seed. The restart cases run there too (train_restart after train on
seeds 1 and 2, centre_retry on seeds 3 and 4): a start from the middle of a burst, a ZQ step or a
centring step must not depend on a flop that the new training reads before it writes. Since commit
6707842 (below) the failure cases (zq_low, zq_high, cmp_stuck_1, cmp_stuck_0,
strobe_dead), the self-test map, the warm start, the drifted wake and zq_cal's four tracking
cases run there too: before, they ran in Icarus only, so a flop read before it is written on a
failure path, in the map or in the tracking calibration would not have shown. The build
takes the RTL as Icarus does, at the lane case's 8-bit width, with the lint pass's waivers
(`ip/rtl/lint_waivers.vlt`) and Verilator's warnings fatal (before, `-Wno-fatal` kept any warning
in a build.log that nothing read; the deserialiser's two bit selects, Verilator's two WIDTHTRUNC
on the tree of commit f3a9000, are written as shifts cut to Width, the same bits), and the model
compiled without optimisation, one job (the runs' time goes to the Python bench). A missing
Verilator, a build that fails or a run that ends without its results makes the command exit 1.

The lint pass (`verilator_lint`) reads every file at `-Wall`. Its waivers, one a line with its
reason: SYNCASYNCNET on rst_n (by design the asynchronous clear of the flops that leave the logic
and the synchronous reset of the rest, released at one edge), and ten UNUSEDSIGNAL: two children's
busy outputs that the top leaves unread (zq_cal's and read_centre's), the low bits that a halving
drops (zq_cal's average; read_centre's run middle, bisection midpoint and run sum), the quarter-code
fractions and borrow of read_centre's centre estimates, the register bus's bit 15 (no field) and
the deserialiser's oldest history nibble (shifted out unread). On the logic of commit cb624d9 the
lint left one warning at each width, SYNCASYNCNET on rst_tx_n (the transmit reset read both as the
serialiser's asynchronous reset and as tx_word_ready_o's data, with the synchroniser's first stage:
the third stage mends both), and the rst_n waiver was stale there.

Figures it prints, parsed from the simulations' own results files: `failures` (failed tests),
`cases` (tests run), `zq_fail_flagged` (out-of-range resistor cases that ended flagged: zq_low,
zq_high, zq_track_low, zq_track_high and the lane's wake_zq_drift), `reset_unknowns` (output
bits unknown after reset, and during reset with every clock held). Every simulation names the
cocotb tests it asks for, and a test asked for that did not run (renamed or missing) or one that
ran unasked counts as a failed case, as does a skipped one; before, a renamed test of a
simulation that ran all its module's tests (tb_zq's, tb_reset's) still ran and passed, and one
left out only lowered `cases` (a copy of commit 2a7d0e3 with tb_zq's zq_restart renamed,
`python -m bench.logic.run --require-models --only zq_track`: failures = 1, "zq_restart did not
run"; the same rename on the bench of commit cb624d9: 4 tests, pass). A simulation that cannot
build or run, or ends without its results, makes the command exit 1. A failing case stays in
and is counted.

Run on the stand-in models at commit 9de3cae (`python -m bench.logic.run`): failures = 0,
cases = 32, zq_fail_flagged = 2, reset_unknowns = 0, in 50 s of wall time (24 simulations, one at a
time). The planted fault `logic_unreset_word` (tests/faults/logic_unreset_word.patch: the
deserialiser's word register without its reset), applied to a copy of commit 072a505 and run the
same way, gave failures = 2 and reset_unknowns = 32 (16 bits of word_o, in the deserialiser's and
the top's reset tests). These figures come from stand-in models
and judge nothing.

On the real models at commit 5b6e03f (the receive side of this page merged with the read
centring of branch logic-ctl, commit 3f0e18e, and the flow's layer adjustments; `signoff sim signoff/dataslice.toml logic --corner tt -j 1 --out
build/logic-merged`, parameters from tests/cases/zq_model_tt.json and lane_model_tt.json):
failures = 0, cases = 44, zq_fail_flagged = 5, reset_unknowns = 0; trained at pu 33, pd 34, Vref
25, delay 14, alignment 13 bits (the ALIGN register 9) in 288 bursts (33.25 us simulated at 8-bit
width: each burst now waits for the bank's scan and the done flag's fall), the model's passing
runs Vref 1..49 and delay 0..29 at the centre, deserialiser latency 4 clk2 cycles at 8-bit width
(one more than before: the entry register), 16 loop-back words with none bad, the 8 x 8 map's 64
points equal to the reference (18 error-free), the warm start 3.17 us in 30 bursts, after the
region moved 6.11 us in 60 bursts; map_align_wrap ended flagged. At 16-bit width on the stand-in
models (a one-off run of tb_top's training, lead 9) word 0 came out at the demux's edge 7 and
every further word 4 edges later: 6 clk2 cycles from its first bit's nibble (5 before).

The model and lane benches on the same logic (their training runs the whole dq_logic_top at
Width 16 in Icarus around the lane model): `signoff sim signoff/dataslice.toml model --corner tt
-j 1 --out build/model-merged` at commit 5b6e03f (model figures): trained at pu 33, pd 34, Vref 25,
delay 21 (logic-ctl's whole-eye centring), alignment 13 bits (the model's own offset 13), 296
bursts, 29.30 us simulated; the self-test map over all 4,096 code pairs, 127 bits compared at every
point, every count equal to the reference and every point of the trained framing passing or
failing as the Python map, 1,131 points passing in the RTL, 874 that pass in the Python map at
another framing failing; map_vref_margin_codes 19 and map_delay_margin_codes 9 (neither reaches a
range end); wake_us 3.346. `signoff sim signoff/dataslice.toml lane --corner tt --at
cwire=0.15e-15 -j 1 --out build/lane-merged` at commit 552bff9 (the same RTL; schematic figures):
0 errors of 254 bits (127 written, 127 read at the trained alignment), lane_trained 1, deserialiser
6 clk2 cycles in the RTL run, latency_ns 3.814, cpu_s_point 1,365.8.

On the real models at commit 2668d93 (`signoff sim signoff/dataslice.toml logic --corner tt -j 1`,
`--require-models`, the same parameter files): failures = 0, cases =
38, zq_fail_flagged = 5, reset_unknowns = 0, 29 simulations, 74.4 CPU s; trained at pu 33, pd 34,
Vref 25, delay 14, alignment 13 bits in 288 bursts (24.86 us simulated, 8-bit width); the warm start
2.09 us (1,045 cycles) in 30 bursts, back at Vref 25, delay 14; after the region moved, 24.27 us in
298 bursts (the cold centring); after R_zq drifted to 63.0 ohm, a ZQ failure, fail_why 1, codes 0.
The tracking calibration: 81 cycles at the same R_zq, 135 at 216 ohm (pu 37, pd 38, as the full
sweep), 297 and 315 cycles to the flagged failure at 63.0 and 15,868 ohm.

Before (the clean-clone sign-off run of commit ba1b84a: `signoff run
signoff/dataslice.toml`, the `logic` point, `--require-models`, parameters from
tests/cases/zq_model_tt.json and lane_model_tt.json, generated from the model bench's block runs at
tt at commit 3dd0613): failures = 0, cases = 32, zq_fail_flagged = 2, reset_unknowns = 0; trained at
pu 33, pd 34, Vref 25, delay 14, alignment 13 bits in 341 bursts (24.47 us simulated, 8-bit width),
the model's passing runs Vref 1..49 and delay 0..29 at the centre, 16 loop-back words and 144
serialised bits with no error, the warm start 6.55 us in 83 bursts.

### The runs of the logic's repairs at commit 20d7e58 (the logic bench and the model bench, before and after)

The logic bench, back to back on a loaded machine (`signoff sim signoff/dataslice.toml logic
--corner tt -j 1`): commit df6edee failures = 0, cases = 48, zq_fail_flagged = 5,
reset_unknowns = 0, 32 simulations, cpu_s_point 107.5; commit 20d7e58 (the logic of commit
a1e3216 with two declarations' line breaks moved) failures = 0, cases = 61, zq_fail_flagged = 5, reset_unknowns = 0, 37 simulations, cpu_s_point
220.4, of which the four Verilator seeds take 77 s of simulation and their one build about 25 s.
The planted fault `logic_unreset_word`, applied to a copy of the tree of commit 20d7e58 and run
the same way: failures = 2, reset_unknowns = 32, row logic_reset missed (the Verilator seeds
trained as Icarus on it).

The model bench at each corner (`signoff sim signoff/dataslice.toml model --corner C -j 1`, model
figures; commit df6edee and commit a1e3216 each from a copy of its tree): the trained codes are
the same at every corner, and so is every figure of the model's eyes, the map and the statistical
eye; the simulated times grow by one cycle of the 500 MHz clock a burst (the code register on the
way to the slice, which the settle count includes):

| corner | pu, pd, tpu | Vref, delay | alignment | bursts | training, us simulated | wake_us | wake_drift_us | cpu_s_point |
|---|---|---|---|---|---|---|---|---|
| tt | 33, 33, 33 (both) | 24, 52 (both) | 12 bits (both) | 293 (both) | 28.98 -> 29.57 | 3.100 -> 3.170 | 3.182 -> 3.254 | 685.9 -> 598.4 |
| ss | 42, 41, 42 (both) | 24, 35 (both) | 12 bits (both) | 286 (both) | 28.13 -> 28.70 | 3.018 -> 3.086 | 2.936 -> 3.002 | 556.0 -> 638.8 |
| ff | 26, 26, 26 (both) | 24, 11 (both) | 13 bits (both) | 293 (both) | 29.45 -> 30.03 | 3.182 -> 3.254 | 3.346 -> 3.422 | 640.5 -> 644.5 |

(The delay codes are those of the clean-clone run of commit 32ed6cb, 52 / 35 / 11; the wake row's
worst, ff, moves from 3.182 to 3.254 us against its limit of at most 5; CPU seconds move with the
machine's load, every run here under a load of about 7 on 8 cores.)

### The restart change's runs (the logic bench, before and after)

The logic bench, both runs at the same time on the same machine (`signoff sim
signoff/dataslice.toml logic --corner tt -j 1`): commit f3a9000 failures = 0, cases = 61,
zq_fail_flagged = 5, reset_unknowns = 0, 37 simulations, cpu_s_point 251.3; commit 1d8be18
failures = 0, cases = 69 (the lane's map_restart, map_in_training and train_restart, zq_restart in
each of the four tb_zq simulations, block_error_map), zq_fail_flagged = 5, reset_unknowns = 0, 38
simulations, cpu_s_point 263.0 (4.7 % more; train_restart's whole training is most of it). The
lane case trained at pu 33, pd 33, tpu 33, Vref 25, delay 14, alignment 13 bits in 288 bursts
(33.82 us simulated), its wake 3.23 us in 30 bursts and the moved region's 6.23 us in 60 bursts,
as before, and so did the four Verilator seeds. The planted fault `logic_unreset_word`
(tests/faults/logic_unreset_word.patch, unchanged: its lines did not move), applied to a copy of
the tree of commit 1d8be18 and run the same way: failures = 2, cases = 69, reset_unknowns = 32,
rows logic_failures and logic_reset missed. The model bench at tt on the same logic (`signoff sim
signoff/dataslice.toml model --corner tt -j 1`, commit 2a1cae1, model figures; its training runs
the whole dq_logic_top at Width 16 around the lane model): pu 33, pd 33, tpu 33, Vref 24, delay 52,
alignment 12 bits in 293 bursts (29.57 us simulated), wake_us 3.170, wake_drift_us 3.254, map
margins 25 and 12 codes, as at commit a1e3216 (the table above); ss and ff were not run.

### The reset change's runs (the logic bench, its planted fault and the flow)

A design check of commit cb624d9 found five things to repair, each now with a case of the logic
bench that fails on that logic and passes on commit 2a7d0e3 (Resets, Outputs and the bench's
table above): reset needed a running clock (`reset_no_clock`); tx_word_ready_o's flop read the
transmit synchroniser's first stage, and the reset net as data (`verilator_lint`: SYNCASYNCNET on
rst_tx_n); the driver's codes loaded in every cycle (`driver_codes_hold`); the Verilator build ran
with `-Wno-fatal` and nothing read its log (`verilator_lint`, the build's waivers, and the check
that every case asked for ran); fail_o, step_o and burst_ack_o were decodes of state
(`structure`).

The new bench on the old logic (a copy of commit 3bf6c00's tree with ip/rtl/*.sv of commit
cb624d9, `python -m bench.logic.run --require-models`): failures = 9, cases = 83,
zq_fail_flagged = 5, reset_unknowns = 49, cpu_s_point 598.6 (under a load of about 6 on 8 cores).
The failed cases: driver_codes_hold (during the write burst the legs went from the trained
(33, 33, 33) to ZQ_OVR's (17, 23, 17), during the read burst back), lint_w8 and lint_w16 (one
warning left at each width, SYNCASYNCNET on rst_tx_n), lint_waivers (the rst_n waiver stale
there), outputs_async_flops (15 outputs not from an asynchronous-clear flop: zq_cal's four, pu_o,
pd_o, tpu_o, tx_en_o, rx_en_o, vref_o, delay_o and trained_o synchronous-reset flops, fail_o and
burst_ack_o equalities, step_o a multiplexer) and reset_no_clock's four (Resets, above). The
lane case, the Verilator seeds and the restart cases in Verilator passed there, as every other
case did.

On commit 2a7d0e3 (`signoff sim signoff/dataslice.toml logic --corner tt -j 1`): failures = 0,
cases = 83, zq_fail_flagged = 5, reset_unknowns = 0, rows logic_failures, logic_cases,
logic_zq_flagged and logic_reset met; 43 simulations (35 Icarus, 6 Verilator runs of one build,
the lint pass and the structure), cpu_s_point 467.3. The lane case trained at pu 33, pd 33,
tpu 33, Vref 25, delay 14, alignment 13 bits in 288 bursts (33.82 us simulated), its wake 3.23 us
in 30 bursts (1,615 cycles) and the moved region's 6.23 us in 60 bursts, deserialiser latency 4
clk2 cycles, 16 loop-back words and 144 serialised bits with no error: every figure as at commit
cb624d9 (the status flops take the next state's decode, so no cycle moved; the third transmit
stage delays a write burst's first bit by one 2 GHz cycle, which no training or wake figure
counts). The four Verilator seeds trained as Icarus; train_restart on seeds 1 and 2 trained at
the train case's codes through its bursts; centre_retry on seeds 3 and 4 retrained at the Icarus
case's codes. driver_codes_hold: the trained (33, 33, 33) on the legs through the write burst and
ZQ_OVR's (17, 23, 17) once tx_en fell, (17, 23, 17) through the read burst and the trained codes
once rx_en fell. The lint: 11 warnings at each width without the waivers, none left with them,
no waiver stale. The structure: 52 output bits on clk_i from asynchronous-clear flops, cleared by
the synchroniser, and 54 asynchronous-clear flop bits on clk_i in all.

Cost, both benches at once on one machine (`python -m bench.logic.run --require-models`, a load
of about 6 on 8 cores): commit cb624d9 cpu_s_point 415.6 (69 cases, 38 simulations), commit
2a7d0e3 534.3 (83 cases, 43 simulations): 118.7 CPU s more (+29 %). Of it the restart cases in
Verilator about 104 s (train_restart after train on two seeds, 51 s a run against 30 s for train
alone; centre_retry on two seeds, 30 and 31 s), and the lint pass, the structure, reset_no_clock
and driver_codes_hold about 15 s together.

The planted fault `logic_unreset_word` (tests/faults/logic_unreset_word.patch, which applies
unchanged), applied to a copy of commit 2a7d0e3's tree (`signoff sim signoff/dataslice.toml
logic --corner tt -j 1`): failures = 7 (reset_deserialiser, reset_dq_logic_top, the structure's
outputs_async_flops: rx_word_o from a flop without a clear, and reset_no_clock's four), cases =
83, reset_unknowns = 48 (16 bits of word_o in each of the deserialiser's and the top's reset
tests and in reset_no_clock's power-up), rows logic_failures and logic_reset missed,
cpu_s_point 470.4.

The flow bench on commit 2a7d0e3 (`signoff sim signoff/dataslice.toml flow --corner tt -j 1`,
the layout's figures; this machine under a load of about 5 to 6 from other work): every flow row
met, setup +0.0787 ns and hold +0.0429 ns at the slow Liberty corner, setup +0.2018 ns and hold
+0.0218 ns at the fast, 0 router violations, derate 5 % (the sign-off run of commit fb89b88:
+0.0426, +0.0237, +0.2018, +0.0228 ns). The worst setup path at ss is on clk2 (the deserialiser's
framing flag into its bank, +78.7 ps); the worst hold at ss zq_cmp_i into zq_cal's input flop
(+42.9 ps), at ff read_centre's Vref code into its passing code (+21.8 ps); the asynchronous
clears' recovery and removal checks at least +229.4 ps at ss and +31.3 ps at ff (the transmit
synchroniser's third stage into the serialiser). Size (the final report): 7,703 cells without
fill and tap cells, 920 sequential cells, 259 tie cells, 421 timing-repair buffers, a design area
of 987.0 um^2. The flow's synthesis alone gave 7,663 cells with 256 DFFASRHQNx1 and 664 DFFHQNx1,
against 7,423 cells, 209 and 702 for commit cb624d9 (the same synthesis, `make -C $FLOW_HOME -f
$FLOW_HOME/Makefile DESIGN_CONFIG=COPY/flow/config.mk DQ_ROOT=COPY WORK_HOME=COPY/work
NUM_CORES=1 synth` on a copy of that commit's tree, 46 CPU s): 47 asynchronous flops more (the 52
output bits and the third transmit stage, less the six of tpu_q that Yosys merges with pu_q, whose
inputs are the same), each with its tie cell, and 240 cells more. Its cost: cpu_s_point 3,085.2
(51.4 CPU minutes, 1,733 s of wall time at two threads; the detailed router 2,575 CPU s, its passes
828, 966, 360 and 41 s with 1,611, 112, 39 and 2 violations left, then 282 s to none), against
26.6 CPU minutes in the sign-off run of commit fb89b88 on another machine. The logic bench of
commit cb624d9 cost 1.7 times here (415.6 CPU s) what it cost in that run (4.0 CPU minutes), so
much of the difference is the machine and its load; the flow of commit cb624d9 was not run here
back to back, so the share of the larger logic (1,611 violations after the router's first pass,
against 1,284 to 1,470 in the runs of docs/flow.md) is not measured.

### The slew code's runs (commit 192f5f4)

The logic bench on commit 192f5f4 (`signoff sim signoff/dataslice.toml logic -j 1`, the models of
tests/cases/zq_model_tt.json and lane_model_tt.json): failures = 0, cases = 84 (83 and the slew
simulation's slew_code), zq_fail_flagged = 5, reset_unknowns = 0, rows logic_failures,
logic_cases, logic_zq_flagged and logic_reset met; 44 simulations, 857 s of wall time and
cpu_s_point 641.1 under a load of 9 to 13 on 8 cores (other work). slew_code: slew_o 3 and ZQ_OVR
0x3000 after reset; with 0 written, slew_o 3 a quarter period after rst_ni fell (before a clock
edge), 3 at each of the reset's four falling edges and 0x3000 read after it; 1, 2, 0 and 3 read
back as 0x15ab, 0x25ab, 0x05ab and 0x35ab with 0xc000 set in the write, each on slew_o one edge
after the register; through the write burst slew_o 2 at all 20 falling edges with ZQ_OVR already
reading 0x1000, then 1; through the read burst 1 at all 20, then 0. The lane case trained at pu 33,
pd 33, Vref 25, delay 14, alignment 13 bits in 288 bursts (33.82 us simulated), its wake 3.23 us
in 30 bursts (1,615 cycles): as on commit 2a7d0e3 (above), so the new field moved no cycle. The
structure: 54 output bits on clk_i from asynchronous-clear or set flops, cleared or set by the
synchroniser, and 56 such flop bits on clk_i in all; the lint: 11 warnings at each width without
the waivers, none left with them, no waiver stale. reset_no_clock: 0 unknown and 0 away from
reset in all four (slew_o at 3).

The new checks on the same tree with ip/rtl/dq_logic_top.sv edited (not committed; `python -m
bench.logic.run --only slew,reset_no_clock,structure`): slew_q loaded in every cycle: slew_code
failed (slew_o 1 and 2 in the write burst, 0 and 1 in the read), reset_no_clock and the
structure passed; slew_q's reset value 0: slew_code and all four of reset_no_clock failed
(2 bits away from reset in each); slew_q with a synchronous set: slew_code failed (slew_o 0 a quarter period after rst_ni fell),
reset_no_clock's power_up (2 bits unknown) and mission (2 away), and the structure's
outputs_async_flops (slew_o from a `$dff`).

The flow's synthesis of commit 192f5f4 (the flow bench's run, docs/flow.md) maps the
two slew flops to DFFASRHQNx1 with SETN on the synchroniser's output and RESETN tied, and the
register block's field to two DFFHQNx1 behind the synchronous set.

### The runs of the repairs of commit 6707842 (the write burst's start, the mission read's settle wait, the chains' rule, Verilator's unknowns, the rename)

Findings of Icarus and Verilator runs on the logic of commit 84b14c7 (ip/rtl the same at commit
eb4553d), repaired at commits 6707842 and bff7d25 (the failures page, "The logic's
repairs of commit 6707842"). "Old logic" below is a copy of commit 6707842's tree with ip/rtl of commit eb4553d, run
with `python -m bench.logic.run --require-models --only lane,tx_phase`; "new logic" the whole
bench at commit 6707842 (`python -m bench.logic.run --require-models` on a copy of its tree), whose
RTL and checks commit bff7d25 keeps (it changes the SDC, the bench's watchers and its printing).

**The write burst's start.** clk_i and clk_tx_i are of one source (clk_i = clk_tx_i / 4, rising
edges together); flow/dq_logic.sdc times the paths between them as synchronous paths (tx_en_q into
tx_start_q, tx_prbs_q into the serialiser), with only the reset input rst_ni into clk_tx_i bounded
to one controller period (its release meets the transmit side's flops with their data at 0).
tx_en is taken at clk_tx_i's falling edge, 250 ps from the edges at which it changes, then passes
three rising edges; rst_ni alone clears the side at once. The tx_phase case (three bursts a phase;
time from tx_en_o's rise to the first nibble, in ps, and the rising edge of clk_tx_i's grid it is
on; time from tx_en_o's fall to the serialiser's reset):

| clk_tx_i's phase against clk_i | new logic: first nibble | new: in reset | old logic: first nibble | old: in reset |
|---|---|---|---|---|
| -240 ps | 1,760 ps, edge 4 | 1,260 ps, edge 3 | 1,760 ps, edge 4 | at once |
| -125 ps | 1,875 ps, edge 4 | 1,375 ps, edge 3 | 1,875 ps, edge 4 | at once |
| -1 ps | 1,999 ps, edge 4 | 1,499 ps, edge 3 | 1,999 ps, edge 4 | at once |
| 0 | 2,000 ps, edge 4 | 1,500 ps, edge 3 | 2,000 ps, edge 4 | at once |
| +1 ps | 2,001 ps, edge 4 | 1,501 ps, edge 3 | 1,501 ps, edge 3 | at once |
| +125 ps | 2,125 ps, edge 4 | 1,625 ps, edge 3 | 1,625 ps, edge 3 | at once |
| +240 ps | 2,240 ps, edge 4 | 1,740 ps, edge 3 | 1,740 ps, edge 3 | at once |
| -260 ps (past the window) | 2,240 ps, edge 5 | 1,740 ps, edge 4 | 1,740 ps, edge 4 | at once |
| +260 ps (past the window) | 1,760 ps, edge 3 | 1,260 ps, edge 2 | 1,760 ps, edge 3 | at once |

The old logic's first nibble moves by one edge (4 UI) between -1 and +1 ps, where in silicon the
synchroniser's first stage resolves either way from burst to burst; the new logic's stays on edge
4 from -240 to +240 ps and moves at +-260 ps, where the falling edge that takes tx_en meets its
change (the case's known answers for the window's ends). At the aligned phase, where every other
case of the bench runs, the first nibble is where it was (2,000 ps), so no figure of the lane case
moved. The flow: the synthesis alone (`make -C $FLOW_HOME -f $FLOW_HOME/Makefile
DESIGN_CONFIG=flow/config.mk DQ_ROOT=. WORK_HOME=WORK NUM_CORES=1 synth` at commit 6707842's RTL,
45.4 CPU s) maps 7,664 cells, tx_start_q to DFFASRHQNx1 behind a clock inverter (259
DFFASRHQNx1, 671 DFFHQNx1). The flow bench on commit 6707842 (`signoff sim signoff/dataslice.toml
flow -j 1`, the layout's figures) missed flow_setup_ss at -0.4415 ns and flow_setup_ff at -0.4137
ns: the recovery check of rst_ni (600 ps of input budget on clk_i) into tx_start_q against
clk_tx_i's falling edge, which the SDC had bounded before through the exception on all of clk_i
into clk_tx_i; hold +0.0329 and +0.0223 ns, no router violation, derate 5 %. With commit
bff7d25's SDC on that run's routed layout (an OpenROAD run of the final database with its SPEF,
the SDC sourced after the tree as flow/post_cts.tcl does): every check met, setup +28.3 ps at the
slow corner (clk2: the deserialiser's nibble count into its last word's flag) and +131.7 ps at the
fast one, hold +30.7 ps and +22.3 ps, tx_start_q's setup from tx_en_o +47.9 ps (slow) and +131.7
ps (fast). The flow bench on commit bff7d25 itself (`signoff sim signoff/dataslice.toml flow -j 1`
on a copy of its tree, the layout's figures): every flow row met, setup +0.0282 ns and hold
+0.0340 ns at the slow corner, setup +0.1299 ns and hold +0.0219 ns at the fast, 0 router
violations, derate 5 %; the worst setup at ss on clk2 (the deserialiser's nibble count into its
last word's flag, +28.2 ps, as the STA above), tx_start_q's setup from tx_en_o +47.2 ps at ss, the
asynchronous group's worst +188.9 ps (ss); 7,741 cells without fill and tap cells, 930
sequential, 261 tie cells, 461 timing-repair buffers, a design area of 981.0 um^2 (the run of
commit 2a7d0e3: 7,703, 920, 259, 421 and 987.0, docs above); cpu_s_point 2,858.2 (47.6 CPU minutes,
1,854 s of wall time at four threads under a load of about 12).

**The mission read's settle wait.** The top's settle count: rx_en_o rises for rd_req_i only once
ReadSettleCycles = 21 cycles (42 ns) separate it from the last change of vref_o or delay_o. The
settle watch (every rise of rx_en_o at least 1.5 times the DAC's settling for the Vref step,
21.45 or 41.1 ns, from the last change of either code) replaces the 325 ps check. mission_settle
(READ_OVR 32 Vref codes away with CTRL.ovr_read, rd_req_i one cycle after vref_o moved, then
back): new logic 21 and 21 cycles (42,000 ps each); the least time from a code change to rx_en_o's
rise over the lane simulation 22,000 ps after steps of up to 4 codes and 42,000 ps after larger
ones, no breach. Old logic: 1 and 1 cycles, and codes_idle's three breaches: those two reads
(2,000 ps after a 32-code step) and the registers case's read, 26,000 ps after the self-test map's
end moved Vref 35 codes back to the trained code. Two mutants of the new logic (copies of commit
6707842's tree, `--only lane`): ReadSettleCycles = 1 fails mission_settle and codes_idle with
the old logic's three breaches; the sequencer's BurstSettleLongCycles = 18 (one cycle short)
fails train and codes_idle, 39 breaches of 40,000 ps after steps of 30 to 40 codes.

**The chains' rule.** structure's sync_first_stages: the first stage of rst_sync_q, rst_rx_sync_q
and the sequencer's done_sync_q, and tx_start_q and rst_tx_sync_q[0], each read by the next stage
alone: 5 stages, none read off its chain, on the new logic. The planted slip
tests/cases/rtl/tx_ready_reads_stage0.patch (tx_word_ready_o's flop reading rst_tx_sync_q[0]),
applied by tests/test_logic_outputs.py to a copy of ip/rtl: the rule fails ("rst_tx_sync_q[0]
also feeds ..."), the output rules and the lint at width 16 pass.

**Verilator's unknowns.** New runs, each equal to its Icarus case (the new logic's bench):
verilator_zq_low_seed1 (ZQ failure why 1 after 588 cycles), verilator_zq_high_seed2 (why 1, 30
cycles), verilator_cmp_stuck_1_seed3 and verilator_cmp_stuck_0_seed4 (why 3), verilator_strobe_dead_seed1
(alignment time-out after one burst, 1,485 cycles), on seeds 3 and 4 after the training the 8 x 8
map (64 points), the wake (Vref 25, delay 14, alignment 13, 30 bursts, 1,615 cycles) and the
drifted wake (ZQ failure why 1, codes 0, 300 cycles), and zq_cal's four tracking cases in its own
build (codes, flags, cycles and every step of the walks). No difference from Icarus on any.

**The rename.** The sequencer's tpu_q, tpd_q, tvref_q and tdelay_q (the trained codes) are
pu_trained_q, pd_trained_q, vref_trained_q and delay_trained_q, the top's t_pu .. t_align
trained_pu .. trained_align; tpd is free for the termination pull-down code. Nothing outside
ip/rtl named them (the flow's scripts, the SDC, the benches and the docs searched).

**Cost.** The logic bench before and after, side by side on one machine under a load of about 12
on 8 cores (other work and the flow bench), each on a copy of its commit's tree (`/usr/bin/time -v
python -m bench.logic.run --require-models`): commit eb4553d failures = 0, cases = 84,
zq_fail_flagged = 5, reset_unknowns = 0, 44 simulations, cpu_s_point 613.4 (GNU time: 602.1 s user,
11.7 s system), 1,211 s of wall time; commit bff7d25 failures = 0, cases = 102 (tx_start_phase,
mission_settle, sync_first_stages, 15 cases of the new Verilator runs), zq_fail_flagged = 5,
reset_unknowns = 0, 54 simulations, cpu_s_point 730.3 (714.2 s user, 16.5 s system), 1,413 s of
wall time: 116.9 CPU s more (+19 %). By simulation at commit bff7d25 (the bench's own figure,
build included): tx_phase 13.4 CPU s, the five Verilator failure cases 11.7 to 14.5 s each (63.1
s), zq_cal's Verilator build and its four runs 36.6 s, verilator_seed3 and 4 (with the map, the
wake and the drifted wake) 48.2 and 43.9 s; the comparator's and the burst watch's waits for their
enables' edges save about 4 % of a top simulation (lane and verilator_seed1 side by side at
commits 6707842 and with that change: 232.1 and 222.7 CPU s, the lane case's results identical).
No device evaluation: the bench runs no ngspice (0 device-iterations). The wall times here are
twice the 558 s of commit eb4553d's `signoff sim signoff/dataslice.toml logic -j 1` under a load
of about 10 (cpu_s_point 442.6), and commit 6707842's own run that way stopped at the bench's
20-minute time-out under a load of about 15 after verilator_seed2 (its next run, the whole bench
outside signoff, took 1,550 s and 789.2 CPU s): on a loaded machine the bench is near its
time-out before and after this change, and on a slower one the 20 minutes may not hold it (not
measured there).

## Commands

    python -m bench.logic.run                       # the logic bench (figures as name = number)
    make logic                                      # the same
    signoff sim signoff/dataslice.toml logic --corner tt -j 1
    .venv/bin/python -m pytest -q tests/test_logic_bench.py
    python -c "from bench.logic.train import train; ..."   # from the model and lane benches

## Known limits

- The receive side relies on clk2 being quiet while rx_en = 0 (rx_demux and strobe_delay held by
  en = rx_en); the benches gate clk2 so, and do not model clk2 running through rx_en's fall. A start
  that drops a burst lowers rx_en while the DRAM's strobe still runs: tb_top stops clk2 at the
  first nibble after rx_en falls; the analog side of a strobe cut mid-burst (a runt clk2 edge at
  en's fall) is not simulated, and the receive side is in reset then.
- The alignment step needs the training burst's start within the first 112 bits of the
  deserialiser's stream, and the burst's last bit within the strobe's burst with one clk2 edge after
  the nibble that holds it (the lane model's stream: 148 bits, 37 nibbles, at 12 or 13 bits of lead;
  144 bits at delay codes 62 and 63, where that edge is the stream's last).
- The register layout assumes 6-bit codes.
- The write burst's start needs clk_i and clk_tx_i from one source, clk_i = clk_tx_i / 4 with
  their rising edges together: the start's flop takes tx_en at the falling edge of clk_tx_i half a
  clk_tx_i period after clk_i's edge, so the first nibble keeps its edge for phases up to 250 ps
  either way in the RTL (the tx_phase case: at 260 ps it moves by one edge), less in silicon by the
  path's delay and setup, which the flow checks at the aligned phase only; clocks with no such
  relation would need a synchroniser there, and the write's latency would move by a clk_tx_i cycle
  from burst to burst near one phase (the old logic's fault). The transmit side now stops three
  rising edges of clk_tx_i (1.5 to 1.75 ns) after the falling edge that takes tx_en low, where
  before tx_en low cleared it at once; tx_en_o disables the driver at the clk_i edge itself.
- A mission read waits ReadSettleCycles = 21 cycles of clk_i after any change of vref_o or
  delay_o, the full-scale figure even for a small Vref step or a delay-only change (the
  sequencer's own bursts use the short wait for steps of up to 4 codes).
- With rst_ni low and no clock running, reg_rdata_o (the register bus's combinational read of the
  register file, whose flops keep the synchronous reset) is unknown until clk_i's second edge in
  reset; every other output is known at once (reset_no_clock). The asynchronous clears make rst_ni
  a signal that must not glitch: a pulse on it clears the driver's codes and enables at once.
- The checker compares the whole burst at the alignment in use, so the map and the centring see
  one framing only: a delay code whose framing differs fails (the model bench's map counts the
  points that pass in the Python map at another framing).
- The refinement's coarse steps (4 codes) may step over a failing hole in a passing run narrower
  than a step, next to its edge, and then find an edge beyond it (read centring, step 3); the
  one-code walk it replaced would have stopped at the hole. The warm start's time still grows with
  the eye's width, by one burst for every 4 codes of each run.
- A warm start whose trained point fails searches up to 48 points within 12 codes of it before it
  runs the cold centring (the 256-point map): the region moved by more than that (and the trained
  point failing) still takes the cold path's time, about 24 us on the tt case model.
- The tracking ZQ calibration follows a drift a code a step; a large drift (the out-of-range
  cases walk to an end of the range) takes up to 63 steps of 9 cycles a pass.
