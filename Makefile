# gantank: make quadrature runs the main bench at typical, make test runs every check

CONFIG := signoff/gantank.toml
PYTHON ?= python3
CORNER ?= tt

.PHONY: quadrature bench test signoff pytest tools clean

quadrature:
	signoff sim $(CONFIG) quadrature --corner $(CORNER) --samples 0

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: tools signoff pytest

signoff:
	signoff run $(CONFIG)

pytest:
	$(PYTHON) -m pytest -q tests

tools:
	@$(PYTHON) -c "import pytest, numpy" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy

clean:
	rm -rf build spec
