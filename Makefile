# ----------------------------------------------------------------------------------------------
# Makefile: Chalbit layouts, tests, sign-off and recorded runs
# ----------------------------------------------------------------------------------------------

PYTHON_EXE ?= python3
SIGNOFF    ?= signoff
MAGIC      ?= magic
PDK_ROOT   ?= /opt/pdk
MAGICRC    ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
JOBS       ?= 3
ATTRIBUTION_CORNERS ?= tt,slow
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS    := latch ring

.PHONY: all build layout measure layout-png plots plots-model test signoff check demo rho tracking attribution drift settle trimstep crossings model-draws logic flow sar-residual clean

all: build

# drawn blocks to build/gds/
build: layout measure

# Each Magic run starts from an empty folder, so that no stale cell is read.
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

# LU.b and wide-metal spaces
measure: layout
	@for cell in $(LAYOUTS); do tclsh layout/measure.tcl build/gds/$$cell.gds $$cell || exit 1; done

# committed layout pictures
layout-png: layout
	@for cell in $(LAYOUTS); do \
	  $(PYTHON_EXE) layout/picture.py build/gds/$$cell.gds $$cell doc/layout_$$cell.png; \
	done

# datasheet plots, from the drift run's logs and the sign-off run's supply figures
plots:
	tclsh doc/plots.tcl drift $(DRIFT)/drift doc/plot_drift.png
	tclsh doc/plots.tcl supply doc/supply_tt.txt doc/plot_supply.png
	@echo "plots: the model's DAC and ones plots are made by make plots-model MODEL_PARAMS=DIR"

# the model bench's parameter files, one a corner or draw
plots-model:
	@test -n "$(MODEL_PARAMS)" || { echo "plots-model: MODEL_PARAMS names no folder"; exit 1; }
	tclsh doc/plots.tcl model $(MODEL_PARAMS) doc/plot_dac.png doc/plot_ones.png

test:
	tclsh tests/all.tcl

signoff:
	@for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c || exit $$?; \
	done

check: build test signoff

# 16 releases at tt
demo:
	$(SIGNOFF) sim signoff/chalbit.toml top --corner tt
	@grep -E '^(release [0-9]+:|good_cycles|iavg16_ua)' build/signoff/chalbit.sim.top/spec/top/tt/run.log

# rho at tt; record doc/runs/rho_tt.md
rho:
	mkdir -p build
	$(SIGNOFF) sim signoff/chalbit.toml noise --corner tt,slow,fast -j 3 | tee build/noise.log
	$(SIGNOFF) sim signoff/chalbit.toml balance --corner tt --samples 20 -j 3 | tee build/balance_tt.log
	tclsh benches/rho.tcl --balance build/signoff/chalbit.sim.balance/spec/balance \
	  --noise build/signoff/chalbit.sim.noise/spec/noise --corner tt --samples 20 | tee build/rho_tt.log

# planted offset at tt; record doc/runs/tracking_tt.md
tracking:
	mkdir -p build
	$(SIGNOFF) sim signoff/chalbit.toml tracking --corner tt | tee build/tracking_tt.log

# single-device plants, three processes a corner; record doc/runs/attribution.md
attribution:
	mkdir -p build
	$(SIGNOFF) sim signoff/chalbit.toml attribution --corner $(ATTRIBUTION_CORNERS) --at part=1,2,3 -j $(JOBS) | tee build/attribution_sim.log
	tclsh benches/attribution.tcl build/signoff/chalbit.sim.attribution/spec/attribution | tee build/attribution.log

# a single 27 C trim over mismatch draws; record doc/runs/drift.md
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

# draws at their own balance +-1 LSB; record doc/runs/settle.md
settle:
	mkdir -p build
	$(SIGNOFF) sim signoff/chalbit.toml settle --corner tt,slow --samples 10 -j $(JOBS) | tee build/settle.log

# carry steps over 20 draws at tt; record doc/runs/trimstep_tt.md
trimstep:
	mkdir -p build
	$(SIGNOFF) sim signoff/chalbit.toml trimstep --corner tt --samples 20 -j $(JOBS) | tee build/trimstep_tt.log

# 40 draws at each corner, z spread among the figures; record doc/runs/model_draws.md
MODEL_JOBS ?= 6
model-draws:
	mkdir -p build
	$(SIGNOFF) sim signoff/chalbit.toml model --corner tt,slow,fast --samples 40 -j $(MODEL_JOBS) | tee build/model_draws.log

# the six crossings; record doc/runs/crossings.md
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
