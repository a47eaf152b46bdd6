# dowref_core drawn, checked and extracted.
#   make layout   build/gds/dowref_core.gds (never committed) and the PNG of the layout,
#                 doc/dowref_core_layout.png (committed with layout/dowref_core.py), then
#                 the project's own rules (LU.b, wide-metal spacing) on the GDS
#   make lvs      signoff's LVS of the core alone
#   make pex      signoff's extraction: build/extracted/dowref_core.spice
# The GDS is not committed, so `make build` (and with it `make test`) draws it first.
LAYOUT_PYTHON = $(or $(PYTHON_EXE),$(shell python3 -c 'import klayout.db' >/dev/null 2>&1 && echo python3),$(error no PYTHON_EXE and python3 has no klayout))

.PHONY: layout lvs pex
build: layout

layout:
	$(LAYOUT_PYTHON) layout/dowref_core.py --png doc/dowref_core_layout.png
	$(MAKE) rules

lvs: layout
	$(SIGNOFF) run signoff/dowref_core.toml --only lvs

pex: layout
	$(SIGNOFF) extract signoff/dowref_core.toml dowref_core
