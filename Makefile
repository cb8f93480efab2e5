# Chalbit: trimmed bistable-ring entropy source on IHP SG13G2.
#   make demo    the whole macro at typical: 16 releases, bits and supply current
#   make check   what CI runs: build, the measurement scripts' tests, then `signoff run` on
#                every configuration in signoff/ (only SIGNOFF PASS is signed off)
# Longer runs whose results are recorded under doc/runs/ (failures too):
#   make rho       balance current over 20 mismatch samples at tt (rho = sigma_mm / sigma_noise)
#   make tracking  planted offset of about +/-3 sigma_mm at tt: balance code at -40, 27 and 85 C

PYTHON  ?= /usr/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test signoff check demo rho tracking attribution drift clean

all: build

# The blocks are hand-written SPICE read as they are; nothing is compiled yet.
build:
	@echo "build: SPICE sources need no compilation"

test:
	$(PYTHON) -m pytest -q tests
	tclsh tests/all.tcl

signoff:
	@for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c || exit $$?; \
	done

check: build test signoff

demo:
	$(SIGNOFF) sim signoff/chalbit.toml top --corner tt

# rho at tt: balance over 20 mismatch samples and the noise bench, then benches/rho.py; the
# record is doc/runs/rho_tt.md (updated by hand from the printed figures).
rho:
	mkdir -p build
	$(SIGNOFF) sim signoff/chalbit.toml noise --corner tt,slow,fast -j 3 | tee build/noise.log
	$(SIGNOFF) sim signoff/chalbit.toml balance --corner tt --samples 20 -j 3 | tee build/balance_tt.log
	$(PYTHON) benches/rho.py --balance build/signoff/chalbit.sim.balance/spec/balance \
	  --noise build/signoff/chalbit.sim.noise/spec/noise --corner tt --samples 20 | tee build/rho_tt.log

tracking:
	mkdir -p build
	$(SIGNOFF) sim signoff/chalbit.toml tracking --corner tt | tee build/tracking_tt.log

# single-device plants of the four mismatch terms at -40, 27 and 85 C, tt and slow, three
# processes a corner; record: doc/runs/attribution.md
attribution:
	mkdir -p build
	$(SIGNOFF) sim signoff/chalbit.toml attribution --corner tt,slow --at part=1,2,3 -j 3 | tee build/attribution_sim.log
	tclsh benches/attribution.tcl build/signoff/chalbit.sim.attribution/spec/attribution | tee build/attribution.log

# one draw's balance code at 27, -40 and 85 C: 20 draws at tt, seeds 1-8 at slow and fast (their
# process and supply), the nominal part at each, and the noise at each corner and temperature;
# record: doc/runs/drift.md
DRIFT := build/drift
drift:
	rm -rf $(DRIFT) && mkdir -p $(DRIFT)/drift
	$(SIGNOFF) sim signoff/chalbit.toml noise --corner tt,slow,fast --at temp=-40,27,85 -j 3 | tee $(DRIFT)/noise_sim.log
	cp -r build/signoff/chalbit.sim.noise/spec/noise $(DRIFT)/noise
	$(SIGNOFF) sim signoff/chalbit.toml drift --corner tt,slow,fast -j 3 | tee $(DRIFT)/nominal_sim.log
	cp -r build/signoff/chalbit.sim.drift/spec/drift/. $(DRIFT)/drift
	$(SIGNOFF) sim signoff/chalbit.toml drift --corner tt --samples 20 -j 3 | tee $(DRIFT)/tt_sim.log
	cp -r build/signoff/chalbit.sim.drift/spec/drift/. $(DRIFT)/drift
	$(SIGNOFF) sim signoff/chalbit.toml drift --corner slow,fast --samples 8 -j 3 | tee $(DRIFT)/slowfast_sim.log
	cp -r build/signoff/chalbit.sim.drift/spec/drift/. $(DRIFT)/drift
	tclsh benches/drift.tcl $(DRIFT)/drift $(DRIFT)/noise | tee $(DRIFT)/drift.log

clean:
	rm -rf build
