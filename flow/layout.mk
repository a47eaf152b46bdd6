# The drawn cells: one klayout.db script each in layout/, the shared primitives in
# layout/prims.py; the macro placed and wired by layout/dowref.py.
#   make layout   build/gds/CELL.gds (never committed) for each drawn cell and the macro,
#                 redrawn when a script, the primitives or a placed cell change; the core's
#                 and the macro's PNG in doc/, the others' in build/png/; then the project's
#                 own rules (LU.b, wide-metal spacing) on each
#   make lvs      signoff's LVS of each drawn cell and of the macro, in its own configuration
#   make pex      signoff's extraction: build/extracted/CELL.spice
#   make wires    analog/dowref_wires.spice from the macro's extraction (analog/wires.py);
#                 `make build` writes the same file to build/wires/, which dowref_macro.toml
#                 holds equal to the committed one
# The GDS are not committed, so `make build` (and with it `make test`) draws them first.
LAYOUT_PYTHON = $(or $(PYTHON_EXE),$(shell python3 -c 'import klayout.db' >/dev/null 2>&1 && echo python3),$(error no PYTHON_EXE and python3 has no klayout))
DRAWN := dowref_core dowref_amp dowref_bias dowref_start dowref_out dowref_ctl
DRAWN_GDS := $(DRAWN:%=build/gds/%.gds)

.PHONY: layout lvs pex wires
build: layout build/wires/dowref_wires.spice

layout: $(DRAWN_GDS) build/gds/dowref.gds
	@for c in $(DRAWN) dowref; do \
	  echo "rules: $$c"; $(LAYOUT_PYTHON) layout/rules.py build/gds/$$c.gds $$c || exit 1; \
	done

build/gds/dowref_core.gds: layout/dowref_core.py layout/prims.py
	$(LAYOUT_PYTHON) $< --png doc/dowref_core_layout.png

build/gds/%.gds: layout/%.py layout/prims.py
	$(LAYOUT_PYTHON) $< --png build/png/$*.png

build/gds/dowref.gds: layout/dowref.py layout/prims.py $(DRAWN_GDS)
	$(LAYOUT_PYTHON) $< --png doc/dowref_layout.png

build/wires/dowref_wires.spice: analog/wires.py analog/dowref_cells.spice $(DRAWN_GDS) build/gds/dowref.gds
	@mkdir -p $(@D)
	@for c in $(DRAWN) dowref; do \
	  cfg=signoff/$$c.toml; [ $$c = dowref ] && cfg=signoff/dowref_macro.toml; \
	  $(SIGNOFF) extract $$cfg $$c || exit 1; \
	done
	python3 analog/wires.py build/extracted $@

wires: build/wires/dowref_wires.spice
	cp $< analog/dowref_wires.spice

lvs: layout
	@for c in $(DRAWN) dowref_macro; do $(SIGNOFF) run signoff/$$c.toml --only lvs || exit 1; done

pex: layout
	@for c in $(DRAWN); do $(SIGNOFF) extract signoff/$$c.toml $$c || exit 1; done
	$(SIGNOFF) extract signoff/dowref_macro.toml dowref
