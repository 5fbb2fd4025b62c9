# Logic: the modulator and its d_cosim link, the logic's benches, synthesis and lint.

IVERILOG ?= iverilog
VVP      ?= vvp
PYTHON   ?= python3

MASH_RTL := rtl/hutil_mash11.sv
LOGIC_RTL := $(MASH_RTL) rtl/hutil_modulus.sv rtl/hutil_edgecount.sv rtl/hutil_bandcal.sv \
             rtl/hutil_bandtable.sv rtl/hutil_lockdet.sv rtl/hutil_regs.sv rtl/hutil_seq.sv rtl/hutil_cpcal.sv \
             rtl/hutil_ctrl.sv
LOGIC_BENCHES := modulus bandcal lockdet regs cpcal ctrl
RESET_DIR ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),build/reset)
LOGIC_BENCH := build/logic/hutil_logic_bench
LOGIC_PARAMS := tests/cases/model_tt.params

# the Icarus image that ngspice's d_cosim loads (sim_args)
build/mash_cosim.vvp: $(MASH_RTL) tb/hutil_mash_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s hutil_mash_cosim -o $@ $^

build/hutil_mash11_tb.vvp: $(MASH_RTL) tb/hutil_mash11_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s hutil_mash11_tb -o $@ $^

.PHONY: logic mash-tb mash-link mash-link-deck logic-tb logic-synth logic-lint reset-test logic-bench \
        reset-check
# Part of make test. The logic bench's program is built here, before signoff runs the benches
# side by side.
logic: mash-tb logic-tb reset-check logic-synth logic-lint build/mash_cosim.vvp mash-link-deck \
       $(LOGIC_BENCH)

mash-tb: build/hutil_mash11_tb.vvp
	$(VVP) -n $< | tee build/hutil_mash11_tb.log
	@tail -n 1 build/hutil_mash11_tb.log | grep -q ' 0 failed$$'

# Fails when tests/cases/mash_link.sp or spice/hutil_mash_link.sp differ from what
# benches/mash_link.py generates (python3 benches/mash_link.py write updates them).
mash-link-deck:
	$(PYTHON) benches/mash_link.py write --check

# the link on transistors at tt, tests/cases/mash_link.sp, counted
mash-link: build/mash_cosim.vvp mash-link-deck
	$(PYTHON) benches/mash_link.py run --folder build/mash_link

# Unit benches: the behavioural MMD (tb/hutil_mmd_model.sv) is compiled with each.
build/logic/hutil_%_tb.vvp: $(LOGIC_RTL) tb/hutil_mmd_model.sv tb/hutil_%_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s hutil_$*_tb -o $@ $(LOGIC_RTL) tb/hutil_mmd_model.sv tb/hutil_$*_tb.sv

# each self-checking, last line "N passed, N failed"
logic-tb: $(foreach b,$(LOGIC_BENCHES),build/logic/hutil_$(b)_tb.vvp)
	@set -e; for b in $(LOGIC_BENCHES); do \
	    $(VVP) -n build/logic/hutil_$${b}_tb.vvp > build/logic/hutil_$${b}_tb.log; \
	    echo "hutil_$${b}_tb: $$(tail -n 1 build/logic/hutil_$${b}_tb.log)"; \
	    grep '^FAIL' build/logic/hutil_$${b}_tb.log || true; \
	    tail -n 1 build/logic/hutil_$${b}_tb.log | grep -q -E '^[0-9]+ passed, 0 failed$$'; \
	done

# No latch, no loop, no error; no initial block in rtl/.
logic-synth: $(LOGIC_RTL)
	@mkdir -p build/logic
	@! grep -n -E '^\s*initial\b' $(LOGIC_RTL)
	cd build/logic && TMPDIR=/tmp yosys -q -l synth.log -p "read_slang $(addprefix ../../,$(LOGIC_RTL)) --top hutil_ctrl; synth -top hutil_ctrl; check -assert; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; tee -o stat.txt stat"
	@grep -E '^ +[0-9]+ cells' build/logic/stat.txt | head -n 1

# -Wall, no waiver
logic-lint: $(LOGIC_RTL)
	verilator --lint-only -Wall --top-module hutil_ctrl $(LOGIC_RTL)

# Bench reset (signoff/hutil.toml): fails when the test can't run or prints no figure.
reset-test: $(LOGIC_RTL) tb/hutil_reset_tb.sv
	@mkdir -p $(RESET_DIR)
	@$(IVERILOG) -g2012 -Wall -s hutil_reset_tb -o $(RESET_DIR)/hutil_reset_tb.vvp $(LOGIC_RTL) tb/hutil_reset_tb.sv
	@$(VVP) -n $(RESET_DIR)/hutil_reset_tb.vvp > $(RESET_DIR)/hutil_reset_tb.log
	@cat $(RESET_DIR)/hutil_reset_tb.log
	@grep -q -E '^unknown_outputs = [0-9]+$$' $(RESET_DIR)/hutil_reset_tb.log

# The reset test's count on a known answer: three unknown bits, and a failed run when the test
# bench can't be built (a stand-in with a port missing).
reset-check: tb/hutil_reset_tb.sv tests/cases/hutil_ctrl_unknown.sv
	@mkdir -p build/logic
	@$(IVERILOG) -g2012 -s hutil_reset_tb -o build/logic/reset_check.vvp tests/cases/hutil_ctrl_unknown.sv tb/hutil_reset_tb.sv
	@$(VVP) -n build/logic/reset_check.vvp | grep -q -x 'unknown_outputs = 3'
	@sed 's/output logic        irq/output logic        irq_missing/; s/assign irq = /assign irq_missing = /' \
	    tests/cases/hutil_ctrl_unknown.sv > build/logic/reset_check_garbled.sv
	@! $(MAKE) -s reset-test LOGIC_RTL=build/logic/reset_check_garbled.sv RESET_DIR=build/logic/reset_garbled > /dev/null 2>&1
	@echo "reset-check: 3 unknown bits counted; a bench that can't build fails"

# Bench logic (signoff/hutil.toml). The model's sources and the Verilated logic come from
# mk/model.mk (included after this file: its variables serve in recipes only). The build's
# output goes to a log so that the bench prints only its own lines.
$(LOGIC_BENCH): tb/hutil_logic_bench.cpp build/model/logic.a \
                $(filter-out model/main.cpp model/test_model.cpp,$(wildcard model/*.cpp)) $(wildcard model/*.h)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -Wall $(VERILATED_FLAGS) -Imodel -o $@ tb/hutil_logic_bench.cpp \
	    $(MODEL_LIB_SRC) build/model/logic.a

logic-bench:
	@mkdir -p build/logic
	@$(MAKE) -s $(LOGIC_BENCH) > build/logic/bench_build.log 2>&1 || { cat build/logic/bench_build.log >&2; exit 1; }
	@$(LOGIC_BENCH) $(LOGIC_PARAMS)
