# Loop model: C++ around the Verilated logic.

VERILATOR ?= verilator
CXX ?= g++
MODEL_DIR := build/model
MODEL_RTL := $(wildcard rtl/*.sv)
MODEL_LIB_SRC := model/loop.cpp model/params.cpp model/logic.cpp model/cases.cpp
MODEL_HDR := model/hutil_model.h model/cases.h
MODEL_CXXFLAGS := -O2 -std=c++17 -pthread
VERILATOR_ROOT_DIR = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
# Verilator's headers as system headers: the model's own warnings only
VERILATED_FLAGS = -isystem $(VERILATOR_ROOT_DIR)/include -isystem $(VERILATOR_ROOT_DIR)/include/vltstd \
                  -isystem $(MODEL_DIR)/ctrl -isystem $(MODEL_DIR)/mash

.PHONY: model model-test trim-codes trim-codes-sweep
TEST_PARTS += model-test

model: $(MODEL_DIR)/hutil_model $(MODEL_DIR)/test_model

$(MODEL_DIR)/ctrl/Vhutil_ctrl.h: $(MODEL_RTL)
	rm -rf $(MODEL_DIR)/ctrl && mkdir -p $(MODEL_DIR)/ctrl
	$(VERILATOR) --cc -O3 --Mdir $(MODEL_DIR)/ctrl --prefix Vhutil_ctrl --top-module hutil_ctrl $(MODEL_RTL)

$(MODEL_DIR)/mash/Vhutil_mash11.h: rtl/hutil_mash11.sv
	rm -rf $(MODEL_DIR)/mash && mkdir -p $(MODEL_DIR)/mash
	$(VERILATOR) --cc -O3 --Mdir $(MODEL_DIR)/mash --prefix Vhutil_mash11 --top-module hutil_mash11 $<

# the Verilated logic and Verilator's runtime, one archive
$(MODEL_DIR)/logic.a: $(MODEL_DIR)/ctrl/Vhutil_ctrl.h $(MODEL_DIR)/mash/Vhutil_mash11.h
	rm -rf $(MODEL_DIR)/obj && mkdir -p $(MODEL_DIR)/obj
	cd $(MODEL_DIR)/obj && for f in ../ctrl/*.cpp ../mash/*.cpp \
	    $(VERILATOR_ROOT_DIR)/include/verilated.cpp $(VERILATOR_ROOT_DIR)/include/verilated_threads.cpp; do \
	    $(CXX) $(MODEL_CXXFLAGS) $(VERILATED_FLAGS) -c $$f -o $$(basename $$(dirname $$f))_$$(basename $$f .cpp).o || exit 1; \
	done
	ar rcs $@ $(MODEL_DIR)/obj/*.o

$(MODEL_DIR)/hutil_model: model/main.cpp $(MODEL_LIB_SRC) $(MODEL_HDR) $(MODEL_DIR)/logic.a
	$(CXX) $(MODEL_CXXFLAGS) -Wall $(VERILATED_FLAGS) -o $@ model/main.cpp $(MODEL_LIB_SRC) $(MODEL_DIR)/logic.a

$(MODEL_DIR)/test_model: model/test_model.cpp $(MODEL_LIB_SRC) $(MODEL_HDR) $(MODEL_DIR)/logic.a
	$(CXX) $(MODEL_CXXFLAGS) -Wall $(VERILATED_FLAGS) -o $@ model/test_model.cpp $(MODEL_LIB_SRC) $(MODEL_DIR)/logic.a

model-test: $(MODEL_DIR)/test_model
	$(MODEL_DIR)/test_model

# The band-to-trim codes from the last signoff run's bench model at tt, ss and ff (held in the
# logic's TRIM table as its reset values)
trim-codes:
	$(PYTHON) benches/model.py trim-codes $(foreach c,tt ss ff,build/signoff/hutil/spec/model/$(c)/model.params)

# The same from the every-channel sweep: each band centred over the channels that lock on it
trim-codes-sweep:
	$(PYTHON) benches/model.py trim-codes-sweep $(foreach c,tt ss ff,build/signoff/hutil/spec/model/$(c))
