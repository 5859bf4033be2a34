MODEL_SOURCES := model/kimsett_model_pkg.sv model/kimsett_pfd_model.sv model/kimsett_pump_model.sv \
                 model/kimsett_filter_model.sv model/kimsett_oscillator_model.sv model/kimsett_divider_model.sv \
                 model/kimsett_comparator_model.sv model/kimsett_band_bias_model.sv
MODEL_BUILD   := build/model
VERILATOR     ?= verilator
MODEL_FLAGS   := --binary --build-jobs 4 --timing -Imodel --timescale-override 1fs/1fs -O2 -Wall -Wno-fatal -Wno-TIMESCALEMOD \
                 -Wno-INITIALDLY -Wno-ZERODLY -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-UNUSEDPARAM
MODEL_CORNERS := tt ss ff

.PHONY: model model-test model-step-test model-hop-test model_params model_plot

# the model with the logic, as the model bench builds it for itself
model:
	mkdir -p $(MODEL_BUILD)/top
	$(VERILATOR) $(MODEL_FLAGS) -Mdir $(MODEL_BUILD)/top --top-module kimsett_model_tb -o kimsett_model \
	  $(MODEL_SOURCES) model/kimsett_model_top.sv model/kimsett_model_tb.sv $(RTL_SOURCES)

model-test: model-step-test model-hop-test
	mkdir -p $(MODEL_BUILD)/test
	$(VERILATOR) $(MODEL_FLAGS) -Mdir $(MODEL_BUILD)/test --top-module kimsett_model_test -o kimsett_model_test \
	  $(MODEL_SOURCES) model/kimsett_model_test.sv
	$(MODEL_BUILD)/test/kimsett_model_test +params=tests/cases/model_round.txt > $(MODEL_BUILD)/model_test.log; \
	  status=$$?; cat $(MODEL_BUILD)/model_test.log; \
	  test $$status -eq 0 && grep -Eq '^[0-9]+ passed, 0 failed$$' $(MODEL_BUILD)/model_test.log
	@for bad in missing repeated nan unknown short shape trim; do \
	  if $(MODEL_BUILD)/test/kimsett_model_test +params=tests/cases/model_$$bad.txt > $(MODEL_BUILD)/model_$$bad.log 2>&1; then \
	    echo "FAIL: the model accepted tests/cases/model_$$bad.txt"; exit 1; \
	  fi; \
	  grep -m1 -i fatal $(MODEL_BUILD)/model_$$bad.log || { echo "FAIL: no fatal message for model_$$bad.txt"; exit 1; }; \
	done; echo "every bad parameter file stopped the model"

# the band bias model's hops in both directions, on tests/cases/model_round.txt
model-hop-test:
	mkdir -p $(MODEL_BUILD)/hop
	$(VERILATOR) $(MODEL_FLAGS) -Mdir $(MODEL_BUILD)/hop --top-module kimsett_band_bias_test -o kimsett_band_bias_test \
	  $(MODEL_SOURCES) model/kimsett_band_bias_test.sv
	$(MODEL_BUILD)/hop/kimsett_band_bias_test +params=tests/cases/model_round.txt > $(MODEL_BUILD)/hop_test.log; \
	  status=$$?; cat $(MODEL_BUILD)/hop_test.log; \
	  test $$status -eq 0 && grep -Eq '^[0-9]+ passed, 0 failed$$' $(MODEL_BUILD)/hop_test.log

# the step scenario of the model with the logic, on tests/cases/model_step_round.txt
model-step-test: model
	$(PYTHON) tests/model_step_check.py $(MODEL_BUILD)/top/kimsett_model

# the model bench at every corner, its parameter files kept in model/params for the logic bench
# signoff sim fails a corner whose rows are missed, so only a missing parameter file stops the target
model_params: deps
	mkdir -p model/params
	@for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner; \
	  cp build/signoff/kimsett.sim.model/spec/model/$$corner/model_params.txt model/params/$$corner.txt || exit 1; \
	done

# the model plot from a model bench run at ss
MODEL_RUN ?= build/signoff/kimsett.sim.model/spec/model/ss
model_plot: deps
	$(PYTHON) doc/plots/model_plots.py $(MODEL_RUN) ss
