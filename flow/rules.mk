# python3 only if it has klayout; `make layout` runs layout/rules.py on each drawn cell
RULES_PYTHON = $(or $(PYTHON_EXE),$(shell python3 -c 'import klayout.db' >/dev/null 2>&1 && echo python3),$(error no PYTHON_EXE and python3 has no klayout))

.PHONY: rules-test
rules-test:
	$(RULES_PYTHON) tests/test_rules.py
