# HUTIL: fractional-N clock synthesiser IP (ASAP7, 0.7 V, pre-layout).
#   make test   what CI runs: unit tests of the measurements and the logic, then the sign-off
#   make loop   the closed loop on transistors at the typical corner, printing its figures
#   make vco    the oscillator bench at the typical corner (likewise mmd, ilfd, cmp, cp)
#   make ilfd-ratio  the divider's free-running ratio at tt, PASS or FAIL (part of make test)
#   make flow   the logic through the stock OpenROAD flow, its slacks and violations
#   make plots  doc/img/*.png from the run folders of the last `signoff run` (needs matplotlib)
SHELL := /bin/bash
export TMPDIR := /tmp
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/hutil.toml

.PHONY: test unit logic signoff pending loop vco ilfd mmd cmp cp ilfd-ratio plots clean

# mk/*.mk add their own checks to TEST_PARTS.
TEST_PARTS :=
-include mk/*.mk

test: unit logic $(TEST_PARTS) signoff

unit:
	$(PYTHON) tools/junctions.py --check
	$(PYTHON) tools/ilfd_from_vco.py --check
	$(PYTHON) -m pytest -q tests
	$(PYTHON) benches/ilfd_ratio.py

signoff: pending
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@grep -v -E '^\s*(#|$$)' signoff/pending

loop vco ilfd mmd cmp cp:
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

ilfd-ratio:
	$(PYTHON) benches/ilfd_ratio.py

plots:
	$(PYTHON) doc/plots.py build/signoff/hutil

clean:
	rm -rf build
