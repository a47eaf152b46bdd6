# python3 only if it has klayout
RULES_PYTHON = $(or $(PYTHON_EXE),$(shell python3 -c 'import klayout.db' >/dev/null 2>&1 && echo python3),$(error no PYTHON_EXE and python3 has no klayout))

.PHONY: rules rules-test
rules:
	$(RULES_PYTHON) layout/rules.py build/gds/dowref_core.gds dowref_core

rules-test:
	$(RULES_PYTHON) tests/test_rules.py
