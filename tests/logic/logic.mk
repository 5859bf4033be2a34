LOGIC_BUILD ?= build/logic

.PHONY: logic-model

# the model and the logic under the logic bench's own testbench; read after the
# Makefile, which gives the source lists and flags
logic-model:
	mkdir -p $(LOGIC_BUILD)
	$(VERILATOR) $(MODEL_FLAGS) -Mdir $(LOGIC_BUILD) --top-module kimsett_logic_tb -o kimsett_logic \
	  $(MODEL_SOURCES) model/kimsett_model_top.sv tests/logic/kimsett_logic_tb.sv $(RTL_SOURCES)
