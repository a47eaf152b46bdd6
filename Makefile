SHELL := /bin/bash
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYP_BENCHES := iout linereg startup iq tcopy psrr loop top

include flow/tmode.mk
include flow/layout.mk
include flow/rules.mk
include flow/sweeps.mk

.PHONY: all build typ test tmode model clean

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

test: build rules-test
	@rc=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c || rc=1; \
	done; exit $$rc

tmode: build
	ngspice -b benches/blk_tmode.sp

model:
	@echo "make $@: not built yet; it stands in signoff/pending"; exit 1

clean:
	rm -rf build
