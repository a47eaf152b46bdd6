# Test-mode controller compiled for ngspice d_cosim (simulation="ivlng").
# Include from the top Makefile: include flow/tmode.mk
# The .vvp must come from Icarus 13 (/usr/local/bin), the release of the
# libvvp.so that ngspice loads; /usr/bin/iverilog is 12.
# The wrapper is compiled first: its `timescale also covers the RTL after it,
# and -s names it as the one root, the module whose ports d_cosim uses.

IVERILOG ?= /usr/local/bin/iverilog

TMODE_TOP := dowref_tmode_cosim
TMODE_SRC := rtl/dowref_tmode_cosim.sv rtl/dowref_tmode.sv
TMODE_VVP := build/dowref_tmode.vvp

.PHONY: tmode-vvp
tmode-vvp: $(TMODE_VVP)

$(TMODE_VVP): $(TMODE_SRC) flow/tmode.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s $(TMODE_TOP) -o $@ $(TMODE_SRC)

# Self-checking bench (with the real-number model) and reset test, in Icarus. The
# output is passed on only from a clean run with one figure line; failed checks do
# not fail the target, the sign-off judges the figure.
TMODE_TB_SRC    := tb/dowref_tmode_tb.sv rtl/dowref_tmode.sv model/dowref_rnm.sv
TMODE_TB_VVP    := build/tmode/dowref_tmode_tb.vvp
TMODE_RESET_SRC := tb/dowref_tmode_reset_tb.sv rtl/dowref_tmode.sv
TMODE_RESET_VVP := build/tmode/dowref_tmode_reset_tb.vvp

# $(call tmode_run,VVP,FIGURE)
define tmode_run
	@log=$(basename $(1)).log; \
	vvp -N $(1) > $$log 2>&1; rc=$$?; \
	if [ $$rc -ne 0 ] || grep -q -E '^(ERROR|FATAL|internal error)' $$log || \
	   [ "$$(grep -c -E '^$(2) = [0-9]+$$' $$log)" != 1 ]; then \
	  grep -v -E '^$(2) = ' $$log >&2; \
	  echo "$@: no figure from $(1) (vvp exit $$rc, an error line, or not one $(2) line)" >&2; \
	  exit 1; \
	fi; \
	cat $$log
endef

.PHONY: tmode-bench tmode-reset
tmode-bench: $(TMODE_TB_VVP)
	$(call tmode_run,$<,failures)

tmode-reset: $(TMODE_RESET_VVP)
	$(call tmode_run,$<,unknown_outputs)

# -Wno-timescale: the controller has no delays, and takes the bench's time unit
$(TMODE_TB_VVP): $(TMODE_TB_SRC) flow/tmode.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s dowref_tmode_tb -o $@ $(TMODE_TB_SRC)

$(TMODE_RESET_VVP): $(TMODE_RESET_SRC) flow/tmode.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s dowref_tmode_reset_tb -o $@ $(TMODE_RESET_SRC)
