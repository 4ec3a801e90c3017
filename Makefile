CONFIG := signoff/cowbiq.toml
SIM := signoff sim $(CONFIG)
PYTHON_EXE ?= python3

.PHONY: rx test unit signoff layout extract layout-png seq-flow sim-all rx-long wake-backup selftest-sweep selftest-corners blocks crossed model-params model-sweep plots clean

# MAIN JOB
rx: extract
	$(SIM) rx --corner tt

# TESTS
test:
	bash tests/check.sh

unit:
	python3 -m unittest discover -s tests -v

signoff:
	signoff run $(CONFIG)

# LAYOUT
# The drawn TIA channel, build/gds/tia.gds, which both sign-off configurations read.
layout:
	$(PYTHON_EXE) layout/tia.py

# The netlist that both configurations simulate: Magic's extraction through signoff, with
# each transistor's fingers merged back into one device.
extract: layout
	signoff extract signoff/tia.toml tia -D merged= --out build/signoff/extract --to build/magic
	mkdir -p build/extracted
	$(PYTHON_EXE) layout/merge_fingers.py build/magic/tia.spice build/extracted/tia_merged.spice build/gds/tia.gds
	$(PYTHON_EXE) layout/check_junctions.py build/gds/tia.gds build/extracted/tia_merged.spice

# doc/tia_layout.png is committed: remake it after a change to the drawing.
layout-png: layout
	$(PYTHON_EXE) layout/plot.py

# SEQUENCER
# The test-mode sequencer through the kit's OpenROAD flow, in build/flow.
seq-flow:
	bash flow/seq.sh

# LONGER RUNS
# Each bench at each corner, one at a time, as a designer would while working.
sim-all: extract
	for bench in rx bb noise pd stab startup selftest match; do \
	  for corner in tt slow fast; do $(SIM) $$bench --corner $$corner || exit 1; done; \
	done

# The receive run at slow, taken to 3 us, against the settled values of the 0.65 us run.
rx-long: extract
	$(SIM) rx_long --corner slow

# Self-test at fast with It swept from 30 to 45 uA: linearity and PMOS saturation margin.
selftest-sweep:
	$(SIM) selftest_sweep --corner fast --schematic

# The self-test with 20 mismatch samples at slow and at fast; signoff run holds it at tt.
selftest-corners: extract
	$(SIM) selftest --corner slow -j 3 --out build/selftest-slow
	$(SIM) selftest --corner fast -j 3 --out build/selftest-fast

# The receive run with the release detector held off (tests/cases/detector_off.patch on a
# copy in build/backup), so that the watchdog alone ends the RT bypass, at tt, slow and fast.
# It runs to 1 us, so that the settled window of the last 300 ns starts after the bypass
# opens at slow, and the copy gives rx 60 minutes for it.
wake-backup:
	rm -rf build/backup && mkdir -p build/backup
	git ls-files -z | xargs -0 cp --parents -t build/backup
	cd build/backup && patch -p1 < tests/cases/detector_off.patch && $(MAKE) extract
	sed -i '/^name = "rx"$$/,/^minutes/ s/^minutes = .*/minutes = 60/' build/backup/signoff/cowbiq.toml
	cd build/backup && signoff sim $(CONFIG) rx --corner tt,slow,fast --at tstop=1u -j 3 --out build/rx
	grep -h "wake_" build/backup/build/rx/spec/table.md

# The block benches in benches/blocks at typical.
blocks: extract
	$(SIM) mixer_tb injector_tb window_tb --corner tt -j 3 --out build/blocks

# Each block's shortest bench at the crossings of process, passives, supply and temperature
# that the locked corners leave out (runs/crossed.toml).
CROSSED := slow_hot,slow_high,fast_cold,fast_hot_low,fast_cold_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_hot,ff_wcs_cold,tt_cold,tt_hot
crossed: extract
	for bench in bb stab startup pd; do \
	  signoff sim runs/crossed.toml $$bench --corner $(CROSSED) --out build/crossed/$$bench || exit 1; \
	done
	signoff sim runs/crossed.toml selftest --corner $(CROSSED) --samples 2 --out build/crossed/selftest

# MODEL
# The model bench at the three corners; its parameter files are committed in model/params
# for the sequencer bench, which runs without a simulator.
# A missed row (model_params is missed whenever the design has moved) still leaves the
# fits, but only a bench that ran to its end writes cowbiq_params.txt.
model-params: extract
	rm -rf build/model
	$(SIM) model --corner tt,slow,fast -j 3 --out build/model || echo "model-params: a row was missed, see above"
	for corner in tt slow fast; do \
	  cp build/model/spec/model/$$corner/cowbiq_params.txt model/params/$$corner.txt || exit 1; \
	done

# The model from 1 to 100 MHz on both sidebands against the on-state AC (after model-params).
model-sweep:
	python3 benches/model/sweep.py build/model/spec/model doc/model_sweep.png

# DATASHEET
# Plots from the run folders that make test leaves (matplotlib).
plots:
	python3 doc/plots.py build/signoff/cowbiq/spec doc

clean:
	rm -rf build
