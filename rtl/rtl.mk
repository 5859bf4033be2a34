RTL_SOURCES := rtl/sync2.sv rtl/reset_sync.sv rtl/bus_sync.sv rtl/pulse_sync.sv \
               rtl/band_search.sv rtl/band_tracker.sv rtl/band_counter.sv rtl/lock_detect.sv \
               rtl/band_control.sv rtl/sequencer.sv rtl/ref_monitor.sv rtl/apb_registers.sv \
               rtl/kimsett_ctrl.sv
RTL_BENCHES := band_control_tb kimsett_ctrl_tb
RTL_BUILD   := build/rtl
IVERILOG    ?= iverilog
VVP         ?= vvp
RTL_FLAGS   := -g2012 -Wall -Wno-timescale

.PHONY: cosim rtl-test rtl-reset

# the wrapper and the testbenches are compiled first, because their timescale
# then covers every design module, which carries none of its own.
cosim:
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) $(RTL_FLAGS) -s kimsett_ctrl_cosim -o $(RTL_BUILD)/kimsett_ctrl_cosim.vvp \
	  rtl/kimsett_ctrl_cosim.sv $(RTL_SOURCES)

# each bench ends on its own count line, and the sum of them is printed last
rtl-test:
	mkdir -p $(RTL_BUILD)
	rm -f $(addprefix $(RTL_BUILD)/,$(addsuffix .log,$(RTL_BENCHES) kimsett_ctrl_reset_tb))
	@status=0; \
	$(MAKE) --no-print-directory rtl-reset || status=1; \
	for bench in $(RTL_BENCHES); do \
	  $(IVERILOG) $(RTL_FLAGS) -s $$bench -o $(RTL_BUILD)/$$bench.vvp \
	    tests/rtl/$$bench.sv rtl/kimsett_ctrl_cosim.sv $(RTL_SOURCES) || { status=1; continue; }; \
	  $(VVP) -n $(RTL_BUILD)/$$bench.vvp > $(RTL_BUILD)/$$bench.log || status=1; \
	  cat $(RTL_BUILD)/$$bench.log; \
	  tail -n 1 $(RTL_BUILD)/$$bench.log | grep -Eq '^[0-9]+ passed, 0 failed$$' || status=1; \
	done; \
	for bench in $(RTL_BENCHES) kimsett_ctrl_reset_tb; do \
	  grep -E '^[0-9]+ passed, [0-9]+ failed$$' $(RTL_BUILD)/$$bench.log 2>/dev/null | tail -n 1 | grep . || echo "0 passed, 1 failed"; \
	done | awk '{ passed += $$1; failed += $$3 } END { print passed " passed, " failed " failed" }' \
	  > $(RTL_BUILD)/rtl_test.total; \
	echo; cat $(RTL_BUILD)/rtl_test.total; \
	grep -Eq ' 0 failed$$' $(RTL_BUILD)/rtl_test.total || status=1; \
	exit $$status

rtl-reset:
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) $(RTL_FLAGS) -s kimsett_ctrl_reset_tb -o $(RTL_BUILD)/kimsett_ctrl_reset_tb.vvp \
	  tests/rtl/kimsett_ctrl_reset_tb.sv $(RTL_SOURCES)
	@$(VVP) -n $(RTL_BUILD)/kimsett_ctrl_reset_tb.vvp > $(RTL_BUILD)/kimsett_ctrl_reset_tb.log; \
	  status=$$?; cat $(RTL_BUILD)/kimsett_ctrl_reset_tb.log; \
	  test $$status -eq 0 && grep -qx 'reset_unknowns = 0' $(RTL_BUILD)/kimsett_ctrl_reset_tb.log && \
	  tail -n 1 $(RTL_BUILD)/kimsett_ctrl_reset_tb.log | grep -Eq '^[0-9]+ passed, 0 failed$$' || \
	  { echo "0 passed, 1 failed"; exit 1; }
