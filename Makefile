CONFIG := signoff/cowbiq.toml
SIM := signoff sim $(CONFIG)
PYTHON_EXE ?= python3

.PHONY: rx test unit signoff layout layout-png sim-all rx-long selftest-sweep selftest-corners clean

# MAIN JOB
rx:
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

# doc/tia_layout.png is committed: remake it after a change to the drawing.
layout-png: layout
	$(PYTHON_EXE) layout/plot.py

# LONGER RUNS
# Each bench at each corner, one at a time, as a designer would while working.
sim-all:
	for bench in rx bb noise pd stab startup selftest; do \
	  for corner in tt slow fast; do $(SIM) $$bench --corner $$corner || exit 1; done; \
	done

# The receive run at slow, taken to 3 us, against the settled values of the 0.9 us run.
rx-long:
	$(SIM) rx_long --corner slow

# Self-test at fast with It swept from 30 to 45 uA: linearity and PMOS saturation margin.
selftest-sweep:
	$(SIM) selftest_sweep --corner fast --schematic

# The self-test with 20 mismatch samples at slow and at fast; signoff run holds it at tt.
selftest-corners:
	$(SIM) selftest --corner slow --out build/selftest-slow
	$(SIM) selftest --corner fast --out build/selftest-fast

clean:
	rm -rf build
