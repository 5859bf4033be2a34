# Kimsett build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/kimsett.toml
CORNER ?= tt

.PHONY: all deps cosim test check signoff loop loop_full ring ring_startup ring_enable band_hop divider pump_mismatch noise logic plots plot_noise plot_loop_full clean

all: cosim

include rtl/rtl.mk
include model/model.mk

deps: build/.deps

build/.deps: .ci/deps
	bash .ci/deps
	mkdir -p build && touch $@

test: deps cosim
	$(PYTHON) -m pytest -q tests
	$(MAKE) rtl-test
	$(MAKE) model-test

# every configuration in signoff/, whole; OPEN is accepted, FAIL and ERROR are not
signoff: deps cosim
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config | tee build/signoff.$$(basename $$config .toml).log || status=1; \
	  tail -n 1 build/signoff.$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

check: test signoff

loop: deps cosim
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# the whole transistor loop from the preset band to lock, one run at tt, outside CI (hours)
loop_full: deps cosim
	$(SIGNOFF) sim $(CONFIG) loop_full --corner tt | tee build/loop_full.log

ring ring_startup ring_enable band_hop divider pump_mismatch noise logic: deps cosim
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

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
