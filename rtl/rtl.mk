# Calibration logic: d_cosim library, stdcell netlist and logic bench (run from the project root)

RTL_DIR   ?= rtl
COSIM_DIR ?= build/cosim
LOGIC_DIR ?= build/logic
NGSPICE   ?= ngspice
YOSYS     ?= yosys
PYTHON    ?= python3

LOGIC_RTL     := $(RTL_DIR)/naktu_cal.sv
COSIM_LIB     := $(COSIM_DIR)/naktu_cal_cosim.so
LOGIC_NETLIST := $(LOGIC_DIR)/naktu_cal.spice

.PHONY: cosim logic-netlist logic

cosim: $(COSIM_LIB)

# vlnggen names the library after the first source that ends in .v and exits 0 when Verilator
# fails, so the wrapper is copied under a .v name and the library is checked afterwards.
$(COSIM_LIB): $(RTL_DIR)/naktu_cal_cosim.sv $(LOGIC_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cp $(RTL_DIR)/naktu_cal_cosim.sv $(COSIM_DIR)/naktu_cal_cosim.v
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen naktu_cal_cosim.v $(abspath $(LOGIC_RTL)) \
		> vlnggen.log 2>&1 < /dev/null
	@test -f $@ || { tail -40 $(COSIM_DIR)/vlnggen.log; echo "vlnggen did not build $@"; exit 1; }

logic-netlist: $(LOGIC_NETLIST)

$(LOGIC_NETLIST): $(LOGIC_RTL) $(RTL_DIR)/synth.tcl
	rm -rf $(LOGIC_DIR)
	mkdir -p $(LOGIC_DIR)
	LOGIC_DIR=$(LOGIC_DIR) RTL_DIR=$(RTL_DIR) $(YOSYS) -q -l $(LOGIC_DIR)/yosys.log -c $(RTL_DIR)/synth.tcl
	@test -f $@ || { echo "yosys did not write $@"; exit 1; }

logic:
	$(PYTHON) $(RTL_DIR)/logic_bench.py
