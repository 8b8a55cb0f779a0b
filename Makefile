# The data slice: simulate, test and sign off.  `make help` lists the targets.
SHELL := bash
# interpreter that makes the project's virtual environment
PYTHON ?= python3
# cores that signoff may use
JOBS ?= $(shell nproc)
CONFIG := signoff/dataslice.toml
# corner of `make blocks`: tt, ss or ff
CORNER ?= tt
BLOCKS := blk_junction blk_tx_mux4 blk_tx_driver blk_rx_preamp blk_rx_slicer blk_rx_front blk_rx_demux blk_vref_dac blk_strobe_delay_en blk_zq_cal
VENV := .venv
PY := $(VENV)/bin/python
# the sign-off command (a test of the recipes puts a stand-in that replays a recorded output here)
SIGNOFF ?= signoff
# run folder of the main job's `signoff sim` (its lane point at tt in $(LANE_OUT)/spec/lane/tt)
LANE_OUT ?= build/signoff/dataslice.sim.lane
# what the main job's `signoff sim` printed
LANE_LOG ?= build/lane-tt.log
# folder of the main job's PNGs
LANE_PLOTS ?= docs/plots
# folder of the other targets' signoff logs
LOGS ?= build
LANE_TT := $(LANE_OUT)/spec/lane/tt
MODEL_TT := build/signoff/dataslice.sim.model/spec/model/tt
# Whether a job of `signoff sim` ran, from what it printed and its exit status ($(call sim_job,LOG,
# STATUS,BENCH,POINTS)): every point printed its figures, and signoff itself did not stop. signoff
# sim exits 1 whenever a row of its bench is not met or not measured, open-listed or not (only
# `signoff run` reads signoff/pending), so that status alone cannot say whether the job ran; its rows
# stand in its output as it printed them (bench/sim_job.py).
sim_job = $(PY) -m bench.sim_job $(1) --status $(2) --bench $(3) $(4)
RUN := build/signoff/dataslice
MAP_POINTS := centre vref_low vref_high delay_low delay_high
# run folders of `make selftest-map`, one a point
SELFTEST_OUT ?= build/selftest_map
# lane point folder that `make plots` draws (its lane.dat, lane.json)
PLOT_RUN ?= $(LANE_TT)
# folder of the PNGs of `make plots` (read_eye_tt.png, write_eye_tt.png)
PLOT_OUT ?= docs/plots

ifeq ($(filter $(strip $(CORNER)),tt ss ff),)
$(error CORNER must be tt, ss or ff, not '$(CORNER)')
endif

SOURCES := $(wildcard ip/spice/*.sp bench/*.sp bench/*.py bench/models/*.sp model/*.py meas/*.py) $(CONFIG)

.PHONY: help test check lane plots blocks datasheet logic model worst-case-codes selftest-map clean delay-heavy-wire offset-200 driver-mismatch flow-png sizing slew-edges slew-page

help: ## list the targets
	@grep -E '^[A-Za-z_./-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/:.*## /\t/'

$(VENV)/stamp: requirements.txt ## the Python environment (numpy, scipy, matplotlib, pytest)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

test: $(VENV)/stamp ## the pytest tests of the measurements, the channel and the generators
	$(PY) -m pytest -q tests

# The main job's simulation: both lane points (tt, and tt with every wire load doubled). It ends 0
# when both printed their figures (then in figures.txt), whatever signoff judged of the rows, and
# non-zero when a point or the bring-up failed; signoff's rows are in its log as it printed them.
$(LANE_TT)/figures.txt: $(VENV)/stamp $(SOURCES)
	rm -f $@; mkdir -p $(dir $(LANE_LOG))
	$(SIGNOFF) sim $(CONFIG) lane --corner tt -j $(JOBS) --out $(LANE_OUT) 2>&1 | tee $(LANE_LOG); \
	$(call sim_job,$(LANE_LOG),$${PIPESTATUS[0]},lane,--point tt --point 'tt cwire=3e-16' --figures $@)

# The main job's plotting step, one recipe for lane, plots and check: $(call plot_eyes,RUN,OUT) draws
# the read eye at the slicer input and the write eye at the DRAM of the lane point folder RUN into OUT.
plot_eyes = $(PY) -m report.plots $(1) $(2)

lane: $(LANE_TT)/figures.txt ## the main job: the whole lane as transistors at the typical corner, then its eye plots in docs/plots
	$(call plot_eyes,$(LANE_TT),$(LANE_PLOTS))

plots: $(VENV)/stamp ## the read and write eye plots of one lane point, PLOT_RUN into PLOT_OUT (the last step of lane and of check)
	$(call plot_eyes,$(PLOT_RUN),$(PLOT_OUT))

model: $(VENV)/stamp ## the model bench (block runs, interim training, the model's eye) at CORNER
	mkdir -p $(LOGS)
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) -j 1 2>&1 | tee $(LOGS)/model-$(CORNER).log; \
	$(call sim_job,$(LOGS)/model-$(CORNER).log,$${PIPESTATUS[0]},model,--points 1)

# The model bench's worst case at every delay code: each corner's model bench in its own folder,
# then bench.worst_case's sweep over the 64 codes on it (two corners at a time), then the page.
# corners of `make worst-case-codes`
WC_CORNERS ?= tt ss ff
# its run folders, logs and records
WC_OUT ?= build/worst_case_codes
WC_DIR := $(strip $(WC_OUT))
WC_COMMIT := $(shell git rev-parse --short HEAD)   # the commit the runs start on, read once
worst-case-codes: $(VENV)/stamp ## the model bench's worst case at all 64 delay codes at each of WC_CORNERS, then docs/worst-case-codes.md
	mkdir -p $(WC_DIR)
	printf '%s\n' $(WC_CORNERS) | xargs -P 2 -I{} bash -c 'rm -f $(WC_DIR)/{}.json; \
	  $(SIGNOFF) sim $(CONFIG) model --corner {} -j 1 --out $(WC_DIR)/{} > $(WC_DIR)/{}.model.log 2>&1; \
	  $(call sim_job,$(WC_DIR)/{}.model.log,$$?,model,--points 1) || exit 1; \
	  $(PY) -m bench.worst_case sweep $(WC_DIR)/{}/spec/model/{} --out $(WC_DIR)/{}.json \
	    > $(WC_DIR)/{}.log 2>&1; echo "worst-case-codes: corner {}: sweep exit $$?"'
	$(PY) -m bench.worst_case page --corners $(WC_CORNERS) --records $(WC_DIR) \
	  --run "make worst-case-codes WC_CORNERS='$(strip $(WC_CORNERS))'" --commit $(WC_COMMIT)

# The driver fed from the mux over fixed mismatch seeds at each corner, every wire load doubled
# (bench/driver_edges.toml), two corners at a time, then docs/driver-mismatch.md from the runs of all
# three corners in DM_OUT (each corner's run records the commit it ran on). The codes are the ones
# nearest 40 ohm at each corner (tx_driver's header).
# run folders and logs of `make driver-mismatch`
DM_OUT ?= build/driver_mismatch
# mismatch seeds a corner
DM_SEEDS ?= 30
# corners to run (the page reads tt, ss and ff from DM_OUT whichever ran)
DM_CORNERS ?= tt ss ff
DM_DIR := $(strip $(DM_OUT))
DM_COMMIT := $(shell git rev-parse --short HEAD)   # the commit the runs start on, read once
DM_CODES := tt:33:33 ss:42:41 ff:26:26
driver-mismatch: $(VENV)/stamp ## the driver's dead time, overlap and pad skew over DM_SEEDS mismatch seeds at DM_CORNERS with doubled wire, then docs/driver-mismatch.md
	$(if $(filter-out tt ss ff,$(DM_CORNERS)),$(error DM_CORNERS must be among tt ss ff))
	mkdir -p $(DM_DIR)
	printf '%s\n' $(foreach c,$(DM_CORNERS),$(subst :, ,$(filter $(c):%,$(DM_CODES)))) | xargs -P 2 -n 3 bash -c \
	  'rm -rf $(DM_DIR)/$$0; echo $(DM_COMMIT) > $(DM_DIR)/$$0.commit; \
	  $(SIGNOFF) sim bench/driver_edges.toml drv_edges --corner $$0 --at cwire=0.30e-15 -j 1 \
	    -D pu=$$1 -D pd=$$2 -D seeds=$(DM_SEEDS) --out $(DM_DIR)/$$0 > $(DM_DIR)/$$0.log 2>&1; \
	  $(call sim_job,$(DM_DIR)/$$0.log,$$?,drv_edges,--points 1)'
	$(PY) -m bench.driver_mismatch_page --logs $(DM_DIR) --corners tt ss ff --seeds $(DM_SEEDS) \
	  --run "make driver-mismatch DM_SEEDS=$(DM_SEEDS)"

$(MODEL_TT)/model_params.json: $(VENV)/stamp $(SOURCES)
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) model --corner tt -j 1 2>&1 | tee build/model-tt.log; \
	$(call sim_job,build/model-tt.log,$${PIPESTATUS[0]},model,--points 1)

tests/cases/lane_model_tt.json: $(MODEL_TT)/model_params.json ## the logic's lane model case, from the model bench at tt
	$(PY) -m bench.model_case $(MODEL_TT) --commit $$(git rev-parse --short HEAD)

blocks: $(VENV)/stamp ## each block on its own bench, loaded by its next stage (no rows; characterisation)
	$(SIGNOFF) sim bench/blocks/blocks.toml $(BLOCKS) --corner $(CORNER) --at cwire=0.15e-15 -j $(JOBS)

# The delay bench at ss with every wire load at 1 fF (no row sits there: a margin of the line's
# monotonicity), then docs/delay-1ff.md from its point, a failure too; the target fails when the
# bench did not print its figures (bench/sim_job.py) or the page fails, not on signoff's verdict of a row.
DELAY_1FF_OUT := build/signoff/delay_1ff
delay-heavy-wire: $(VENV)/stamp ## the strobe delay line at ss with every wire load at 1 fF, then docs/delay-1ff.md
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) delay --corner ss --at cwire=1e-15 -j 1 --out $(DELAY_1FF_OUT) 2>&1 | tee build/delay-1ff.log; \
	status=$${PIPESTATUS[0]}; \
	$(PY) -m report.delay_1ff $(DELAY_1FF_OUT)/spec/delay/ss_cwire_1e-15 --commit $$(git rev-parse --short HEAD) || exit 1; \
	$(call sim_job,build/delay-1ff.log,$$status,delay,--points 1)

# The plots of the run's own lane point at tt go to build/plots, not docs/plots: CI exercises the
# main job's plotting step on every landing and commits nothing. They are drawn whatever the
# verdict; a failed plot fails the target, and otherwise it ends with signoff's status.
check: test ## the tests, then the whole sign-off run, then the eye plots of its lane point at tt (build/plots), as CI runs it
	mkdir -p build
	$(SIGNOFF) run $(CONFIG) -j $(JOBS) 2>&1 | tee build/signoff-run.log; status=$${PIPESTATUS[0]}; \
	$(call plot_eyes,$(RUN)/spec/lane/tt,build/plots) || exit 1; \
	exit $$status

logic: $(VENV)/stamp ## the logic's cocotb benches in Icarus around the models, and its reset test
	$(PY) -m bench.logic.run

datasheet: $(VENV)/stamp ## docs/datasheet.md (with its budget and plots), the README's results and performance tables, docs/wire-loads.md and the faults table of docs/faults.md, from the last whole run
	$(PY) -m report.budget $(RUN) $$(git rev-parse --short HEAD)
	$(PY) -m report.datasheet $(RUN)
	$(PY) -m report.perf $(RUN)
	$(PY) -m report.wire_loads $(RUN) --commit $$(git rev-parse --short HEAD)
	$(PY) -m report.faults $(RUN) $$(git rev-parse --short HEAD)

# One lane point a map point: `--at cwire=0.15e-15` keeps tt's own wire load and leaves out the
# doubled-wire point that `--corner tt` adds for the wire2x rows (it would double the cost).
selftest-map: $(VENV)/stamp ## the lane as transistors at five points of the model's self-test map at tt (two at a time), then docs/selftest-map.md
	mkdir -p $(SELFTEST_OUT)
	printf '%s\n' $(MAP_POINTS) | xargs -P 2 -I{} bash -c '$(SIGNOFF) sim $(CONFIG) lane --corner tt \
	  --at cwire=0.15e-15 -j 1 -D map_point={} --out $(SELFTEST_OUT)/{} > $(SELFTEST_OUT)/{}.log 2>&1; \
	  $(call sim_job,$(SELFTEST_OUT)/{}.log,$$?,lane,--points 1)'
	$(PY) -m report.selftest_map $(addprefix $(SELFTEST_OUT)/,$(MAP_POINTS)) --commit $$(git rev-parse --short HEAD)

# The sizing tables in the headers of the netlists: every file of ip/spice that carries the
# `* <!-- sizing:begin -->` and `* <!-- sizing:end -->` lines or a `* size:` tag gets the table of its
# tagged devices (report/sizing.py; docs/house-style.md, Sizing tables); a file with a tag but no
# markers, an untagged device or a garbled device line fails the target.
sizing: $(VENV)/stamp ## the sizing tables of the ip/spice files that carry the sizing markers, from their `* size:` tags
	$(PY) -m report.sizing --all

# The layout's PNG, drawn from the final GDS of a finished flow (flow/Makefile's png target, KLayout
# through $(PYTHON_EXE)); the flow bench does not draw it. FLOW_WORK is the flow's folder: by default
# that of `signoff sim $(CONFIG) flow --corner tt -j 1` (build/signoff/dataslice.sim.flow/...).
# flow folder whose routed layout `make flow-png` draws
FLOW_WORK ?= build/signoff/dataslice.sim.flow/spec/flow/tt/flow
# the PNG that `make flow-png` writes
FLOW_PNG ?= docs/plots/flow_layout.png
flow-png: ## the PNG of the logic's routed layout (docs/plots/flow_layout.png) from a finished flow bench run in FLOW_WORK
	$(MAKE) --no-print-directory -f flow/Makefile png WORK=$(FLOW_WORK) PNG=$(FLOW_PNG)

# The slew bench at CORNER in its own folder (signoff sim), then the pad's edges at its four settings
# drawn from that run into docs/plots/slew_edges_CORNER.png, the figure's foot naming the command and
# the commit the run started on; the target fails when the point printed no figures
# (bench/sim_job.py) or the plot fails, not on signoff's verdict of a row.
# run folder and log of `make slew-edges`
SLEW_OUT ?= build/slew
SLEW_COMMIT := $(shell git rev-parse --short HEAD)   # the commit the run starts on, read once
slew-edges: $(VENV)/stamp ## the slew bench at CORNER, then the pad's edges at its four settings in docs/plots/slew_edges_CORNER.png
	mkdir -p $(SLEW_OUT)
	rm -rf $(SLEW_OUT)/$(CORNER); echo $(strip $(SLEW_COMMIT)) > $(SLEW_OUT)/$(CORNER).commit
	$(SIGNOFF) sim $(CONFIG) slew --corner $(CORNER) -j 1 --out $(SLEW_OUT)/$(CORNER) 2>&1 | tee $(SLEW_OUT)/$(CORNER).log; \
	$(call sim_job,$(SLEW_OUT)/$(CORNER).log,$${PIPESTATUS[0]},slew,--points 1) || exit 1; \
	$(PY) -m report.slew_plot $(SLEW_OUT)/$(CORNER)/spec/slew/$(CORNER) docs/plots/slew_edges_$(CORNER).png \
	  --run "signoff sim $(CONFIG) slew --corner $(CORNER) -j 1 --out $(SLEW_OUT)/$(CORNER)" --commit $(strip $(SLEW_COMMIT))

slew-page: $(VENV)/stamp ## docs/slew.md's tables from the runs of make slew-edges at tt, ss and ff in SLEW_OUT
	$(PY) -m report.slew_page --page docs/slew.md $(SLEW_OUT)/tt $(SLEW_OUT)/ss $(SLEW_OUT)/ff

clean: ## remove what the runs built
	rm -rf build

# The offset bench at 200 seeds at ss, three runs at once (bench/offset_stats.toml), then its page.
OFFSET_STATS_RUN := build/signoff/offset_stats.sim.offset_stats/spec/offset_stats/ss
offset-200: $(VENV)/stamp ## the offset bench at 200 mismatch seeds at ss, then docs/offset-statistics.md
	git diff --quiet HEAD -- ip bench meas || { echo "offset-200: commit the circuits and benches first" >&2; exit 1; }
	mkdir -p build
	$(SIGNOFF) sim bench/offset_stats.toml offset_stats --corner ss -j 1 2>&1 | tee build/offset-200.log; \
	$(call sim_job,build/offset-200.log,$${PIPESTATUS[0]},offset_stats,--points 1)
	$(PY) -m report.offset_stats $(OFFSET_STATS_RUN) --commit $$(git rev-parse --short HEAD) --command "make offset-200"
