# Kimsett build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/kimsett.toml
CORNER ?= tt
WIRE_CONFIG := signoff/wire/kimsett.toml
WIRE_CAP_DOUBLED := 0.30f
BENCH ?= divider
JOBS ?=
JOBS_FLAG := $(if $(JOBS),-j $(JOBS))

.PHONY: all deps cosim test unit check signoff signoff_configs loop loop_full ring ring_startup ring_enable band_hop divider pump_mismatch \
  ring_mismatch noise logic comparator wire_loads wire_sim crossings loop_crossings margins plots plot_noise plot_loop_full clean

all: cosim

include rtl/rtl.mk
include model/model.mk

deps: build/.deps

build/.deps: .ci/deps
	bash .ci/deps
	mkdir -p build && touch $@

test: deps cosim
	@$(MAKE) --no-print-directory unit

# the tests alone; they build nothing that a sign-off run reads, so they can run beside one
unit:
	$(PYTHON) -m pytest -q tests
	$(MAKE) rtl-test
	$(MAKE) model-test

# every configuration in signoff/, whole; OPEN is accepted, FAIL and ERROR are not
signoff: deps cosim
	@$(MAKE) --no-print-directory signoff_configs

signoff_configs:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config | tee build/signoff.$$(basename $$config .toml).log || status=1; \
	  tail -n 1 build/signoff.$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# The tests run beside the sign-off, and neither rebuilds the logic that the loop decks load while
# the other runs, because a half-written cosim build hangs ngspice. The tests' log is printed after
# the sign-off's, and either failing fails the check.
check: deps cosim
	@mkdir -p build; $(MAKE) --no-print-directory unit > build/test.log 2>&1 & tests=$$!; \
	  $(MAKE) --no-print-directory signoff_configs; status=$$?; \
	  wait $$tests; test_status=$$?; \
	  echo; echo "tests (build/test.log):"; cat build/test.log; \
	  test $$test_status -eq 0 || { echo "the tests failed"; status=1; }; exit $$status

loop: deps cosim
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# the whole transistor loop from the preset band to lock, one run at tt, outside CI (hours)
loop_full: deps cosim
	@mkdir -p build; bash -o pipefail -c '$(SIGNOFF) sim $(CONFIG) loop_full --corner tt | tee build/loop_full.log'

ring ring_startup ring_enable band_hop divider pump_mismatch ring_mismatch noise logic comparator: deps cosim
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# every bench at every corner with 0.30 fF of wire on every net in place of 0.15 fF, outside CI (a whole
# sign-off's CPU); its configuration sits in signoff/wire/ so that make signoff leaves it out
wire_loads: deps cosim
	KIMSETT_WIRE_CAP=$(WIRE_CAP_DOUBLED) $(SIGNOFF) run $(WIRE_CONFIG) --only spec $(JOBS_FLAG) > build/signoff.kimsett-wire.log 2>&1; \
	  status=$$?; cat build/signoff.kimsett-wire.log; exit $$status

# one bench at one corner with the doubled wire load, while working
wire_sim: deps cosim
	KIMSETT_WIRE_CAP=$(WIRE_CAP_DOUBLED) $(SIGNOFF) sim $(WIRE_CONFIG) $(BENCH) --corner $(CORNER) $(JOBS_FLAG)

# each block's shortest bench, once at each crossing of process with temperature, supply or the passives,
# outside CI; the shortest bench that judges each block:
#   ring, output_buffer                                  ring_startup
#   band_bias, beta_reference, dac_unit                  band_hop
#   divider, div23, tspc_dff                             divider
#   pfd, charge_pump, cp_buffer, loop_filter, ref_buffer pump_mismatch
#   window_comparator, strongarm                         comparator, and model (trip points, in the ramps and the search)
# The passives take the corner's transistors with R and C at the other extreme.
CROSSING_BENCHES ?= ring_startup band_hop divider pump_mismatch comparator model
CROSSINGS := ss_cold ff_hot_low_supply ss_low_passives ff_high_passives
crossing_ss_cold := --corner ss --at temp=-40
crossing_ff_hot_low_supply := --corner ff --at temp=105 --at vdd=0.665
crossing_ss_low_passives := --corner ss --at res_scale=0.8 --at cap_scale=0.8
crossing_ff_high_passives := --corner ff --at res_scale=1.2 --at cap_scale=1.2

crossings:
	@status=0; for crossing in $(CROSSINGS); do $(MAKE) --no-print-directory crossing_$$crossing || status=1; done; exit $$status

# the loop bench at every crossing, two at a time unless LOOP_CROSSING_JOBS says otherwise,
# outside CI (about 100 CPU-minutes each); the ngspice runs share one slot a core in any case
LOOP_CROSSING_JOBS ?= 2
loop_crossings: deps cosim
	@$(MAKE) --no-print-directory -k -j $(LOOP_CROSSING_JOBS) $(addprefix loop_crossing_,$(CROSSINGS))

loop_crossing_%:
	@test -n "$(crossing_$*)" || { echo "no crossing $*; there are $(CROSSINGS)"; exit 1; }
	@mkdir -p build/loop_crossings
	@$(SIGNOFF) sim $(CONFIG) loop $(crossing_$*) --out build/loop_crossings/$* > build/loop_crossings/$*.log 2>&1; \
	  status=$$?; echo "== loop bench at crossing $* (exit $$status)"; cat build/loop_crossings/$*.log; exit $$status

crossing_%: deps cosim
	@test -n "$(crossing_$*)" || { echo "no crossing $*; there are $(CROSSINGS)"; exit 1; }
	mkdir -p build/crossings
	$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) $(crossing_$*) $(JOBS_FLAG) --out build/crossings/$* > build/crossings/$*.log 2>&1; \
	  status=$$?; cat build/crossings/$*.log; exit $$status

# the margins table from the last make signoff, make wire_loads, make crossings and make loop_crossings
margins: deps
	$(PYTHON) doc/margins.py --single build/signoff/kimsett --double build/signoff/kimsett-wire \
	  $(foreach crossing,$(CROSSINGS),--crossing $(crossing)=build/crossings/$(crossing) \
	    --crossing $(crossing)=build/loop_crossings/$(crossing)) \
	  --benches $(CROSSING_BENCHES) loop --out doc/margins.rst

# plots from the last ring and loop bench runs at tt
plots: deps
	$(PYTHON) doc/plots/make_plots.py tuning
	$(PYTHON) doc/plots/make_plots.py settling build/signoff/kimsett.sim.loop/spec/loop/tt/settling/settling.dat

# phase noise by source, from the last noise bench run at tt
plot_noise: deps
	$(PYTHON) doc/plots/make_plots.py noise build/signoff/kimsett.sim.noise/spec/noise/tt/phase_noise.csv

# the whole transistor loop's plot, from the last make loop_full
plot_loop_full: deps
	$(PYTHON) doc/plots/make_plots.py whole build/signoff/kimsett.sim.loop_full/spec/loop_full/tt/run/loop_full.dat

clean:
	rm -rf build
