# Verilated offset_search for ngspice d_cosim

BUILD_DIR := $(abspath $(CURDIR)/../build)
WORK_DIR  := $(BUILD_DIR)/offset_search_cosim_obj
LIBRARY   := $(BUILD_DIR)/offset_search_cosim.so
SOURCES   := $(CURDIR)/offset_search_cosim.sv $(CURDIR)/offset_search.sv
NGSPICE   ?= ngspice

.PHONY: all clean

all: $(LIBRARY)

# vlnggen names its output after the first source ending in .v, so with .sv
# sources it writes a bare ".so". We build in a scratch folder and rename.
# --x-initial-edge lets rst_n low at time zero act as a reset edge, because
# Verilator is two-state and would otherwise start every flop at zero.
$(LIBRARY): $(SOURCES) Makefile
	rm -rf $(WORK_DIR)
	mkdir -p $(WORK_DIR)
	cd $(WORK_DIR) && $(NGSPICE) vlnggen -- --x-initial-edge \
		--top-module offset_search_cosim $(SOURCES) < /dev/null
	test -f $(WORK_DIR)/.so
	mv $(WORK_DIR)/.so $@

clean:
	rm -rf $(WORK_DIR) $(LIBRARY)
