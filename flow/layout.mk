# The drawn cells: one klayout.db script each in layout/, the shared primitives in
# layout/prims.py.
#   make layout   build/gds/CELL.gds (never committed) for each drawn cell, redrawn when its
#                 script or the primitives change; the core's PNG in doc/, the others' in
#                 build/png/; then the project's own rules (LU.b, wide-metal spacing) on each
#   make lvs      signoff's LVS of each drawn cell, in its own configuration
#   make pex      signoff's extraction: build/extracted/CELL.spice
# The GDS are not committed, so `make build` (and with it `make test`) draws them first.
LAYOUT_PYTHON = $(or $(PYTHON_EXE),$(shell python3 -c 'import klayout.db' >/dev/null 2>&1 && echo python3),$(error no PYTHON_EXE and python3 has no klayout))
DRAWN := dowref_core dowref_amp dowref_bias dowref_start dowref_out dowref_ctl
DRAWN_GDS := $(DRAWN:%=build/gds/%.gds)

.PHONY: layout lvs pex
build: layout

layout: $(DRAWN_GDS)
	@for c in $(DRAWN); do \
	  echo "rules: $$c"; $(LAYOUT_PYTHON) layout/rules.py build/gds/$$c.gds $$c || exit 1; \
	done

build/gds/dowref_core.gds: layout/dowref_core.py layout/prims.py
	$(LAYOUT_PYTHON) $< --png doc/dowref_core_layout.png

build/gds/%.gds: layout/%.py layout/prims.py
	$(LAYOUT_PYTHON) $< --png build/png/$*.png

lvs: layout
	@for c in $(DRAWN); do $(SIGNOFF) run signoff/$$c.toml --only lvs || exit 1; done

pex: layout
	@for c in $(DRAWN); do $(SIGNOFF) extract signoff/$$c.toml $$c || exit 1; done
