# The logic's OpenROAD flow (included by the Makefile).
#   make flow          bench flow alone, in build/flow_run (about 10 minutes)
#   make layout-png    doc/img/layout_logic.png from that run's routed logic, by KLayout

PYTHON_EXE ?= python3
FLOW_RESULTS ?= build/flow_run/spec/flow/tt/orfs/results/asap7/hutil_ctrl/base

.PHONY: flow layout-png
flow:
	$(SIGNOFF) sim $(CONFIG) flow --out build/flow_run

layout-png:
	$(PYTHON_EXE) flow/layout_png.py $(FLOW_RESULTS) doc/img/layout_logic.png
