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
