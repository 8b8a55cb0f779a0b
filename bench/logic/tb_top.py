"""cocotb bench of dq_logic_top around the models: training, the data path's loop-back, failures.

The bench stands for the slice's analog side and the DRAM, through the models only:
  - ZQ comparator: at each falling edge of clk_i, while zq_cmp_en_o = 1, zq_cmp_i takes
    zq.cmp(zq_sel_pd_o, zq_pu_o, zq_pd_o) (or the case's stuck level);
  - read bursts: STROBE_LATENCY_PS after rx_en_o rises, the stream lane.read_stream(vref_o, delay_o,
    sent) is handed over four bits a clk2 cycle (q_i set while clk2 is low, taken at its rising
    edge), and clk2 stops after the stream's last whole nibble, as the strobe does, or at the
    first nibble after rx_en_o falls (a start that drops a burst: rx_demux is held by rx_en).
    `sent` is the DRAM's read training burst, PRBS7 of 127 bits from seed 0x7F, or, after a write
    burst, what the DRAM's sampler decided (lane.write_stream of the bits the serialiser sent): a
    DRAM loop-back;
  - write bursts: d_o is taken at each falling edge of clk_tx_i while the serialiser runs.
Nothing the bench records is handed back to the logic: the alignment, the codes and the centre are
the RTL's own. The bench only judges them against the models.

Case JSON (env LOGIC_CASE): zq, lane (model specs), r_zq (ohm or None), stuck (None, 0, 1),
strobe_dead (bool: no clk2 at all), expect (a dict, see the tests), out (result JSON).
Tests (run in this order in one simulation, state carried from one to the next):
  train           training ends as expected (trained; or failed at the expected step and flag)
  zq_codes        ZQ codes within one of the model's best (pull-up against R_zq, pull-down against
                  the calibrated pull-up's resistance)
  read_centre     the trained (Vref, delay) inside the model's passing region (zero model errors)
  serialiser_prbs the serialiser's first bits after tx_en are PRBS7 from seed 0x7F, bit for bit
  error_map       the self-test map over an 8 x 8 grid after training: each point's bit and error
                  counts equal those of the checker's reference (bench/logic/refcheck.py: all 127
                  bits of the burst) on the stream the bench handed over, zero-error points agree
                  with the model
  registers       trained codes readable; the ZQ, read and alignment overrides in force
  quasi_static    READ_OVR, ALIGN_OVR and CTRL.tx_prbs written during a burst take effect after
                  it: the read's words keep the framing of its start and the codes hold until
                  rx_en falls; the write burst stays PRBS7 with tx_prbs cleared during it
  driver_codes_hold  the driver's and termination's codes hold through bursts: ZQ_OVR and
                  CTRL.ovr_zq written during a write burst reach pu_o, pd_o and tpu_o once
                  tx_en_o has fallen, and CTRL with ovr_zq cleared written during a read burst
                  returns them to the trained codes once rx_en_o has fallen
  slew_code       (its own simulation, untrained) the driver's slew code, ZQ_OVR bits 13:12 and
                  slew_o: 3 and ZQ_OVR reading 3 << 12 after the bench's reset; with 0 written,
                  rst_ni low sets slew_o to 3 at once with no clock edge, through the reset and
                  after it, and the register reads 3 again; each code 1, 2, 0, 3 written with the
                  pull-up and pull-down fields and the unused bits 15:14 set reads back as
                  written (bits 15:14 as 0) and reaches slew_o one edge after the register, and
                  a CTRL write leaves it; the code written during a write burst (2 to 1) and
                  during a read burst (1 to 0) reads back at once but reaches slew_o only once
                  the burst's enable has fallen, slew_o the same at every falling edge of clk_i
                  from the burst's start
  map_align_wrap  the self-test map with the read override and ALIGN_OVR = 3977 (a first word that
                  would end past the stream index's range) and a grid step of 2^7 (clamped to 2^6,
                  one point): the map must end within MAP_WRAP_CYCLES, flagged as a time-out
  map_point_timeout  the self-test map with a host that never acknowledges its first point: it
                  ends flagged as a time-out MAP_POINT_TIMEOUT_CYCLES after the point began, and
                  the sequencer returns to its trained rest
  wake            a warm start (CTRL.warm) from the trained state: trained again, ZQ codes as
                  before, the centre error-free on the model; its simulated time is the wake time
  wake_moved      a warm start after the passing region moved (the model's codes shifted until
                  the trained point fails): trained again at a point with no model errors
  map_restart     a map start during a self-test map (4 x 4 points, RESTART_MAP_STEP_LOG2), in
                  the third point's burst with the strobe running: rx_en falls within
                  RESTART_RX_EN_CYCLES, the map begins anew and ends mapped (16 points from the
                  grid's first, each count equal to the reference checker's on its own burst, no
                  time-out) and the sequencer returns to its trained rest
  map_in_training a map start during a cold training's centring burst: the training ends (rx_en
                  low within RESTART_RX_EN_CYCLES, read_centre dropped), the map runs and ends
                  mapped (16 points, each equal to the reference at the alignment the sequencer
                  holds), and the sequencer rests idle (not trained, not done, not failed)
  train_restart   a training start during a map's burst (the map dropped: not busy, not done), a
                  start again in its ZQ step (the replica's codes back to the level check's, and
                  the ZQ step as long as a whole calibration's), and again in a centring burst:
                  the training from the last start ends trained with the codes of the train test
                  (pu, pd, tpu, Vref, delay, alignment) through the same bursts (step, codes and
                  errors of each)
  centre_retry    (its own simulation) the strobe dies during read centring: a flagged centring
                  time-out; with the strobe back, a new start trains again from the beginning
                  (the same bursts as the first attempt up to the death) and ends trained
  wake_zq_drift   a warm start after the ZQ resistor drifted below the range (the case's
                  r_zq_drift, else half the all-on pull-up resistance): the tracking calibration
                  ends in a flagged ZQ failure (fail_why 1 or 2) with the driver's codes at 0
  mission_settle  a mission read asked for one cycle after the read codes moved (READ_OVR 32
                  Vref codes away with CTRL.ovr_read, and back): rx_en_o rises
                  MISSION_SETTLE_CYCLES cycles after the change, at least settle_need_ps of a
                  full-scale step
  tx_start_phase  (its own simulation, untrained) write bursts from the PRBS7 generator at
                  phases of clk_tx_i against clk_i on both sides of coincidence (TX_PHASES_PS):
                  the first nibble leaves d_o at the same rising edge of clk_tx_i
                  (TX_FIRST_EDGE, counted on clk_tx_i's grid from the clk_i edge that raised
                  tx_en_o) in every burst at every phase, and the transmit side is in reset
                  TX_STOP_EDGE edges after the one that lowered tx_en_o; past a quarter of
                  clk_i's period either way (TX_PHASES_OUT_PS) one edge later or earlier, where
                  the start's falling-edge flop meets tx_en's change (known answers of where the
                  window ends)
  codes_idle      (last) over the whole simulation the read codes changed only while rx_en was
                  low and the strobe idle, and each rise of rx_en_o came settle_need_ps or more
                  after the last change of either code (the train test checks the same over the
                  training)
  lane_loopback   write burst through lane.write_stream, read back through lane.read_stream at the
                  trained codes, deserialised with the trained alignment: every word equal to the
                  bits sent (a mission read: the checker runs on training and map bursts only)
Alignments: the RTL counts its stream from the demux's second nibble of a burst (its clk2 reset
synchroniser takes the first, RX_LEAD_BITS), so the bench's align_bits (the demux stream's index of
the burst's first bit, as the models and the lane bench count it) is the RTL's ALIGN register plus
RX_LEAD_BITS; rtl_align is the register's own value.
"""
from __future__ import annotations

import copy
import json
import pickle
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, First, ReadOnly, RisingEdge, Timer

from bench.logic.models import load_lane, load_zq
from bench.logic.sim import read_case
from model.prbs import prbs7

CLK_PS = 2000            # controller (word) clock, 500 MHz
CLK_TX_PS = 500          # 2 GHz
CLK2_PS = 500            # clk2, 2 GHz
STROBE_LATENCY_PS = 3000 # from rx_en rising to the first clk2 edge (the DRAM's read latency)
MAX_TRAIN_CYCLES = 1_000_000
N_READ = 127
SEED_READ = 0x7F
STEP_NAMES = {0: "", 1: "zq", 2: "read alignment", 3: "read centring", 4: "read re-alignment",
              5: "read check"}

ADDR_CTRL, ADDR_STATUS, ADDR_ZQ, ADDR_ZQ_OVR, ADDR_READ, ADDR_ALIGN = 0, 1, 2, 3, 4, 6
ADDR_INIT, ADDR_MAP_POINT, ADDR_MAP_ERRS, ADDR_MAP_BITS = 12, 13, 14, 15
MAP_STEP_LOG2 = 3        # the self-test map's grid in the bench: every 8th code, 8 x 8 points
RX_LEAD_BITS = 4         # demux bits before the RTL's stream index 0 (dq_logic_top, clk2 reset)
MAP_WRAP_CYCLES = 20000  # map_align_wrap: cycles of clk_i within which the map must end
MAP_POINT_TIMEOUT_CYCLES = 16384  # dq_logic_top's MapPointTimeoutCycles (default)
# The read codes' settling, judged at each rise of rx_en_o (every burst, training's and the
# host's): the time from the last change of vref_o or delay_o must cover the Vref DAC's settling to
# 1 mV at ss, 14.3 ns after a step of up to four codes and 27.4 ns after a full-scale step (the
# vref_dac block bench, `signoff sim bench/blocks/blocks.toml blk_vref_dac --corner ss --at
# cwire=0.30e-15 -j 1` at commit 3e0fb56, the schematic's figures: sequencer.sv's header), with a
# margin of 1.5; the step is Vref's move from the previous burst's code. The strobe delay line's
# decoder (about 300 ps at ss) is far inside either. The count is the logic's own: the DRAM's read
# latency (STROBE_LATENCY_PS) is not counted on.
DAC_SETTLE_STEP_NS = 14.3      # a step of up to SETTLE_STEP_CODES codes
DAC_SETTLE_FULL_NS = 27.4      # a larger step (full scale)
SETTLE_STEP_CODES = 4
SETTLE_MARGIN = 1.5
MISSION_SETTLE_CYCLES = 21     # dq_logic_top's ReadSettleCycles (default): a mission read's wait
RESTART_MAP_STEP_LOG2 = 4  # the restart cases' maps: every 16th code, 4 x 4 points
RESTART_RX_EN_CYCLES = 3   # a start ends the burst in flight: rx_en_o low within these falling
                           # edges of clk_i after the register write (the register, the sequencer's
                           # drop, the top's rx_en flop)
RESTART_WAIT_CYCLES = 40000  # bound on each wait of the restart cases (a 16-point map, a step)
HOLD_CHECK_CYCLES = 16     # driver_codes_hold: falling edges of clk_i watched after the register
                           # writes in a burst, before the burst is ended
HOLD_AFTER_CYCLES = 3      # ... and after its enable fell: the code register loads once the
                           # enable has been low a cycle
TX_PHASES_PS = (-240, -125, -1, 0, 1, 125, 240)  # tx_start_phase: clk_tx_i's rising edges this
                           # late against clk_i's (within the window the start's flop allows)
TX_PHASES_OUT_PS = (-260, 260)  # ... and past the window's ends (known answers, below)
TX_BURSTS_A_PHASE = 3
TX_FIRST_EDGE = 4          # the first nibble on d_o at this rising edge of clk_tx_i's grid after
                           # the clk_i edge that raises tx_en_o (the start's falling-edge flop, its
                           # three stages, the serialiser's output register)
TX_STOP_EDGE = 3           # the serialiser in reset at this edge after the one lowering tx_en_o
TX_FIRST_NIBBLE = 0xF      # PRBS7 from 0x7F: bits 1111 first
SLEW_LSB = 12              # ZQ_OVR's slew field, bits 13:12
SLEW_RESET = 3             # its reset value and slew_o's: the fastest edges, the lane's setting


def settle_need_ps(step_codes: int) -> int:
    """The least time (ps) from a read code's change to rx_en_o's rise for a Vref step of
    step_codes codes from the previous burst's: the margin times the DAC's settling at ss."""
    step = abs(int(step_codes))
    ns = DAC_SETTLE_STEP_NS if step <= SETTLE_STEP_CODES else DAC_SETTLE_FULL_NS
    return int(round(SETTLE_MARGIN * ns * 1000))


def load_model(spec: dict, loader):
    """A model from a pickle (train() passes objects) or from a spec of parameters."""
    if "pickle" in spec:
        return pickle.loads(Path(spec["pickle"]).read_bytes())
    return loader(spec)


class Bench:
    """One simulation's view of the slice: the models, the clocks and the record of bursts."""

    def __init__(self, dut, case: dict):
        self.dut = dut
        self.case = case
        self.zq = copy.deepcopy(load_model(case["zq"], load_zq))
        if case.get("r_zq") is not None:
            self.zq.r_zq = float(case["r_zq"])
        self.lane = load_model(case["lane"], load_lane)
        self.width = len(dut.rx_word_o)
        self.stuck = case.get("stuck")
        self.strobe_dead = bool(case.get("strobe_dead", False))
        # centre_retry: clk2 stops after this many bursts of the centring step (None: never)
        self.die_after = case.get("strobe_die_centre_after")
        self.centre_bursts = 0
        self.read_sent = prbs7(N_READ, SEED_READ)
        self.dram = None                 # what the DRAM stored from a write burst
        self.bursts = []                 # per read burst: vref, delay, nibbles, busy
        self.trace = []                  # (step, vref, delay, errors, ns) at each training burst's end
        self.words = []                  # (edge, idx, word) of mission read bursts
        self.latency = None              # clk2 cycles, word 0 of the last training check burst
        self.res = {}
        # The read codes change only while the strobe is idle, and settle before rx_en_o rises:
        # (ps, what) of each breach
        self.strobe_running = False
        self.delay_at = -10 ** 12       # ps, the delay code's last change
        self.vref_at = -10 ** 12        # ps, the Vref code's last change
        self.vref_burst = 0             # the Vref code at the last rise of rx_en_o (reset: 0)
        self.rise_at = None             # ps, rx_en_o's last rise
        self.settle_min = {}            # Vref step class -> the least time (ps) seen, code to rx_en
        self.code_faults = []

    def resume(self):
        """Clocks and the bench's processes; cocotb ends them with each test, the design keeps
        its state, so every test starts them again."""
        d = self.dut
        Clock(d.clk_i, CLK_PS, unit="ps").start()
        self.clk_tx = Clock(d.clk_tx_i, CLK_TX_PS, unit="ps")
        self.clk_tx.start()
        self.cmp_task = cocotb.start_soon(self.comparator())
        cocotb.start_soon(self.strobe())
        cocotb.start_soon(self.burst_watch())
        cocotb.start_soon(self.code_watch(self.dut.delay_o, "delay"))
        cocotb.start_soon(self.code_watch(self.dut.vref_o, "vref"))
        cocotb.start_soon(self.settle_watch())

    async def code_watch(self, sig, name: str):
        """Every change of a read code: while rx_en is low and the strobe idle, else a breach."""
        d = self.dut
        while True:
            await sig.value_change
            t = int(cocotb.utils.get_sim_time(unit="ps"))
            if name == "delay":
                self.delay_at = t
            else:
                self.vref_at = t
            if int(d.rx_en_o.value) or self.strobe_running:
                self.code_faults.append((int(t), f"{name} code changed to {sig.value} while "
                                         f"rx_en {d.rx_en_o.value}, strobe running "
                                         f"{self.strobe_running}"))

    async def settle_watch(self):
        """At each rise of rx_en_o: the time since the last change of either read code against
        settle_need_ps of the Vref step from the previous burst's code; a shorter one is a
        breach."""
        d = self.dut
        while True:
            await RisingEdge(d.rx_en_o)
            t = int(cocotb.utils.get_sim_time(unit="ps"))
            self.rise_at = t
            vref = int(d.vref_o.value)
            step = abs(vref - self.vref_burst)
            self.vref_burst = vref
            gap = t - max(self.vref_at, self.delay_at)
            need = settle_need_ps(step)
            cls = "step" if step <= SETTLE_STEP_CODES else "full"
            self.settle_min[cls] = min(self.settle_min.get(cls, gap), gap)
            if gap < need:
                self.code_faults.append((t, f"rx_en_o rose {gap} ps after a read code's change, "
                                         f"{need} ps needed after a Vref step of {step} codes"))

    async def start(self):
        d = self.dut
        self.resume()
        d.clk_rx_i.value = 0
        d.rst_ni.value = 0
        for name in ("reg_addr_i", "reg_wr_i", "reg_wdata_i", "zq_cmp_i", "wr_req_i",
                     "tx_word_i", "rd_req_i", "q_i"):
            getattr(d, name).value = 0
        await ClockCycles(d.clk_i, 4)
        d.rst_ni.value = 1
        await ClockCycles(d.clk_i, 2)

    async def comparator(self):
        """At each falling edge of clk_i while zq_cmp_en_o is 1, the model's level on zq_cmp_i.
        While the enable is low it waits for its rise (a flop of clk_i: it changes at rising
        edges only), so that it takes no callback a cycle outside ZQ calibration."""
        d = self.dut
        while True:
            if str(d.zq_cmp_en_o.value) != "1":
                await RisingEdge(d.zq_cmp_en_o)
            await FallingEdge(d.clk_i)
            if int(d.zq_cmp_en_o.value):
                if self.stuck is None:
                    c = self.zq.cmp(int(d.zq_sel_pd_o.value), int(d.zq_pu_o.value),
                                    int(d.zq_pd_o.value))
                else:
                    c = int(self.stuck)
                d.zq_cmp_i.value = int(c)

    async def strobe(self):
        d = self.dut
        while True:
            await RisingEdge(d.rx_en_o)
            await Timer(STROBE_LATENCY_PS, unit="ps")
            if not int(d.rx_en_o.value):
                continue
            vref, delay = int(d.vref_o.value), int(d.delay_o.value)
            training = bool(int(d.u_seq.busy_o.value))
            mapping = bool(int(d.u_seq.map_busy_o.value))
            sent = self.read_sent if (training or mapping or self.dram is None) else self.dram
            stream = np.asarray(self.lane.read_stream(vref, delay, sent), dtype=np.int64)
            n_nib = len(stream) // 4
            rec = {"vref": vref, "delay": delay, "training": training, "nibbles": n_nib,
                   "stream": [int(x) for x in stream[:4 * n_nib]], "valid_edges": {}}
            self.bursts.append(rec)
            if self.strobe_dead:
                continue
            if training and int(d.u_seq.step_o.value) == 3:
                self.centre_bursts += 1
                if self.die_after is not None and self.centre_bursts > int(self.die_after):
                    continue
            self.strobe_running = True
            for k in range(n_nib):
                if not int(d.rx_en_o.value):
                    # rx_en fell during the burst (a start dropped it): rx_demux and the strobe
                    # delay line are held by rx_en, so clk2 stops
                    rec["cut_at_nibble"] = k
                    break
                nib = stream[4 * k:4 * k + 4]
                d.q_i.value = int(nib[0] | (nib[1] << 1) | (nib[2] << 2) | (nib[3] << 3))
                await Timer(CLK2_PS // 2, unit="ps")
                d.clk_rx_i.value = 1           # rising edge k takes nibble k
                await Timer(CLK2_PS // 2, unit="ps")
                d.clk_rx_i.value = 0
                if int(d.rx_valid_o.value):
                    idx = int(d.rx_word_idx_o.value)
                    rec["valid_edges"].setdefault(idx, k)
                    if not training and not mapping:
                        self.words.append((k, idx, int(d.rx_word_o.value)))
            self.strobe_running = False
            # The word made at the last edge is on word_o for one more (absent) clk2 cycle only.

    async def burst_watch(self):
        """Each burst's end: at the clk_i edge that raises burst_ack_o (a flop's one-cycle pulse),
        the codes and the burst's errors, read once that edge has settled."""
        d = self.dut
        while True:
            await RisingEdge(d.burst_ack_o)
            await ReadOnly()
            if int(d.burst_ack_o.value):
                step = STEP_NAMES.get(int(d.u_seq.step_o.value), "?")
                if int(d.u_seq.map_busy_o.value):
                    step = "self-test map"
                self.trace.append((step, int(d.vref_o.value), int(d.delay_o.value),
                                   int(d.u_seq.last_errs_o.value),
                                   float(cocotb.utils.get_sim_time(unit="ns"))))

    async def reg_write(self, addr: int, data: int):
        d = self.dut
        await FallingEdge(d.clk_i)
        d.reg_addr_i.value = addr
        d.reg_wdata_i.value = data
        d.reg_wr_i.value = 1
        await FallingEdge(d.clk_i)
        d.reg_wr_i.value = 0

    async def reg_read(self, addr: int) -> int:
        d = self.dut
        await FallingEdge(d.clk_i)
        d.reg_addr_i.value = addr
        await Timer(1, unit="ps")
        return int(d.reg_rdata_o.value)


async def get_bench(dut) -> Bench:
    """The simulation's one Bench (made and started by the first test)."""
    global _BENCH
    if _BENCH is None:
        _BENCH = Bench(dut, read_case())
        await _BENCH.start()
    else:
        _BENCH.resume()
    return _BENCH


_BENCH = None


def save(b: Bench):
    b.res["trace"] = b.trace
    b.res["bursts"] = len(b.bursts)
    Path(b.case["out"]).write_text(json.dumps(b.res))


async def run_training(b: Bench, ctrl: int) -> dict:
    """Start training with CTRL = ctrl, wait for its end, read the results back."""
    d = b.dut
    n_bursts = len(b.bursts)
    t0 = cocotb.utils.get_sim_time(unit="ns")
    await b.reg_write(ADDR_CTRL, ctrl)
    cycles = 0
    while True:
        await FallingEdge(d.clk_i)
        cycles += 1
        if int(d.trained_o.value) or int(d.fail_o.value):
            break
        if cycles > MAX_TRAIN_CYCLES:
            raise AssertionError(f"training did not end within {MAX_TRAIN_CYCLES} cycles")
    t1 = cocotb.utils.get_sim_time(unit="ns")
    status = await b.reg_read(ADDR_STATUS)
    zq = await b.reg_read(ADDR_ZQ)
    rd = await b.reg_read(ADDR_READ)
    al = await b.reg_read(ADDR_ALIGN)
    cw = len(d.pu_o)
    mask = (1 << cw) - 1
    res = {
        "trained": int(d.trained_o.value), "fail": (status >> 2) & 1,
        "fail_step_code": (status >> 3) & 7, "timeout": (status >> 6) & 1,
        "zq_fail_why": (status >> 7) & 7, "zq_fail": (status >> 10) & 1,
        "pu": zq & mask, "pd": (zq >> cw) & mask, "tpu": int(d.tpu_o.value),
        "vref": rd & mask, "delay": (rd >> cw) & mask, "align_bits": al + RX_LEAD_BITS,
        "rtl_align": al,
        "train_cycles": cycles, "train_ns": float(t1 - t0), "t0_ns": float(t0), "width": b.width,
    }
    res["fail_step"] = STEP_NAMES.get(res["fail_step_code"], "?") + \
        (" time-out" if res["timeout"] else "")
    res["train_bursts"] = len(b.bursts) - n_bursts
    # Deserialiser latency, from the training's last (check) burst: clk2 cycles from the rising
    # edge that takes the nibble holding word 0's first bit to the rising edge at which a clk2 flop
    # can take word 0 from word_o (the edge after the one that made it).
    checks = [r for r in b.bursts if r["training"]]
    if res["trained"] and checks and 0 in checks[-1]["valid_edges"]:
        k_made = checks[-1]["valid_edges"][0]
        res["deser_latency_cycles"] = k_made + 1 - (res["align_bits"] // 4)
    else:
        res["deser_latency_cycles"] = -1
    return res


@cocotb.test()
async def train(dut):
    b = await get_bench(dut)
    res = await run_training(b, 1)
    b.res.update(res)
    save(b)
    exp = b.case["expect"]
    b.res["code_faults"] = b.code_faults[:10]
    b.res["train_settle_min_ps"] = dict(b.settle_min)
    save(b)
    assert not b.code_faults, (f"read codes changed with the strobe running or rx_en rose before "
                               f"they settled: {b.code_faults[:5]}")
    if exp.get("trained", True):
        assert res["trained"] == 1, f"training failed at step '{res['fail_step']}': {res}"
    else:
        assert res["trained"] == 0 and res["fail"] == 1, f"training did not flag a failure: {res}"
        assert res["fail_step_code"] == exp["fail_step_code"], \
            f"failed at step {res['fail_step_code']}, expected {exp['fail_step_code']}: {res}"
        if "zq_fail_why" in exp:
            assert res["zq_fail"] == 1 and res["zq_fail_why"] in exp["zq_fail_why"], \
                f"ZQ fail_why {res['zq_fail_why']}, expected one of {exp['zq_fail_why']}"
        if "timeout" in exp:
            assert res["timeout"] == exp["timeout"], f"time-out flag {res['timeout']}"
        assert res["pu"] == 0 and res["pd"] == 0 or res["fail_step_code"] != 1, \
            f"a failed ZQ calibration left codes {res['pu']}, {res['pd']} on the driver"


def best_code(r, target: float) -> int:
    r = np.asarray(r, dtype=float)
    return int(np.argmin(np.abs(np.where(np.isinf(r), 1e30, r) - target)))


@cocotb.test()
async def zq_codes(dut):
    b = await get_bench(dut)
    r = b.res
    best_pu = best_code(b.zq.r_pu, b.zq.r_zq)
    best_pd = best_code(b.zq.r_pd, float(b.zq.r_pu[r["pu"]]))
    r.update({"best_pu": best_pu, "best_pd": best_pd})
    save(b)
    assert r["trained"] == 1, "no trained codes"
    assert abs(r["pu"] - best_pu) <= 1, f"pull-up code {r['pu']}, model's best {best_pu}"
    assert abs(r["pd"] - best_pd) <= 1, f"pull-down code {r['pd']}, model's best {best_pd}"
    assert r["tpu"] == r["pu"], "termination code differs from the pull-up code"


@cocotb.test()
async def read_centre(dut):
    b = await get_bench(dut)
    r = b.res
    assert r["trained"] == 1, "no trained codes"
    v, dly = r["vref"], r["delay"]
    sent = b.read_sent
    errs = int(b.lane.read_errors(v, dly, sent))
    # The model's passing run through the centre along each axis (for the report).
    def run(axis: int) -> tuple[int, int]:
        lo = hi = v if axis == 0 else dly
        while hi < 63 and b.lane.read_errors(*((hi + 1, dly) if axis == 0 else (v, hi + 1)),
                                             sent) == 0:
            hi += 1
        while lo > 0 and b.lane.read_errors(*((lo - 1, dly) if axis == 0 else (v, lo - 1)),
                                            sent) == 0:
            lo -= 1
        return lo, hi
    r["model_errors_at_centre"] = errs
    if errs == 0:
        r["model_vref_run"] = run(0)
        r["model_delay_run"] = run(1)
    r["model_offset_bits"] = int(b.lane.read_offset_bits(dly))
    save(b)
    assert errs == 0, f"the trained point ({v}, {dly}) has {errs} errors on the model"
    assert r["align_bits"] == r["model_offset_bits"], \
        f"alignment {r['align_bits']} differs from the model's offset {r['model_offset_bits']}"


@cocotb.test()
async def serialiser_prbs(dut):
    b = await get_bench(dut)
    d = b.dut
    w = b.width
    n_nib = (N_READ + 2 * w) // 4 + 1
    await b.reg_write(ADDR_CTRL, 1 << 3)                    # tx_prbs
    await FallingEdge(d.clk_i)
    d.wr_req_i.value = 1
    bits, running, ready_bad = [], 0, 0
    for _ in range(100000):
        await FallingEdge(d.clk_tx_i)
        # tx_word_ready_o (a flop) is high in exactly the cycles in which the serialiser, out of
        # reset, takes its word
        if int(d.tx_word_ready_o.value) != (int(d.u_ser.word_ready_o.value) and
                                            int(d.u_ser.rst_ni.value)):
            ready_bad += 1
        if not int(d.u_ser.rst_ni.value):
            continue
        running += 1
        if running == 1:                                    # its first edge has not come yet
            continue
        v = int(d.d_o.value)
        bits += [(v >> i) & 1 for i in range(4)]
        if len(bits) >= 4 * n_nib:
            break
    await FallingEdge(d.clk_i)
    d.wr_req_i.value = 0
    assert ready_bad == 0, f"tx_word_ready_o off the serialiser's word cycles {ready_bad} times"
    want = prbs7(len(bits), SEED_READ)
    n_bad = sum(1 for a, c in zip(bits, want) if a != c)
    b.res["tx_bits"] = len(bits)
    b.res["tx_bit_errors"] = n_bad
    b.tx_sent = bits[:N_READ]
    save(b)
    assert len(bits) >= 4 * n_nib, "the serialiser did not run"
    assert n_bad == 0, f"{n_bad} of {len(bits)} serialised bits differ from PRBS7"


@cocotb.test()
async def lane_loopback(dut):
    b = await get_bench(dut)
    d = b.dut
    w = b.width
    assert b.res.get("trained") == 1, "no trained codes"
    sent = getattr(b, "tx_sent", None)
    assert sent is not None and len(sent) == N_READ, "no write burst from the serialiser"
    dram = np.asarray(b.lane.write_stream(sent), dtype=np.int64)
    wr_errs = int(np.sum(dram != np.asarray(sent)))
    b.dram = [int(x) for x in dram]
    b.words = []
    n_before = len(b.bursts)
    await FallingEdge(d.clk_i)
    d.rd_req_i.value = 1
    for _ in range(2000):
        await FallingEdge(d.clk_i)
        if len(b.bursts) > n_before and len(b.words) * w >= (N_READ // w) * w:
            break
    await ClockCycles(d.clk_i, 40)
    d.rd_req_i.value = 0
    await ClockCycles(d.clk_i, 4)
    n_words = N_READ // w
    got = {idx: word for _, idx, word in b.words}
    bad_words = 0
    for k in range(n_words):
        want = sum(b.dram[k * w + i] << i for i in range(w))
        if got.get(k) != want:
            bad_words += 1
    b.res.update({"write_errors": wr_errs, "read_words": len(got), "bad_words": bad_words})
    rec = b.bursts[-1]
    if 0 in rec["valid_edges"]:
        b.res["loop_deser_latency_cycles"] = rec["valid_edges"][0] + 1 - b.res["align_bits"] // 4
    save(b)
    assert wr_errs == 0, f"{wr_errs} write errors at the DRAM (model)"
    assert len(got) >= n_words, f"{len(got)} words out of the deserialiser, {n_words} expected"
    assert bad_words == 0, f"{bad_words} of {n_words} words differ from the bits sent"


@cocotb.test()
async def error_map(dut):
    from bench.logic.refcheck import burst_counts
    b = await get_bench(dut)
    assert b.res.get("trained") == 1, "no trained alignment for the map"
    step_log2 = int(b.case.get("map_step_log2", MAP_STEP_LOG2))
    if b.case.get("map_tx_quiet"):
        # The map's cost (bench.selftest_map): the transmit clock and the ZQ comparator's process
        # stop while the map runs; the transmit side is held in reset (tx_en low) and the
        # comparator is not enabled then, which every point checks.
        b.clk_tx.stop()
        b.cmp_task.cancel()
    await b.reg_write(ADDR_INIT, (step_log2 << 12) | (32 << 6) | 32)
    await b.reg_write(ADDR_CTRL, 1 << 4)
    points, mismatched, disagree = [], [], []
    for _ in range(200000):
        p = await b.reg_read(ADDR_MAP_POINT)
        if p & (1 << 12):
            v, dly = p & 63, (p >> 6) & 63
            errs = await b.reg_read(ADDR_MAP_ERRS)
            bits = await b.reg_read(ADDR_MAP_BITS)
            rec = b.bursts[-1]
            assert (rec["vref"], rec["delay"]) == (v, dly), "map point and last burst differ"
            assert not int(b.dut.tx_en_o.value) and not int(b.dut.zq_cmp_en_o.value), \
                "tx_en or the ZQ comparator's enable is high during the self-test map"
            ref = burst_counts(rec["stream"], b.res["align_bits"], N_READ, SEED_READ)
            if (bits, errs) != ref:
                mismatched.append((v, dly, bits, errs, ref))
            model_errs = int(b.lane.read_errors(v, dly, b.read_sent))
            if (errs == 0) != (model_errs == 0):
                disagree.append((v, dly, errs, model_errs))
            points.append((v, dly, errs, bits, model_errs))
            await b.reg_write(ADDR_MAP_POINT, 1)
        elif p & (1 << 13):
            break
    tmo = (p >> 14) & 1
    n = (64 >> step_log2) ** 2
    b.res.update({"map_points": len(points), "map_mismatched": len(mismatched),
                  "map_model_disagree": len(disagree), "map_timeout": tmo,
                  "map_zero_points": sum(1 for q in points if q[2] == 0), "map": points})
    save(b)
    assert tmo == 0, "the self-test map timed out"
    assert len(points) == n, f"{len(points)} map points, {n} expected"
    assert not mismatched, f"RTL counts differ from the reference: {mismatched[:5]}"
    # The RTL compares all 127 bits at the trained alignment, the model at its best alignment
    # (read_errors), so the two can differ where the model's best alignment moves; the reference
    # above holds the RTL to the stream bit for bit.
    b.res["map_model_disagree_list"] = disagree[:20]
    save(b)


@cocotb.test()
async def registers(dut):
    """Trained codes readable, overrides writable and in force: ZQ codes on the driver, Vref and
    delay codes on the slice, the alignment in the deserialiser (a read at the trained codes with
    the trained alignment overridden by one bit gives words shifted by one bit)."""
    b = await get_bench(dut)
    d = b.dut
    w = b.width
    r = b.res
    assert r.get("trained") == 1, "no trained codes"
    bad = []
    await b.reg_write(3, 17 | (23 << 6))                         # ZQ_OVR
    await b.reg_write(ADDR_CTRL, 1 << 1)                         # ovr_zq
    # The driver's codes leave from flops behind the register block: at the falling edge after
    # the edge that takes CTRL they are still the trained ones, one edge later the override.
    if (int(d.pu_o.value), int(d.pd_o.value), int(d.tpu_o.value)) != (r["pu"], r["pd"], r["pu"]):
        bad.append("driver codes changed at the edge that took CTRL (no output register)")
    await FallingEdge(d.clk_i)
    if (int(d.pu_o.value), int(d.pd_o.value), int(d.tpu_o.value)) != (17, 23, 17):
        bad.append("ZQ override not on the driver")
    if await b.reg_read(3) != 17 | (23 << 6):
        bad.append("ZQ_OVR does not read back")
    if await b.reg_read(ADDR_ZQ) != r["pu"] | (r["pd"] << 6):
        bad.append("trained ZQ codes changed by the override")
    # Read override at the trained codes, alignment one bit later.
    await b.reg_write(5, r["vref"] | (r["delay"] << 6))         # READ_OVR
    await b.reg_write(7, r["rtl_align"] + 1)                     # ALIGN_OVR
    await b.reg_write(ADDR_CTRL, 1 << 2)                         # ovr_read
    if (int(d.pu_o.value), int(d.pd_o.value)) != (17, 23):
        bad.append("driver codes left the override at the edge that took CTRL (no output "
                   "register)")
    await FallingEdge(d.clk_i)
    if (int(d.pu_o.value), int(d.pd_o.value)) != (r["pu"], r["pd"]):
        bad.append("driver codes not back to the trained ones")
    if (int(d.vref_o.value), int(d.delay_o.value)) != (r["vref"], r["delay"]):
        bad.append("read override not on the slice")
    b.dram = list(b.read_sent)
    b.words = []
    n_before = len(b.bursts)
    d.rd_req_i.value = 1
    for _ in range(2000):
        await FallingEdge(d.clk_i)
        if len(b.bursts) > n_before and len(b.words) >= 127 // w - 1:
            break
    await ClockCycles(d.clk_i, 40)
    d.rd_req_i.value = 0
    await ClockCycles(d.clk_i, 4)
    got = {idx: word for _, idx, word in b.words}
    stream = b.bursts[-1]["stream"]
    a = r["align_bits"] + 1
    for k in range(127 // w - 1):
        want = sum(stream[a + k * w + i] << i for i in range(w))
        if got.get(k) != want:
            bad.append(f"word {k} with the alignment override")
            break
    await b.reg_write(7, 0)
    await b.reg_write(ADDR_CTRL, 0)
    await FallingEdge(d.clk_i)
    if (int(d.vref_o.value), int(d.delay_o.value)) != (r["vref"], r["delay"]):
        bad.append("read codes not back to the trained ones")
    r["register_faults"] = bad
    save(b)
    assert not bad, "; ".join(bad)


async def tx_bits(b: Bench, n_nib: int, mid=None, mid_after: int = 8) -> list[int]:
    """The serialiser's bits of a write burst (wr_req_i high, d_o at falling edges of clk_tx_i
    once out of reset, its first cycle skipped): n_nib nibbles; `mid`, a coroutine function,
    is started after mid_after nibbles (a register write during the burst)."""
    d = b.dut
    await FallingEdge(d.clk_i)
    d.wr_req_i.value = 1
    bits, running = [], 0
    for _ in range(100000):
        await FallingEdge(d.clk_tx_i)
        if not int(d.u_ser.rst_ni.value):
            continue
        running += 1
        if running == 1:                                    # its first edge has not come yet
            continue
        v = int(d.d_o.value)
        bits += [(v >> i) & 1 for i in range(4)]
        if mid is not None and len(bits) == 4 * mid_after:
            cocotb.start_soon(mid())
        if len(bits) >= 4 * n_nib:
            break
    await FallingEdge(d.clk_i)
    d.wr_req_i.value = 0
    await ClockCycles(d.clk_i, 4)
    return bits


@cocotb.test()
async def quasi_static(dut):
    """Fields written during a burst take effect after it: during a read at the trained codes
    with the read override and ALIGN_OVR one bit late, READ_OVR and ALIGN_OVR are written again
    (the codes 8 higher, the alignment 3 bits late) and CTRL.ovr_read stays: the burst's words
    keep the framing of its start (one bit late) and vref_o and delay_o hold until rx_en falls,
    then take the new READ_OVR; during a write burst from the PRBS7 generator (CTRL.tx_prbs),
    CTRL is written with tx_prbs cleared (tx_word_i is 0): every bit of the burst is PRBS7."""
    b = await get_bench(dut)
    d = b.dut
    w = b.width
    r = b.res
    assert r.get("trained") == 1, "no trained codes"
    bad = []
    v0, d0 = r["vref"], r["delay"]
    await b.reg_write(5, v0 | (d0 << 6))                        # READ_OVR: the trained codes
    await b.reg_write(7, r["rtl_align"] + 1)                     # ALIGN_OVR: one bit late
    await b.reg_write(ADDR_CTRL, 1 << 2)                         # ovr_read
    await ClockCycles(d.clk_i, 4)
    b.dram = list(b.read_sent)
    b.words = []
    n_before = len(b.bursts)
    d.rd_req_i.value = 1
    codes_in_burst = set()
    for _ in range(2000):
        await FallingEdge(d.clk_i)
        if len(b.bursts) > n_before:
            break
    assert int(d.rx_en_o.value) == 1, "the read burst did not start"
    await b.reg_write(5, (v0 + 8) | ((d0 + 8) << 6))            # during the burst
    await b.reg_write(7, r["rtl_align"] + 3)
    for _ in range(2000):
        await FallingEdge(d.clk_i)
        codes_in_burst.add((int(d.vref_o.value), int(d.delay_o.value)))
        if len(b.words) >= 127 // w - 1:
            break
    await ClockCycles(d.clk_i, 40)
    codes_in_burst.add((int(d.vref_o.value), int(d.delay_o.value)))
    d.rd_req_i.value = 0
    await ClockCycles(d.clk_i, 4)
    after = (int(d.vref_o.value), int(d.delay_o.value))
    got = {idx: word for _, idx, word in b.words}
    stream = b.bursts[-1]["stream"]
    a = r["align_bits"] + 1
    for k in range(127 // w - 1):
        want = sum(stream[a + k * w + i] << i for i in range(w))
        if got.get(k) != want:
            bad.append(f"read word {k}: not at the framing of the burst's start (ALIGN_OVR "
                       "written during the burst took effect)")
            break
    if codes_in_burst != {(v0, d0)}:
        bad.append(f"codes during the read burst {sorted(codes_in_burst)}, {(v0, d0)} expected")
    if after != (v0 + 8, d0 + 8):
        bad.append(f"codes after the burst {after}, READ_OVR's {(v0 + 8, d0 + 8)} expected")
    await b.reg_write(7, 0)
    await b.reg_write(5, 0)
    await b.reg_write(ADDR_CTRL, 0)
    # A write burst from the generator; tx_prbs cleared during it.
    await b.reg_write(ADDR_CTRL, 1 << 3)                         # tx_prbs
    await FallingEdge(d.clk_i)
    d.tx_word_i.value = 0
    n_nib = (N_READ + 2 * w) // 4 + 1
    bits = await tx_bits(b, n_nib, mid=lambda: b.reg_write(ADDR_CTRL, 0))
    want = prbs7(len(bits), SEED_READ)
    n_bad = sum(1 for x, y in zip(bits, want) if x != y)
    if len(bits) < 4 * n_nib or n_bad:
        bad.append(f"write burst: {n_bad} of {len(bits)} bits differ from PRBS7 after tx_prbs "
                   "was cleared during it")
    r["quasi_static_faults"] = bad
    save(b)
    assert not bad, "; ".join(bad)


@cocotb.test()
async def driver_codes_hold(dut):
    """The driver's and termination's codes (pu_o, pd_o, tpu_o) hold through bursts: ZQ_OVR and
    CTRL.ovr_zq written during a write burst take effect once tx_en_o has fallen (the trained
    codes on the legs through the whole burst), and CTRL written with ovr_zq cleared during a
    read burst (the pull-up legs terminate) takes effect once rx_en_o has fallen."""
    b = await get_bench(dut)
    d = b.dut
    r = b.res
    assert r.get("trained") == 1, "no trained codes"
    bad = []
    trained = (r["pu"], r["pd"], r["pu"])
    ovr = (17, 23, 17)

    def codes():
        return (int(d.pu_o.value), int(d.pd_o.value), int(d.tpu_o.value))

    async def burst_codes(en, stop):
        """The codes at each falling edge of clk_i while `en` is high (from the register
        writes on); stop() ends the burst after HOLD_CHECK_CYCLES of them; the codes
        HOLD_AFTER_CYCLES after `en` fell."""
        seen = []
        for _ in range(HOLD_CHECK_CYCLES):
            await FallingEdge(d.clk_i)
            seen.append(codes())
        stop()
        n = 0
        while int(en.value):
            seen.append(codes())
            await FallingEdge(d.clk_i)
            n += 1
            assert n < 200, "the burst's enable did not fall"
        await ClockCycles(d.clk_i, HOLD_AFTER_CYCLES, rising=False)
        return set(seen), codes()

    # A write burst; ZQ_OVR and ovr_zq written during it.
    if codes() != trained:
        bad.append(f"codes {codes()} before the write burst, the trained {trained} expected")
    await FallingEdge(d.clk_i)
    d.wr_req_i.value = 1
    await wait_for(b, "the write burst", lambda: int(d.tx_en_o.value) == 1)
    at_start = codes()
    await b.reg_write(3, ovr[0] | (ovr[1] << 6))                 # ZQ_OVR
    await b.reg_write(ADDR_CTRL, 1 << 1)                         # ovr_zq
    in_write, after_write = await burst_codes(d.tx_en_o,
                                              lambda: setattr(d.wr_req_i, "value", 0))
    in_write.add(at_start)
    if in_write != {trained}:
        bad.append(f"codes during the write burst {sorted(in_write)}, the trained {trained} "
                   "throughout expected")
    if after_write != ovr:
        bad.append(f"codes after the write burst {after_write}, ZQ_OVR's {ovr} expected")
    # A read burst at the trained codes; ovr_zq cleared during it.
    b.dram = list(b.read_sent)
    b.words = []
    await FallingEdge(d.clk_i)
    d.rd_req_i.value = 1
    await wait_for(b, "the read burst", lambda: int(d.rx_en_o.value) == 1)
    at_start = codes()
    await b.reg_write(ADDR_CTRL, 0)
    in_read, after_read = await burst_codes(d.rx_en_o,
                                            lambda: setattr(d.rd_req_i, "value", 0))
    in_read.add(at_start)
    if in_read != {ovr}:
        bad.append(f"codes during the read burst {sorted(in_read)}, ZQ_OVR's {ovr} "
                   "throughout expected")
    if after_read != trained:
        bad.append(f"codes after the read burst {after_read}, the trained {trained} expected")
    await b.reg_write(3, 0)
    r["driver_hold"] = {"in_write": sorted(in_write), "after_write": after_write,
                        "in_read": sorted(in_read), "after_read": after_read, "faults": bad}
    save(b)
    assert not bad, "; ".join(bad)


@cocotb.test()
async def mission_settle(dut):
    """A mission read that the host asks for one cycle after the read codes moved: READ_OVR set
    32 Vref codes from the trained code (at the trained delay) with CTRL.ovr_read, rd_req_i
    raised at the falling edge after vref_o changed; then CTRL cleared (the codes back to the
    trained ones) and the same. Each time rx_en_o must rise MISSION_SETTLE_CYCLES cycles of clk_i
    after the change, and at least settle_need_ps of a full-scale step (the Vref DAC's settling
    at ss with its margin); the settle watch judges the same at every burst."""
    b = await get_bench(dut)
    d = b.dut
    r = b.res
    assert r.get("trained") == 1, "no trained codes"
    v0, d0 = r["vref"], r["delay"]
    v1 = (v0 + 32) % 64
    gaps = []

    async def read_after_move(ctrl: int, want_vref: int):
        before = int(d.vref_o.value)
        await b.reg_write(ADDR_CTRL, ctrl)
        await wait_for(b, "the read codes' change", lambda: int(d.vref_o.value) != before, 8)
        if int(d.vref_o.value) != want_vref:
            raise AssertionError(f"vref_o {int(d.vref_o.value)}, {want_vref} expected")
        t_move = b.vref_at
        b.dram = list(b.read_sent)
        b.words = []
        n_before = len(b.bursts)
        d.rd_req_i.value = 1                      # one cycle after the change
        await wait_for(b, "the mission read", lambda: int(d.rx_en_o.value) == 1, 200)
        t_rise = b.rise_at                        # the settle watch's record of the rise
        await wait_for(b, "the mission read's strobe",
                       lambda: len(b.bursts) > n_before and not b.strobe_running, 2000)
        d.rd_req_i.value = 0
        await wait_for(b, "rx_en_o's fall", lambda: int(d.rx_en_o.value) == 0, 8)
        await ClockCycles(d.clk_i, 4)
        gaps.append(int(t_rise - t_move))

    await b.reg_write(5, v1 | (d0 << 6))                        # READ_OVR
    await read_after_move(1 << 2, v1)                            # ovr_read
    await read_after_move(0, v0)                                 # back to the trained codes
    await b.reg_write(5, 0)
    cycles = [g / CLK_PS for g in gaps]
    r.update({"mission_settle_ps": gaps, "mission_settle_cycles": cycles})
    save(b)
    need = settle_need_ps(32)
    assert all(c == MISSION_SETTLE_CYCLES for c in cycles), \
        f"rx_en_o rose {cycles} cycles after the codes moved, {MISSION_SETTLE_CYCLES} expected"
    assert all(g >= need for g in gaps), f"rx_en_o {gaps} ps after the codes moved, {need} needed"


@cocotb.test()
async def tx_start_phase(dut):
    """Write bursts from the PRBS7 generator (CTRL.tx_prbs) with clk_tx_i's rising edges at each
    phase of TX_PHASES_PS and TX_PHASES_OUT_PS against clk_i's (clk_tx_i restarted for each),
    TX_BURSTS_A_PHASE bursts a phase: the time from tx_en_o's rise to the first nibble on d_o
    (PRBS7's first, TX_FIRST_NIBBLE) less the phase, in clk_tx_i periods, is TX_FIRST_EDGE in
    every burst at every phase of TX_PHASES_PS, one less at +260 ps and one more at -260 ps
    (where the start's falling-edge flop meets tx_en's change); from tx_en_o's fall to the
    serialiser's reset TX_STOP_EDGE periods the same way. The phase itself is checked: every
    time measured on clk_tx_i's grid is a whole number of periods from the phase."""
    b = await get_bench(dut)
    d = b.dut
    await b.reg_write(ADDR_CTRL, 1 << 3)                         # tx_prbs
    d.tx_word_i.value = 0
    rec, bad = [], []
    for phase in TX_PHASES_PS + TX_PHASES_OUT_PS:
        b.clk_tx.stop()
        await FallingEdge(d.clk_i)                               # clk_i's rising edges 1 ns on
        wait_ps = (CLK_PS // 2 + phase) % CLK_TX_PS
        if wait_ps:
            await Timer(wait_ps, unit="ps")
        b.clk_tx = Clock(d.clk_tx_i, CLK_TX_PS, unit="ps")
        b.clk_tx.start()
        await ClockCycles(d.clk_i, 3)
        shift = 0 if phase in TX_PHASES_PS else (-1 if phase > 0 else 1)
        for k in range(TX_BURSTS_A_PHASE):
            await FallingEdge(d.clk_i)
            d.wr_req_i.value = 1
            await RisingEdge(d.tx_en_o)
            t_en = cocotb.utils.get_sim_time(unit="ps")
            first = None
            for _ in range(64):
                await First(d.d_o.value_change, Timer(CLK_PS, unit="ps"))
                if known(d.d_o) != 0:
                    first = known(d.d_o)
                    break
            t_first = cocotb.utils.get_sim_time(unit="ps")
            await ClockCycles(d.clk_i, 4, rising=False)
            d.wr_req_i.value = 0
            await FallingEdge(d.tx_en_o)
            t_off = cocotb.utils.get_sim_time(unit="ps")
            await First(FallingEdge(d.u_ser.rst_ni), Timer(4 * CLK_PS, unit="ps"))
            t_stop = cocotb.utils.get_sim_time(unit="ps")
            await ClockCycles(d.clk_i, 3)
            on = (t_first - t_en - phase) / CLK_TX_PS
            off = (t_stop - t_off - phase) / CLK_TX_PS
            rec.append({"phase_ps": phase, "burst": k, "first_ps": t_first - t_en,
                        "first_edge": on, "first_nibble": first, "stop_ps": t_stop - t_off,
                        "stop_edge": off})
            if first != TX_FIRST_NIBBLE:
                bad.append(f"phase {phase} ps burst {k}: first nibble {first}, "
                           f"{TX_FIRST_NIBBLE} expected")
            if on != TX_FIRST_EDGE + shift:
                bad.append(f"phase {phase} ps burst {k}: first nibble {t_first - t_en} ps after "
                           f"tx_en_o, at edge {on}, {TX_FIRST_EDGE + shift} expected")
            if off != TX_STOP_EDGE + shift:
                bad.append(f"phase {phase} ps burst {k}: in reset {t_stop - t_off} ps after "
                           f"tx_en_o fell, at edge {off}, {TX_STOP_EDGE + shift} expected")
    await b.reg_write(ADDR_CTRL, 0)
    b.res["tx_phase"] = rec
    b.res["tx_phase_faults"] = bad
    save(b)
    assert not bad, "; ".join(bad[:6])


def known(sig):
    """A signal's value as an int, or its text when a bit is not 0 or 1."""
    s = str(sig.value)
    return int(s, 2) if s and set(s) <= {"0", "1"} else s


@cocotb.test()
async def slew_code(dut):
    """The driver's slew code (ZQ_OVR bits 13:12, slew_o): its reset value 3, with and without
    a clock edge; write and read-back of each code; the code held through a write and a read
    burst (it loads as the driver's codes do, only while both enables are low)."""
    b = await get_bench(dut)
    d = b.dut
    bad = []
    rec = {}

    def slew():
        return known(d.slew_o)

    async def zq_ovr():
        return await b.reg_read(ADDR_ZQ_OVR)

    # The reset value after the bench's reset (rst_ni low 4 cycles, then 2 cycles).
    rec["after_bench_reset"] = (slew(), await zq_ovr())
    if rec["after_bench_reset"] != (SLEW_RESET, SLEW_RESET << SLEW_LSB):
        bad.append(f"after reset slew_o and ZQ_OVR {rec['after_bench_reset']}, "
                   f"{(SLEW_RESET, SLEW_RESET << SLEW_LSB)} expected")
    # Code 0, then rst_ni low between clk_i's edges: slew_o back to 3 before the next edge.
    await b.reg_write(ADDR_ZQ_OVR, 0)
    await ClockCycles(d.clk_i, 2, rising=False)
    rec["before_reset"] = slew()
    if rec["before_reset"] != 0:
        bad.append(f"slew_o {rec['before_reset']} with 0 written")
    await FallingEdge(d.clk_i)
    await Timer(CLK_PS // 8, unit="ps")
    d.rst_ni.value = 0
    await Timer(CLK_PS // 4, unit="ps")                 # before clk_i's next rising edge
    rec["reset_no_edge"] = slew()
    in_reset = set()
    for _ in range(4):
        await FallingEdge(d.clk_i)
        in_reset.add(slew())
    d.rst_ni.value = 1
    await ClockCycles(d.clk_i, 2, rising=False)
    rec["in_reset"] = sorted(in_reset, key=str)
    rec["after_reset"] = (slew(), await zq_ovr())
    if rec["reset_no_edge"] != SLEW_RESET:
        bad.append(f"slew_o {rec['reset_no_edge']} with rst_ni low before a clock edge, "
                   f"{SLEW_RESET} expected")
    if in_reset != {SLEW_RESET}:
        bad.append(f"slew_o {rec['in_reset']} through the reset, {SLEW_RESET} expected")
    if rec["after_reset"] != (SLEW_RESET, SLEW_RESET << SLEW_LSB):
        bad.append(f"after the second reset slew_o and ZQ_OVR {rec['after_reset']}, "
                   f"{(SLEW_RESET, SLEW_RESET << SLEW_LSB)} expected")
    # Write and read-back: each code with the pull-up and pull-down fields and bits 15:14 set.
    codes = 0b101011 | (0b010110 << 6)
    pu0, pd0 = known(d.pu_o), known(d.pd_o)
    rec["writes"] = []
    prev = slew()
    for code in (1, 2, 0, 3):
        await b.reg_write(ADDR_ZQ_OVR, 0xC000 | (code << SLEW_LSB) | codes)
        at_edge = slew()                      # the falling edge after the edge that took it
        await FallingEdge(d.clk_i)
        after = slew()
        back = await zq_ovr()
        rec["writes"].append({"code": code, "at_edge": at_edge, "after": after, "read": back})
        if at_edge != prev:
            bad.append(f"code {code}: slew_o {at_edge} at the edge that took the register, the "
                       f"previous {prev} expected (an output register)")
        if after != code:
            bad.append(f"code {code}: slew_o {after} one edge later")
        if back != (code << SLEW_LSB) | codes:
            bad.append(f"code {code}: ZQ_OVR reads {back:#06x}, "
                       f"{(code << SLEW_LSB) | codes:#06x} expected")
        prev = code
    if (known(d.pu_o), known(d.pd_o)) != (pu0, pd0):
        bad.append("the driver's codes moved with ZQ_OVR written and CTRL.ovr_zq clear")
    await b.reg_write(ADDR_CTRL, (1 << 2) | (1 << 3) | (1 << 5))  # ovr_read, tx_prbs, warm
    await b.reg_write(ADDR_CTRL, 0)
    await FallingEdge(d.clk_i)
    rec["after_ctrl"] = (slew(), await zq_ovr())
    if rec["after_ctrl"] != (3, (3 << SLEW_LSB) | codes):
        bad.append(f"after CTRL writes slew_o and ZQ_OVR {rec['after_ctrl']}")

    async def held(en, req, start: int, new: int) -> dict:
        """A burst (req high until HOLD_CHECK_CYCLES after the write), slew code `new` written
        in it: slew_o at every falling edge of clk_i from the burst's start to its enable's
        fall, the register read in the burst, slew_o HOLD_AFTER_CYCLES after the fall."""
        await b.reg_write(ADDR_ZQ_OVR, start << SLEW_LSB)
        await ClockCycles(d.clk_i, 2, rising=False)
        before = slew()
        await FallingEdge(d.clk_i)
        req.value = 1
        await wait_for(b, "the burst", lambda: int(en.value) == 1)
        seen = [slew()]
        await b.reg_write(ADDR_ZQ_OVR, new << SLEW_LSB)
        seen.append(slew())
        read = await zq_ovr()
        seen.append(slew())
        for _ in range(HOLD_CHECK_CYCLES):
            await FallingEdge(d.clk_i)
            seen.append(slew())
        req.value = 0
        n = 0
        while int(en.value):
            seen.append(slew())
            await FallingEdge(d.clk_i)
            n += 1
            assert n < 200, "the burst's enable did not fall"
        await ClockCycles(d.clk_i, HOLD_AFTER_CYCLES, rising=False)
        return {"before": before, "in_burst": sorted(set(seen), key=str), "read": read,
                "after": slew(), "edges": len(seen)}

    d.tx_word_i.value = 0x5A & ((1 << b.width) - 1)
    rec["write_burst"] = await held(d.tx_en_o, d.wr_req_i, 2, 1)
    b.dram = list(b.read_sent)
    b.words = []
    rec["read_burst"] = await held(d.rx_en_o, d.rd_req_i, 1, 0)
    for what, r, start, new in (("write", rec["write_burst"], 2, 1),
                                ("read", rec["read_burst"], 1, 0)):
        if r["before"] != start:
            bad.append(f"{what} burst: slew_o {r['before']} before it, {start} expected")
        if r["in_burst"] != [start]:
            bad.append(f"{what} burst: slew_o {r['in_burst']} in it, {start} throughout "
                       "expected")
        if r["read"] != new << SLEW_LSB:
            bad.append(f"{what} burst: ZQ_OVR reads {r['read']:#06x} in it, "
                       f"{new << SLEW_LSB:#06x} expected")
        if r["after"] != new:
            bad.append(f"{what} burst: slew_o {r['after']} after it, {new} expected")
    await b.reg_write(ADDR_ZQ_OVR, SLEW_RESET << SLEW_LSB)
    await ClockCycles(d.clk_i, 2, rising=False)
    rec["end"] = slew()
    if rec["end"] != SLEW_RESET:
        bad.append(f"slew_o {rec['end']} at the end, {SLEW_RESET} expected")
    rec["faults"] = bad
    b.res["slew"] = rec
    save(b)
    assert not bad, "; ".join(bad)


@cocotb.test()
async def map_align_wrap(dut):
    """The self-test map on the read override with ALIGN_OVR = 3977: the deserialiser's first word
    would end at stream bit 3992 and its bank past the 12-bit index's range, so no burst can end
    done; each burst must end by its time-out and the map flagged, within MAP_WRAP_CYCLES. The
    grid step asked for is 2^7, which the map clamps to 2^6 (one point)."""
    b = await get_bench(dut)
    d = b.dut
    r = b.res
    assert r.get("trained") == 1, "no trained codes"
    await b.reg_write(5, r["vref"] | (r["delay"] << 6))         # READ_OVR: the trained codes
    await b.reg_write(7, 3977)                                   # ALIGN_OVR
    await b.reg_write(ADDR_INIT, (7 << 12) | (32 << 6) | 32)     # step_log2 7
    await b.reg_write(ADDR_CTRL, (1 << 2) | (1 << 4))            # ovr_read, map start
    await ClockCycles(d.clk_i, 4)                                # the last map's done flag clears
    points, p, cycles = 0, 0, 4
    while cycles < MAP_WRAP_CYCLES:
        p = await b.reg_read(ADDR_MAP_POINT)
        cycles += 1
        if p & (1 << 12):
            points += 1
            await b.reg_write(ADDR_MAP_POINT, 1)
            cycles += 2
        elif p & (1 << 13):
            break
    done, tmo = (p >> 13) & 1, (p >> 14) & 1
    await b.reg_write(7, 0)
    await b.reg_write(ADDR_CTRL, 0)
    await b.reg_write(ADDR_INIT, (MAP_STEP_LOG2 << 12) | (32 << 6) | 32)
    r.update({"wrap_map_done": done, "wrap_map_timeout": tmo, "wrap_map_points": points,
              "wrap_map_cycles": cycles})
    save(b)
    assert done == 1, f"the map did not end within {MAP_WRAP_CYCLES} cycles"
    assert tmo == 1, "the map ended without its time-out flag"
    assert points <= 1, f"{points} points from a grid clamped to one"


@cocotb.test()
async def map_point_timeout(dut):
    """The self-test map with a host that never acknowledges its first point: the map must end,
    flagged as a time-out, MAP_POINT_TIMEOUT_CYCLES after the point began (the map's start), and
    the sequencer return to its rest state (trained, not busy). The transmit clock and the ZQ
    comparator's process stop meanwhile (both idle during a map, as error_map checks)."""
    b = await get_bench(dut)
    d = b.dut
    r = b.res
    assert r.get("trained") == 1, "no trained codes"
    b.clk_tx.stop()
    b.cmp_task.cancel()
    await b.reg_write(ADDR_INIT, (MAP_STEP_LOG2 << 12) | (32 << 6) | 32)
    await b.reg_write(ADDR_CTRL, 1 << 4)                         # map start
    t0 = cocotb.utils.get_sim_time(unit="ns")
    await ClockCycles(d.clk_i, 4)                                # the last map's done flag clears
    p, seen, cycles = 0, 0, 4
    bound = MAP_POINT_TIMEOUT_CYCLES + 64
    while cycles < bound:
        p = await b.reg_read(ADDR_MAP_POINT)
        cycles += 1
        seen |= (p >> 12) & 1
        if p & (1 << 13):
            break
    t1 = cocotb.utils.get_sim_time(unit="ns")
    done, tmo = (p >> 13) & 1, (p >> 14) & 1
    status = await b.reg_read(ADDR_STATUS)
    map_cycles = int(round((t1 - t0) / (CLK_PS / 1000)))
    r.update({"point_tmo_done": done, "point_tmo_flag": tmo, "point_tmo_cycles": map_cycles,
              "point_tmo_seen_valid": seen})
    save(b)
    assert seen, "the map's first point never became valid"
    assert done == 1, f"the map did not end within {bound} cycles of a point left unread"
    assert tmo == 1, "the map ended without its time-out flag"
    assert MAP_POINT_TIMEOUT_CYCLES - 8 <= map_cycles <= bound, \
        f"the map ended {map_cycles} cycles after its start, its point bound is " \
        f"{MAP_POINT_TIMEOUT_CYCLES}"
    assert int(d.trained_o.value) == 1 and not (status & 1), \
        f"the sequencer did not return to its trained rest (STATUS {status:#x})"


@cocotb.test()
async def wake(dut):
    b = await get_bench(dut)
    r = b.res
    assert r.get("trained") == 1, "no trained state to wake from"
    r["wake_trace_from"] = len(b.trace)       # the warm start's bursts follow the cold ones
    res = await run_training(b, 1 | (1 << 5))
    r.update({"wake_ns": res["train_ns"], "wake_cycles": res["train_cycles"],
              "wake_bursts": res["train_bursts"],
              "wake_trained": res["trained"], "wake_vref": res["vref"], "wake_delay": res["delay"],
              "wake_pu": res["pu"], "wake_pd": res["pd"], "wake_align": res["align_bits"]})
    save(b)
    assert res["trained"] == 1, f"the warm start failed at '{res['fail_step']}'"
    assert (res["pu"], res["pd"]) == (r["pu"], r["pd"]), "ZQ codes moved on a static model"
    errs = int(b.lane.read_errors(res["vref"], res["delay"], b.read_sent))
    assert errs == 0, f"the warm centre ({res['vref']}, {res['delay']}) has {errs} model errors"


class ShiftedLane:
    """The lane model with its passing region moved by (dv, dd) codes (codes clipped to 0..63):
    a lane whose eye drifted while idle."""

    def __init__(self, lane, dv: int, dd: int):
        self.lane, self.dv, self.dd = lane, dv, dd

    def _c(self, code: int, shift: int) -> int:
        return min(63, max(0, code - shift))

    def read_stream(self, vref_code, delay_code, sent):
        return self.lane.read_stream(self._c(vref_code, self.dv), self._c(delay_code, self.dd), sent)

    def read_errors(self, vref_code, delay_code, sent):
        return self.lane.read_errors(self._c(vref_code, self.dv), self._c(delay_code, self.dd), sent)

    def read_offset_bits(self, delay_code):
        return self.lane.read_offset_bits(self._c(delay_code, self.dd))


@cocotb.test()
async def wake_moved(dut):
    """A warm start after the eye moved: the trained point may fail, and the centring then runs
    cold; either way training must end trained at a point with no model errors."""
    b = await get_bench(dut)
    r = b.res
    assert r.get("trained") == 1, "no trained state to wake from"
    base = b.lane
    errs_old = None
    # Move the region by the least multiple of 8 codes (both axes) that makes the old centre fail.
    for k in range(1, 8):
        moved = ShiftedLane(base, 8 * k, 8 * k)
        errs_old = int(moved.read_errors(r["vref"], r["delay"], b.read_sent))
        if errs_old:
            break
    b.lane = moved
    try:
        res = await run_training(b, 1 | (1 << 5))
    finally:
        b.lane = base
    errs = int(moved.read_errors(res["vref"], res["delay"], b.read_sent))
    r.update({"moved_by": moved.dv, "moved_old_centre_errors": errs_old,
              "moved_trained": res["trained"], "moved_vref": res["vref"],
              "moved_delay": res["delay"], "moved_bursts": res["train_bursts"],
              "moved_ns": res["train_ns"], "moved_errors": errs})
    save(b)
    assert res["trained"] == 1, f"the warm start after the move failed at '{res['fail_step']}'"
    assert errs == 0, f"the new centre ({res['vref']}, {res['delay']}) has {errs} model errors"


async def wait_for(b: Bench, what: str, cond, limit: int = RESTART_WAIT_CYCLES) -> int:
    """Falling edges of clk_i until cond() holds; its count. Bounded: past `limit` it fails."""
    d = b.dut
    for n in range(limit):
        await FallingEdge(d.clk_i)
        if cond():
            return n + 1
    raise AssertionError(f"{what}: not within {limit} cycles")


async def start_mid_burst(b: Bench, ctrl: int, cond=lambda: True) -> tuple[int, int]:
    """Write CTRL = ctrl in the middle of a burst (4 cycles after rx_en_o rises with cond() true,
    the strobe then running): (len(b.trace) once the start is taken, falling edges from the
    write to rx_en_o low)."""
    d = b.dut
    await wait_for(b, "a burst", lambda: int(d.rx_en_o.value) == 1 and cond())
    await ClockCycles(d.clk_i, 4, rising=False)
    running = b.strobe_running
    await b.reg_write(ADDR_CTRL, ctrl)
    n = 0
    while int(d.rx_en_o.value) and n < 20:
        await FallingEdge(d.clk_i)
        n += 1
    assert running, "the start was not written with the strobe running"
    return len(b.trace), n


async def read_map(b: Bench, align_bits: int, n_points=None) -> dict:
    """Read the self-test map's points (each acknowledged) until it is done, or until n_points
    have been read: each point (vref, delay, errs, bits) with the reference checker's counts on
    its own burst at align_bits; done and time-out flags."""
    from bench.logic.refcheck import burst_counts
    pts, bad, p = [], [], 0
    for _ in range(RESTART_WAIT_CYCLES):
        p = await b.reg_read(ADDR_MAP_POINT)
        if p & (1 << 12):
            v, dly = p & 63, (p >> 6) & 63
            errs = await b.reg_read(ADDR_MAP_ERRS)
            bits = await b.reg_read(ADDR_MAP_BITS)
            rec = b.bursts[-1]
            ref = burst_counts(rec["stream"], align_bits, N_READ, SEED_READ)
            if (rec["vref"], rec["delay"]) != (v, dly) or (bits, errs) != ref:
                bad.append((v, dly, bits, errs, rec["vref"], rec["delay"], ref))
            pts.append((v, dly, errs, bits))
            await b.reg_write(ADDR_MAP_POINT, 1)
            if n_points is not None and len(pts) >= n_points:
                break
        elif p & (1 << 13):
            break
    return {"points": pts, "bad": bad, "done": (p >> 13) & 1, "timeout": (p >> 14) & 1}


def restart_grid() -> list[tuple[int, int]]:
    step = 1 << RESTART_MAP_STEP_LOG2
    return [(i * step + step // 2, j * step + step // 2)
            for i in range(64 // step) for j in range(64 // step)]


async def map_start(b: Bench):
    await b.reg_write(ADDR_INIT, (RESTART_MAP_STEP_LOG2 << 12) | (32 << 6) | 32)
    await b.reg_write(ADDR_CTRL, 1 << 4)
    await ClockCycles(b.dut.clk_i, 4)                            # the last map's done flag clears


@cocotb.test()
async def map_restart(dut):
    """A map start in the middle of a map's burst: the map begins anew and ends mapped."""
    b = await get_bench(dut)
    d = b.dut
    r = b.res
    assert r.get("trained") == 1, "no trained alignment for the map"
    await map_start(b)
    first = await read_map(b, r["align_bits"], n_points=2)
    _, rx_off = await start_mid_burst(b, 1 << 4)
    await ClockCycles(d.clk_i, 4)
    m = await read_map(b, r["align_bits"])
    status = await b.reg_read(ADDR_STATUS)
    await b.reg_write(ADDR_INIT, (MAP_STEP_LOG2 << 12) | (32 << 6) | 32)
    got = [q[:2] for q in m["points"]]
    r.update({"map_restart_first": first["points"], "map_restart_points": m["points"],
              "map_restart_rx_en_cycles": rx_off, "map_restart_done": m["done"],
              "map_restart_timeout": m["timeout"], "map_restart_bad": m["bad"][:5]})
    save(b)
    assert len(first["points"]) == 2, f"the map before its restart gave {first['points']}"
    assert rx_off <= RESTART_RX_EN_CYCLES, f"rx_en fell {rx_off} cycles after the start"
    assert got == restart_grid(), (f"after the restart the map gave {len(got)} points from "
                                   f"{got[:1]}, the grid {len(restart_grid())} from (8, 8)")
    assert m["done"] == 1 and m["timeout"] == 0, \
        f"the map ended done {m['done']} time-out {m['timeout']}"
    assert not m["bad"], f"points off their bursts' reference: {m['bad'][:5]}"
    assert int(d.trained_o.value) == 1 and not (status & 1), \
        f"the sequencer did not return to its trained rest (STATUS {status:#x})"


@cocotb.test()
async def map_in_training(dut):
    """A map start during a cold training's centring burst: the training ends, the map runs and
    ends mapped, and the sequencer rests idle."""
    b = await get_bench(dut)
    d = b.dut
    r = b.res
    await b.reg_write(ADDR_INIT, (RESTART_MAP_STEP_LOG2 << 12) | (32 << 6) | 32)
    await b.reg_write(ADDR_CTRL, 1)
    _, rx_off = await start_mid_burst(b, 1 << 4, lambda: int(d.step_o.value) == 3)
    await ClockCycles(d.clk_i, 2)
    seq_busy, rc_busy = int(d.u_seq.busy_o.value), int(d.u_centre.busy_o.value)
    align = await b.reg_read(ADDR_ALIGN)
    m = await read_map(b, align + RX_LEAD_BITS)
    status = await b.reg_read(ADDR_STATUS)
    await b.reg_write(ADDR_INIT, (MAP_STEP_LOG2 << 12) | (32 << 6) | 32)
    got = [q[:2] for q in m["points"]]
    r.update({"map_in_training_points": len(got), "map_in_training_rx_en_cycles": rx_off,
              "map_in_training_status": status, "map_in_training_bad": m["bad"][:5]})
    save(b)
    assert rx_off <= RESTART_RX_EN_CYCLES, f"rx_en fell {rx_off} cycles after the map start"
    assert seq_busy == 0 and rc_busy == 0, \
        f"after the map start the training busy {seq_busy}, read_centre busy {rc_busy}"
    assert got == restart_grid(), f"the map gave {len(got)} points from {got[:1]}"
    assert m["done"] == 1 and m["timeout"] == 0, f"the map ended done {m['done']} time-out " \
                                                 f"{m['timeout']}"
    assert not m["bad"], f"points off their bursts' reference: {m['bad'][:5]}"
    assert int(d.trained_o.value) == 0 and (status & 7) == 0, \
        f"after the map the sequencer is not at rest in idle (STATUS {status:#x})"


@cocotb.test()
async def train_restart(dut):
    """A training start during a map's burst, again in its ZQ step and again in a centring burst:
    trained at the train test's codes through its bursts."""
    b = await get_bench(dut)
    d = b.dut
    r = b.res
    assert r.get("trained") == 1, "no codes of the train test to compare with"
    bad = []
    await map_start(b)
    await read_map(b, r["align_bits"], n_points=1)
    _, rx_off = await start_mid_burst(b, 1)
    await ClockCycles(d.clk_i, 2)
    p = await b.reg_read(ADDR_MAP_POINT)
    if p & ((1 << 15) | (1 << 13) | (1 << 12)) or int(d.u_map.busy_o.value):
        bad.append(f"the map not dropped by the training's start (MAP_POINT {p:#x})")
    if rx_off > RESTART_RX_EN_CYCLES:
        bad.append(f"rx_en fell {rx_off} cycles after the start in the map")
    # In the ZQ step: a start again; the replica's codes return to the level check's.
    await wait_for(b, "the ZQ step", lambda: int(d.step_o.value) == 1)
    await ClockCycles(d.clk_i, 300, rising=False)
    zq_codes_before = (int(d.zq_pu_o.value), int(d.zq_pd_o.value), int(d.zq_sel_pd_o.value))
    await b.reg_write(ADDR_CTRL, 1)
    await ClockCycles(d.clk_i, 2, rising=False)
    zq_codes_after = (int(d.zq_pu_o.value), int(d.zq_pd_o.value), int(d.zq_sel_pd_o.value))
    zq_first = 2 + await wait_for(b, "the end of the ZQ step", lambda: int(d.step_o.value) == 2)
    # In a centring burst: a start again; from it, the whole training.
    n0, rx_off2 = await start_mid_burst(b, 1, lambda: int(d.step_o.value) == 3)
    t_start = len(b.bursts)
    zq_last = await wait_for(b, "the end of the ZQ step", lambda: int(d.step_o.value) == 2)
    await wait_for(b, "the training's end",
                   lambda: int(d.trained_o.value) or int(d.fail_o.value), MAX_TRAIN_CYCLES)
    zq = await b.reg_read(ADDR_ZQ)
    rd = await b.reg_read(ADDR_READ)
    al = await b.reg_read(ADDR_ALIGN)
    got = {"trained": int(d.trained_o.value), "pu": zq & 63, "pd": (zq >> 6) & 63,
           "tpu": int(d.tpu_o.value), "vref": rd & 63, "delay": (rd >> 6) & 63,
           "align_bits": al + RX_LEAD_BITS}
    trace = [list(t[:4]) for t in b.trace[n0:]]
    ref = [list(t[:4]) for t in b.trace[:r["train_bursts"]]]
    r.update({"restart_codes": got, "restart_bursts": len(b.bursts) - t_start,
              "restart_zq_cycles": [zq_first, rx_off2 + zq_last],
              "restart_zq_codes": [zq_codes_before, zq_codes_after],
              "restart_rx_en_cycles": [rx_off, rx_off2], "restart_same_bursts": trace == ref})
    save(b)
    want = {k: r[k] for k in ("pu", "pd", "tpu", "vref", "delay", "align_bits")}
    want["trained"] = 1
    if got != want:
        bad.append(f"trained {got}, the train test {want}")
    if trace != ref:
        diffs = [(k, x, y) for k, (x, y) in enumerate(zip(trace, ref)) if x != y]
        bad.append(f"{len(trace)} bursts from the last start, the train test's {len(ref)}; "
                   f"first differences {diffs[:3]}")
    if zq_codes_after != (0, 0, 0):
        bad.append(f"the replica's codes {zq_codes_after} two cycles after the start in the ZQ "
                   f"step (from {zq_codes_before}), the level check's (0, 0, 0) expected")
    # both counted from the register write's return (the second's burst wait included)
    if zq_first != rx_off2 + zq_last:
        bad.append(f"the ZQ step after the start in it took {zq_first} cycles, a whole one "
                   f"{rx_off2 + zq_last}")
    if rx_off2 > RESTART_RX_EN_CYCLES:
        bad.append(f"rx_en fell {rx_off2} cycles after the start in a centring burst")
    assert not bad, "; ".join(bad)


@cocotb.test()
async def wake_zq_drift(dut):
    """A warm start after the ZQ resistor drifted out of range while idle: the tracking
    calibration must still end in a flagged ZQ failure, and leave no code on the driver."""
    b = await get_bench(dut)
    r = b.res
    assert r.get("trained") == 1 or r.get("moved_trained") == 1, "no trained state to wake from"
    r_drift = b.case.get("r_zq_drift")
    r_drift = float(r_drift) if r_drift is not None else 0.5 * float(b.zq.r_pu[-1])
    saved = b.zq.r_zq
    b.zq.r_zq = r_drift
    try:
        res = await run_training(b, 1 | (1 << 5))
    finally:
        b.zq.r_zq = saved
    r.update({"drift_r_zq": r_drift, "drift_trained": res["trained"], "drift_fail": res["fail"],
              "drift_fail_step_code": res["fail_step_code"], "drift_zq_fail": res["zq_fail"],
              "drift_zq_fail_why": res["zq_fail_why"], "drift_pu": res["pu"],
              "drift_pd": res["pd"], "drift_cycles": res["train_cycles"]})
    save(b)
    assert res["trained"] == 0 and res["fail"] == 1 and res["fail_step_code"] == 1, \
        f"the warm start with R_zq {r_drift:.1f} ohm did not fail at the ZQ step: {res}"
    assert res["zq_fail"] == 1 and res["zq_fail_why"] in (1, 2), \
        f"ZQ fail_why {res['zq_fail_why']}, expected out of range (1 or 2)"
    assert res["pu"] == 0 and res["pd"] == 0, \
        f"the failed tracking calibration left codes {res['pu']}, {res['pd']} on the driver"


@cocotb.test()
async def centre_retry(dut):
    """The strobe dies during read centring (clk2 stops after the case's strobe_die_centre_after
    bursts of the centring step): training must fail at the centring step by a burst's time-out;
    with the strobe back, a new (cold) start must train again from the beginning (its bursts up
    to the strobe's death the same, codes and errors, as the first attempt's) and end trained
    at a point with no model errors."""
    b = await get_bench(dut)
    first = await run_training(b, 1)
    n_first = len(b.trace)
    b.die_after = None
    retry = await run_training(b, 1)
    t1 = [t[1:4] for t in b.trace[:n_first]]
    t2 = [t[1:4] for t in b.trace[n_first:]]
    # the first attempt's last burst is the one that timed out (its errors are the engine's)
    same = t2[:n_first - 1] == t1[:n_first - 1]
    errs = int(b.lane.read_errors(retry["vref"], retry["delay"], b.read_sent)) \
        if retry["trained"] else -1
    b.res.update(retry)
    b.res.update({"first_fail_step_code": first["fail_step_code"],
                  "first_timeout": first["timeout"], "first_bursts": first["train_bursts"],
                  "retry_same_start": same, "model_errors_at_centre": errs})
    save(b)
    assert first["trained"] == 0 and first["fail_step_code"] == 3 and first["timeout"] == 1, \
        f"the strobe's death in centring did not end in a centring time-out: {first}"
    assert same, (f"the retry's first {n_first - 1} bursts differ from the first attempt's: "
                  f"{t2[:n_first - 1]} against {t1[:n_first - 1]}")
    assert retry["trained"] == 1, f"the retry failed at '{retry['fail_step']}'"
    assert errs == 0, f"the retry's centre ({retry['vref']}, {retry['delay']}) has {errs} errors"


@cocotb.test()
async def codes_idle(dut):
    """Over the whole simulation (training, the map, mission reads, register writes during
    bursts, the warm starts): the strobe delay and Vref codes changed only while rx_en was low
    and the strobe idle, and rx_en_o rose at least settle_need_ps of the Vref step after the
    last change of either code."""
    b = await get_bench(dut)
    b.res["code_faults"] = b.code_faults[:10]
    b.res["code_fault_count"] = len(b.code_faults)
    b.res["settle_min_ps"] = dict(b.settle_min)
    save(b)
    assert not b.code_faults, f"{len(b.code_faults)} breaches: {b.code_faults[:5]}"
