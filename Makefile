# ============================================================================
# Makefile      Lock, tests, sign-off and plots of quelldrift
# ============================================================================

SHELL  := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/quelldrift.toml
CORE_CONFIG := signoff/qd_vco_core.toml
export PDK_ROOT ?= /opt/pdk

.PHONY: all lock test signoff loop-full swaps plots synth logic-test iq-state layout extract lvs-core layout-plot blocks datasheet integration flow clean

# typical lock on transistors
all: lock

lock:
	signoff sim $(CONFIG) loop --corner tt

# generic synthesis of the control logic, log in build/synth.log
synth:
	@mkdir -p build
	yosys -q -l build/synth.log -p "read_slang -Wextra -Wconversion $(wildcard rtl/*.sv); synth -top qd_ctrl; check -assert; tee -o build/synth_stat.txt stat"
	@grep -E "^ +[0-9]+ cells$$" build/synth_stat.txt | tail -1

# synthesis check, reset test, directed cases and the bench's pieces
logic-test:
	$(PYTHON) -m pytest -q tests/test_rtl.py tests/test_bench_logic.py tests/test_cosim.py tests/test_bench_flow.py

# control logic through ORFS to a routed block, and its figures
flow:
	$(PYTHON) -m quelldrift.bench.flow

# unit tests, the drawn core and its match, then both sign-offs whole
test:
	$(PYTHON) -m pytest -q tests
	$(MAKE) lvs-core
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@mkdir -p build
	signoff run $(CORE_CONFIG) 2>&1 | tee build/signoff-core.log; test $${PIPESTATUS[0]} -eq 0
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log; test $${PIPESTATUS[0]} -eq 0

signoff:
	signoff run $(CONFIG)

# README results table from the last whole run
results:
	$(PYTHON) -m quelldrift.results $(CONFIG) signoff/pending build/signoff/quelldrift/spec

# settled start of the iq bench, after any change to the circuits
iq-state:
	rm -f benches/iq_state/*.txt
	signoff sim $(CONFIG) iq_state --corner tt,slow,fast --samples 0 -j 2

# full transistor loop, over 30 minutes a corner
loop-full:
	signoff sim $(CONFIG) loop_full --corner tt

# behavioural loop, then one block swapped for transistors at a time
swaps:
	signoff sim $(CONFIG) loop_swaps --corner tt

# tuning curves and lock transient, from fresh runs at tt
plots:
	signoff sim $(CONFIG) tuning --corner tt
	signoff sim $(CONFIG) loop --corner tt
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) -m quelldrift.plots

# macro model against the loop model's lock time
integration:
	$(PYTHON) -m quelldrift.bench.integration

# block benches at tt, for the datasheet's power by block
BLOCK_BENCHES := blk_bias blk_cp blk_pfd blk_div16 blk_div2 blk_outbuf
blocks:
	for bench in $(BLOCK_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt -j 1 --out build/blocks/$$bench || exit 1; \
	done

# datasheet tables from the last whole run of both configurations and the
# block benches, e.g. make datasheet RUN="whole run at commit abc1234"
datasheet:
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

lvs-core: extract
	$(PYTHON) layout/lvs.py build/layout/qd_vco_core.ext.spice circuits/qd_vco_core.sp build/layout/lvs

clean:
	rm -rf build
