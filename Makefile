# Chalbit: trimmed bistable-ring entropy source on IHP SG13G2.
#   make demo    the whole macro at typical: 16 releases, bits and supply current
#   make check   what CI runs: build, the measurement scripts' tests, then `signoff run` on
#                every configuration in signoff/ (only SIGNOFF PASS is signed off)
# Longer runs whose results are recorded under doc/runs/ (failures too):
#   make rho       balance current over 20 mismatch samples at tt (rho = sigma_mm / sigma_noise)
#   make tracking  planted offset of about +/-3 sigma_mm at tt: balance code at -40, 27 and 85 C
#   make crossings each block's shortest benches at the six crossings of the ranges
#   make attribution, drift, settle, trimstep   the runs of doc/runs/ of the same names
#   make sar-residual  trim_seq across one LSB of planted balance at the slow corner's LSB/sigma
# While designing the sequencer:
#   make logic, make flow   its self-checking bench and reset test, and its OpenROAD flow

PYTHON     ?= /usr/bin/python3
PYTHON_EXE ?= python3
SIGNOFF    ?= signoff
MAGIC      ?= magic
PDK_ROOT   ?= /opt/pdk
MAGICRC    ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
JOBS       ?= 3
ATTRIBUTION_CORNERS ?= tt,slow
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS    := latch ring

.PHONY: all build layout measure layout-png test signoff check demo rho tracking attribution drift settle trimstep crossings logic flow sar-residual clean

all: build

# The blocks are hand-written SPICE read as they are; the drawn blocks are written to build/gds/.
build: layout measure

# One Magic script a drawn block; each run starts from an empty folder, so no stale cell is read.
layout:
	@for cell in $(LAYOUTS); do \
	  rm -rf build/layout/$$cell build/gds/$$cell.gds; \
	  mkdir -p build/layout/$$cell build/gds; \
	  echo "== layout $$cell"; \
	  ( cd build/layout/$$cell && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	      ../../../layout/$$cell.tcl </dev/null >magic.log 2>&1 ) \
	    || { cat build/layout/$$cell/magic.log; exit 1; }; \
	  grep "^$$cell:" build/layout/$$cell/magic.log; \
	  test -s build/gds/$$cell.gds || { echo "layout: no GDS for $$cell"; exit 1; }; \
	  $(PYTHON_EXE) layout/extblock.py build/gds/$$cell.gds || exit 1; \
	done

# Substrate-tie distance (LU.b) and wide-metal spaces of each drawn block, printed.
measure: layout
	@for cell in $(LAYOUTS); do tclsh layout/measure.tcl build/gds/$$cell.gds $$cell || exit 1; done

# The committed pictures of the layouts (doc/layout_CELL.png), made again after a change.
layout-png: layout
	@for cell in $(LAYOUTS); do \
	  $(PYTHON_EXE) layout/picture.py build/gds/$$cell.gds $$cell doc/layout_$$cell.png; \
	done

test:
	$(PYTHON) -m pytest -q tests
	tclsh tests/all.tcl

signoff:
	@for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c || exit $$?; \
	done

check: build test signoff

# demo: the summary line, then each release's bit from the run's log
demo:
	$(SIGNOFF) sim signoff/chalbit.toml top --corner tt
	@grep -E '^(release [0-9]+:|good_cycles|iavg16_ua)' build/signoff/chalbit.sim.top/spec/top/tt/run.log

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
	$(SIGNOFF) sim signoff/chalbit.toml attribution --corner $(ATTRIBUTION_CORNERS) --at part=1,2,3 -j $(JOBS) | tee build/attribution_sim.log
	tclsh benches/attribution.tcl build/signoff/chalbit.sim.attribution/spec/attribution | tee build/attribution.log

# one draw's balance code at 27, -40 and 85 C: 20 draws at tt, seeds 1-8 at slow and fast (their
# process and supply), the nominal part at each, and the noise at each corner and temperature;
# record: doc/runs/drift.md
DRIFT := build/drift
drift:
	rm -rf $(DRIFT) && mkdir -p $(DRIFT)/drift
	$(SIGNOFF) sim signoff/chalbit.toml noise --corner tt,slow,fast --at temp=-40,27,85 -j $(JOBS) | tee $(DRIFT)/noise_sim.log
	cp -r build/signoff/chalbit.sim.noise/spec/noise $(DRIFT)/noise
	$(SIGNOFF) sim signoff/chalbit.toml drift --corner tt,slow,fast -j $(JOBS) | tee $(DRIFT)/nominal_sim.log
	cp -r build/signoff/chalbit.sim.drift/spec/drift/. $(DRIFT)/drift
	$(SIGNOFF) sim signoff/chalbit.toml drift --corner tt --samples 20 -j $(JOBS) | tee $(DRIFT)/tt_sim.log
	cp -r build/signoff/chalbit.sim.drift/spec/drift/. $(DRIFT)/drift
	$(SIGNOFF) sim signoff/chalbit.toml drift --corner slow,fast --samples 8 -j $(JOBS) | tee $(DRIFT)/slowfast_sim.log
	cp -r build/signoff/chalbit.sim.drift/spec/drift/. $(DRIFT)/drift
	tclsh benches/drift.tcl $(DRIFT)/drift $(DRIFT)/noise | tee $(DRIFT)/drift.log

# mismatch samples at their own balance +-1 LSB, released for 2 us; record: doc/runs/settle.md
settle:
	mkdir -p build
	$(SIGNOFF) sim signoff/chalbit.toml settle --corner tt,slow --samples 10 -j $(JOBS) | tee build/settle.log

# the DAC's carry steps over 20 draws at tt against the noise; record: doc/runs/trimstep_tt.md
trimstep:
	mkdir -p build
	$(SIGNOFF) sim signoff/chalbit.toml trimstep --corner tt --samples 20 -j $(JOBS) | tee build/trimstep_tt.log

# crossings: the record is doc/runs/crossings.md (updated by hand from build/crossings.log)
crossings:
	mkdir -p build
	$(SIGNOFF) run signoff/crossings/chalbit_crossings.toml --only spec -j 2 > build/crossings.log 2>&1; \
	  rc=$$?; cat build/crossings.log; exit $$rc

# trim_seq in Icarus (build/logic) and through the OpenROAD flow (build/flow)
logic:
	tclsh benches/logic.tcl

flow:
	tclsh flow/flow.tcl

# 20 balances from 100.00 to 100.95 codes, 100 seeds each, two vvp processes; record:
# doc/runs/sar_residual.md
sar-residual:
	mkdir -p build
	tclsh benches/sar_residual.tcl build/sar_residual > build/sar_residual.log 2>&1; \
	  rc=$$?; cat build/sar_residual.log; exit $$rc

clean:
	rm -rf build
