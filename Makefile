# ============================================================================
# Makefile      Lock, tests, sign-off and plots of quelldrift
# ============================================================================

SHELL       := /bin/bash
BASE_PYTHON ?= /usr/bin/python3
PYTHON_EXE  ?= /opt/eda/bin/python3
VENV        := $(CURDIR)/build/venv
VENV_READY  := $(VENV)/installed
PYTHON      := $(VENV)/bin/python
CONFIG      := signoff/quelldrift.toml
CORE_CONFIG := signoff/qd_vco_core.toml
export PDK_ROOT ?= /opt/pdk

# The venv goes first on PATH because signoff runs the post scripts with
# python3 -m. The caches and Yosys's command history stay in build so that
# HOME is never read.
export PATH           := $(VENV)/bin:$(PATH)
export PIP_CACHE_DIR  := $(CURDIR)/build/cache/pip
export MPLCONFIGDIR   := $(CURDIR)/build/cache/matplotlib
export XDG_CACHE_HOME := $(CURDIR)/build/cache
export XDG_STATE_HOME := $(CURDIR)/build/cache/state

.PHONY: all lock test signoff results loop-full swaps plots synth logic-test iq-state slice-split layout extract lvs-core layout-plot blocks datasheet integration routed flow clean

# typical lock on transistors
all: lock

# python environment, remade when requirements.txt changes
$(VENV_READY): requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# Benches holding the core simulate its own extraction, which a fresh clone
# lacks, so their targets remake it first.
lock: extract $(VENV_READY)
	signoff sim $(CONFIG) loop --corner tt

# generic synthesis of the control logic, log in build/synth.log
synth:
	@mkdir -p build
	yosys -q -l build/synth.log -p "read_slang -Wextra -Wconversion $(wildcard rtl/*.sv); synth -top qd_ctrl; check -assert; tee -o build/synth_stat.txt stat"
	@grep -E "^ +[0-9]+ cells$$" build/synth_stat.txt | tail -1

# synthesis check, reset test, directed cases and the bench's pieces
logic-test: $(VENV_READY)
	$(PYTHON) -m pytest -q tests/test_rtl.py tests/test_bench_logic.py tests/test_cosim.py tests/test_bench_flow.py

# control logic through ORFS to a routed block in build/flow, and its figures
routed: $(VENV_READY)
	$(PYTHON) -m quelldrift.bench.flow

# the same, with the block's typical power copied to flow/, where the loop
# bench reads it and the sign-off holds it to a fresh make routed
flow: routed
	cp build/flow/qd_ctrl_power.toml flow/qd_ctrl_power.toml

# unit tests, the drawn core and its match, the routed logic, then both
# sign-offs whole
test: $(VENV_READY)
	$(PYTHON) -m pytest -q tests
	$(MAKE) lvs-core
	$(MAKE) routed
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@mkdir -p build
	signoff run $(CORE_CONFIG) 2>&1 | tee build/signoff-core.log; test $${PIPESTATUS[0]} -eq 0
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log; test $${PIPESTATUS[0]} -eq 0

signoff: extract $(VENV_READY)
	signoff run $(CONFIG)

# README results table from the last whole run
results: $(VENV_READY)
	$(PYTHON) -m quelldrift.results $(CONFIG) signoff/pending build/signoff/quelldrift/spec

# settled start of the iq bench, after any change to the circuits
iq-state: extract $(VENV_READY)
	rm -f benches/iq_state/*.txt
	signoff sim $(CONFIG) iq_state --corner tt,slow,fast --samples 0 -j 2

# slices' delay spread by stage, from mismatch samples of the outbuf bench
slice-split: extract $(VENV_READY)
	signoff sim $(CONFIG) outbuf --corner tt,slow,fast --samples 12 -j 8 --out build/slice_split
	$(PYTHON) -m quelldrift.bench.slice_split build/slice_split --corner tt --corner slow --corner fast

# full transistor loop, over 30 minutes a corner
loop-full: extract $(VENV_READY)
	signoff sim $(CONFIG) loop_full --corner tt

# behavioural loop, then one block swapped for transistors at a time
swaps: extract $(VENV_READY)
	signoff sim $(CONFIG) loop_swaps --corner tt

# tuning curves and lock transient, from fresh runs at tt
plots: extract $(VENV_READY)
	signoff sim $(CONFIG) tuning --corner tt
	signoff sim $(CONFIG) loop --corner tt
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) -m quelldrift.plots

# macro model against the loop model's lock time
integration: $(VENV_READY)
	$(PYTHON) -m quelldrift.bench.integration

# block benches at tt, for the datasheet's power by block
BLOCK_BENCHES := blk_bias blk_cp blk_pfd blk_div16 blk_div2 blk_outbuf
blocks: $(VENV_READY)
	for bench in $(BLOCK_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt -j 1 --out build/blocks/$$bench || exit 1; \
	done

# datasheet tables from the last whole run of both configurations and the
# block benches, e.g. make datasheet RUN="whole run at commit abc1234"
datasheet: $(VENV_READY)
	test -n "$(RUN)" || { echo "make datasheet needs RUN=..." >&2; exit 1; }
	$(PYTHON) -m quelldrift.datasheet $(CONFIG) signoff/pending build/signoff/quelldrift/spec \
		--core-report build/signoff/qd_vco_core/report.json --blocks build/blocks \
		--run "$(RUN)" --blocks-run "$${BLOCKS_RUN:-make blocks}" --document doc/datasheet.rst

# drawn oscillator core, build/layout/qd_vco_core.gds
layout:
	$(PYTHON_EXE) layout/qd_vco_core.py

# its own extraction, which the benches simulate, and the match that stands
# in for the tool's LVS of the core
extract: layout
	$(PYTHON_EXE) layout/extract.py build/layout/qd_vco_core.gds circuits/qd_vco_core.sp \
		build/layout/qd_vco_core.ext.spice --varactor circuits/qd_varactor.sp

# picture of the drawn core for the README
layout-plot: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/qd_vco_core.gds -rd png=doc/plots/layout.png

lvs-core: extract $(VENV_READY)
	$(PYTHON) layout/lvs.py build/layout/qd_vco_core.ext.spice circuits/qd_vco_core.sp build/layout/lvs

clean:
	rm -rf build
