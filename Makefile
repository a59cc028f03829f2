# ============================================================================
# Makefile      Lock, tests, sign-off and plots of quelldrift
# ============================================================================

SHELL  := /bin/bash
PYTHON ?= python3
CONFIG := signoff/quelldrift.toml
export PDK_ROOT ?= /opt/pdk

.PHONY: all lock test signoff loop-full swaps plots synth logic-test iq-state clean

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
	$(PYTHON) -m pytest -q tests/test_rtl.py tests/test_bench_logic.py tests/test_cosim.py

# unit tests, then the whole sign-off
test:
	$(PYTHON) -m pytest -q tests
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@mkdir -p build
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

clean:
	rm -rf build
