RTL_SOURCES := rtl/sync2.sv rtl/reset_sync.sv rtl/band_search.sv rtl/band_tracker.sv \
               rtl/lock_detect.sv rtl/kimsett_ctrl.sv
RTL_BUILD   := build/rtl
IVERILOG    ?= iverilog
VVP         ?= vvp
RTL_FLAGS   := -g2012 -Wall -Wno-timescale

.PHONY: cosim rtl-test

# the wrapper and the testbench are compiled first, because their timescale
# then covers every design module, which carries none of its own.
cosim:
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) $(RTL_FLAGS) -s kimsett_ctrl_cosim -o $(RTL_BUILD)/kimsett_ctrl_cosim.vvp \
	  rtl/kimsett_ctrl_cosim.sv $(RTL_SOURCES)

rtl-test:
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) $(RTL_FLAGS) -s kimsett_ctrl_tb -o $(RTL_BUILD)/kimsett_ctrl_tb.vvp \
	  tests/rtl/kimsett_ctrl_tb.sv $(RTL_SOURCES)
	$(VVP) -n $(RTL_BUILD)/kimsett_ctrl_tb.vvp > $(RTL_BUILD)/kimsett_ctrl_tb.log; \
	  status=$$?; cat $(RTL_BUILD)/kimsett_ctrl_tb.log; \
	  test $$status -eq 0 && tail -n 1 $(RTL_BUILD)/kimsett_ctrl_tb.log | grep -Eq '^[0-9]+ passed, 0 failed$$'
