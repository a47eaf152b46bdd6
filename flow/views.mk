# The views that a die takes, built and never committed (layout/views.py):
#   make views       build/views/: the macro's GDS, and dowref.lef, dowref.v, dowref.sym,
#                    pins.md from it and analog/dowref.spice; dowref_tmode.gds, the routed
#                    controller from flow/run.sh
#   make views-test  the generator on small drawn cases, the symbol through xschem's netlister,
#                    the model's ports against the subckt (tests/test_views.py)
#   make rnm-test    the model behind the stub's ports (model/dowref.sv), its bench
#                    tb/dowref_tb.sv in Icarus and in Verilator
#   make datasheet-pins   build/views/pins.md into doc/datasheet.md, between its markers
VIEWS := build/views
FLOW_GDS := build/flow/results/ihp-sg13g2/dowref_tmode/base/6_final.gds
RNM_SRC := tb/dowref_tb.sv model/dowref.sv model/dowref_rnm.sv

.PHONY: views views-test rnm-test datasheet-pins
# the LEF for signoff/dowref_macro.toml's lef check; the controller's flow is not rerun here
build: $(VIEWS)/dowref.lef
views: $(VIEWS)/dowref.gds $(VIEWS)/dowref.lef $(VIEWS)/pins.md $(VIEWS)/dowref.v $(VIEWS)/dowref.sym \
  $(VIEWS)/dowref_tmode.gds

# build/gds/dowref.gds is flow/layout.mk's
$(VIEWS)/dowref.lef $(VIEWS)/pins.md $(VIEWS)/dowref.v $(VIEWS)/dowref.sym &: build/gds/dowref.gds layout/views.py analog/dowref.spice
	$(LAYOUT_PYTHON) layout/views.py build/gds/dowref.gds $(VIEWS)

# the flow again whenever its inputs are newer than its result; a failed flow leaves none
$(FLOW_GDS): flow/run.sh flow/config.mk flow/dowref_tmode.sdc $(wildcard flow/*.tcl) rtl/dowref_tmode.sv
	flow/run.sh || { rm -f $@; exit 1; }

$(VIEWS)/dowref.gds: build/gds/dowref.gds
	@mkdir -p $(@D)
	cp $< $@

$(VIEWS)/dowref_tmode.gds: $(FLOW_GDS)
	@mkdir -p $(@D)
	cp $< $@

datasheet-pins: $(VIEWS)/pins.md
	awk -v table=$< 'BEGIN { while ((getline line < table) > 0) text = text line "\n" } \
	  /^<!-- pins: end -->$$/ { skip = 0 } !skip { print } \
	  /^<!-- pins: begin -->$$/ { printf "%s", text; skip = 1 }' doc/datasheet.md > build/datasheet.md
	@grep -q '^<!-- pins: end -->$$' build/datasheet.md || { echo "doc/datasheet.md has no pins markers" >&2; exit 1; }
	mv build/datasheet.md doc/datasheet.md

views-test:
	$(LAYOUT_PYTHON) tests/test_views.py

# a run passes on exit 0 with its last check line "failures = 0"
define rnm_run
	@$(1) > $(2) 2>&1; rc=$$?; cat $(2); \
	  if [ $$rc -ne 0 ] || ! grep -qx 'failures = 0' $(2); then echo "rnm-test: $(1) failed (exit $$rc)" >&2; exit 1; fi
endef

rnm-test:
	@mkdir -p build/rnm
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s dowref_tb -o build/rnm/dowref_tb.vvp $(RNM_SRC)
	$(call rnm_run,vvp -N build/rnm/dowref_tb.vvp,build/rnm/icarus.log)
	rm -rf build/rnm/verilator
	verilator --binary --sched-zero-delay --top-module dowref_tb -Mdir build/rnm/verilator -j 2 \
	  $(RNM_SRC) > build/rnm/verilator_build.log 2>&1 || { cat build/rnm/verilator_build.log; exit 1; }
	$(call rnm_run,build/rnm/verilator/Vdowref_tb,build/rnm/verilator.log)
