SHELL := /bin/bash
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYP_BENCHES := iout linereg startup iq tcopy psrr loop top

include flow/tmode.mk
include flow/layout.mk
include flow/rules.mk
include flow/sweeps.mk
include flow/views.mk

.PHONY: all build typ test psrr-known tmode model plots datasheet clean

all: build

build: tmode-vvp

# One bench at a time at tt; each prints its figures, the last lines are the table.
typ: build
	@mkdir -p build/typ
	@for b in $(TYP_BENCHES); do \
	  echo "== $$b (tt)"; \
	  $(SIGNOFF) sim signoff/dowref.toml $$b --corner tt 2>&1 | tee build/typ/$$b.log; \
	  test $${PIPESTATUS[0]} -eq 0 || exit 1; \
	done
	@echo "== pd (ff_hot, the row's corner)"
	@$(SIGNOFF) sim signoff/dowref.toml pd --corner ff_hot 2>&1 | tee build/typ/pd.log; \
	  test $${PIPESTATUS[0]} -eq 0
	@echo; echo "Rows at tt (pd at ff_hot), from build/signoff/dowref.sim.*/spec/table.md:"
	@echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
	@echo "|---|---|---|---|---|---|---|---|"
	@for b in $(TYP_BENCHES) pd; do tail -n +3 build/signoff/dowref.sim.$$b/spec/table.md; done

# signoff/dowref.toml, the longest, beside the other configurations run one after another,
# each on every core; the logs are printed whole, in order, when all have ended
test: build rules-test psrr-known views-test rnm-test
	@mkdir -p build/test && rm -f build/test/*
	@run() { n=$$(basename $$1 .toml); $(SIGNOFF) run $$1 > build/test/$$n.log 2>&1; echo $$? > build/test/$$n.rc; }; \
	run signoff/dowref.toml & \
	for c in $(filter-out signoff/dowref.toml,$(CONFIGS)); do run $$c; done; wait; \
	rc=0; for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); echo "== signoff run $$c"; cat build/test/$$n.log; \
	  [ "$$(cat build/test/$$n.rc 2>/dev/null)" = 0 ] || rc=1; \
	done; exit $$rc

# the psrr deck's measurement read on stand-ins of known rejection
psrr-known:
	python3 tests/test_psrr_known.py

tmode: tmode-vvp
	@$(MAKE) -s tmode-bench
	@$(MAKE) -s tmode-reset
	ngspice -b benches/blk_tmode.sp

# matplotlib for the plots, in a folder of its own
PLOT_PYTHON := build/plot-venv/bin/python
$(PLOT_PYTHON):
	python3 -m venv build/plot-venv
	build/plot-venv/bin/pip install -q matplotlib numpy

model: $(PLOT_PYTHON)
	$(PLOT_PYTHON) model/dvfs.py

# Figures 1 to 3 and 6 of the datasheet, from signoff sim runs at this commit
plots: $(PLOT_PYTHON) build
	$(PLOT_PYTHON) doc/plots.py

# the datasheet's characteristics from a whole signoff run: make datasheet RUN="..."
datasheet:
	@test -n "$(RUN)" || { echo "make datasheet RUN=\"the run's name\" [SIGNOFF_OUT=build/signoff]"; exit 1; }
	python3 doc/datasheet.py "$(RUN)" $(SIGNOFF_OUT)

clean:
	rm -rf build
