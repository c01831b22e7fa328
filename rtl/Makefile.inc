# CALIBRATION LOGIC

CALIB_SOURCES := rtl/calib_fsm.sv rtl/akari_cosim.sv
CALIB_TB      := tests/rtl/calib_fsm_tb.sv
COSIM_DIR     := build/cosim
RTL_SIM_DIR   := build/rtl
NGSPICE_SHARE ?= $(patsubst %/bin/ngspice,%/share/ngspice,$(shell command -v ngspice))
VLNGGEN       ?= $(NGSPICE_SHARE)/scripts/vlnggen

.PHONY: cosim cosim-clean rtl-sim

# COSIM LIBRARIES
cosim: $(COSIM_DIR)/akari_cosim.so $(COSIM_DIR)/akari_cosim_fast.so

$(COSIM_DIR)/akari_cosim.so: COSIM_HOLD := 1800
$(COSIM_DIR)/akari_cosim_fast.so: COSIM_HOLD := 32

# vlnggen names its output after the first argument ending in .v, so with .sv
# sources it writes ".so" and "_obj_dir" into the working folder. Each variant
# is built in a folder of its own and the library is copied out under its name.
# ngspice exits with status 0 when vlnggen stops on an error, so the library
# itself is checked.
$(COSIM_DIR)/%.so: $(CALIB_SOURCES) rtl/Makefile.inc
	rm -rf $(COSIM_DIR)/$*.work
	mkdir -p $(COSIM_DIR)/$*.work
	cd $(COSIM_DIR)/$*.work && ngspice -n -- $(VLNGGEN) -GHOLD=$(COSIM_HOLD) \
	  --top-module akari_cosim $(abspath $(CALIB_SOURCES)) > vlnggen.log 2>&1
	test -f $(COSIM_DIR)/$*.work/.so || { cat $(COSIM_DIR)/$*.work/vlnggen.log; exit 1; }
	cp $(COSIM_DIR)/$*.work/.so $@

cosim-clean:
	rm -rf $(COSIM_DIR)

# ICARUS TESTBENCH
$(RTL_SIM_DIR)/calib_fsm_tb.vvp: rtl/calib_fsm.sv $(CALIB_TB) rtl/Makefile.inc
	mkdir -p $(RTL_SIM_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $@ rtl/calib_fsm.sv $(CALIB_TB)

rtl-sim: $(RTL_SIM_DIR)/calib_fsm_tb.vvp
	vvp -n $< | tee $(RTL_SIM_DIR)/calib_fsm_tb.log
	grep -qx PASS $(RTL_SIM_DIR)/calib_fsm_tb.log
