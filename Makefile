# floe-bridge

CORNER ?= tt
VDD ?=
CONFIG = signoff/floe_bridge.toml
CORE_CONFIG = signoff/floe_core.toml
PYTHON_EXE ?= python3
PYTHON ?= python3
AT = $(if $(VDD),--at vdd=$(VDD),)
JOBS ?= 2
EMF_OPTIONS ?=

# Parallel runs of the whole circuit's sign-off, twice the cores
# signoff gives each planted fault the runs divided by the number of faults, so at one a core the
# five faults run their corners one after another; at two a core each runs three corners at once.
SIGNOFF_JOBS ?= $(shell echo $$((2 * $$(nproc))))

.PHONY: all check test layout extract layout-picture signoff signoff-core tables sizes rectify startup trip ready enable passive-mode trip-corners release release-vtn crossings plots sweep emf-sweep clean

all: check

# Build from source, then the unit tests beside the drawn core's sign-off, then the whole circuit's
# Each of the two side-by-side targets prints its output as one block when it ends.
check: sizes extract
	$(MAKE) --no-print-directory --output-sync=target -j2 test signoff-core
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG)

test:
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet --no-cache-dir pytest
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: signoff-core
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG)

signoff-core:
	signoff run $(CORE_CONFIG)

# Drawn core: kit PCells through KLayout's Python, placed and wired by gdstk
layout:
	$(PYTHON) -c "import gdstk" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir gdstk
	$(PYTHON) layout/floe_core.py

# Extracted core for the whole-circuit benches, each transistor's fingers merged into one instance
extract: layout
	signoff extract $(CORE_CONFIG) floe_core
	$(PYTHON) layout/merge_fingers.py build/extracted/floe_core.spice build/layout/floe_core.merged.spice

layout-picture: layout
	$(PYTHON_EXE) layout/render.py build/layout/floe_core.gds doc/floe_core_layout.png

# Device tables (ngspice sweeps, a few minutes), the checks at the chosen sizes, and the derivation alone
tables:
	$(PYTHON) design/characterise.py
	$(PYTHON) design/size.py

sizes:
	$(PYTHON) design/size.py --derive-only
	git diff --quiet -- design/sizes.json || { echo "design/sizes.json differs from its derivation"; exit 1; }

# One bench at one corner and one amplitude (2.0 V peak unless VDD is set), extracted core, no mismatch samples
rectify: extract
	signoff sim $(CONFIG) rectify --corner $(CORNER) --samples 0 --at vdd=$(or $(VDD),2.0)

startup:
	signoff sim $(CONFIG) startup --corner $(CORNER) $(AT)

trip:
	$(PYTHON) benches/run_corner.py benches/trip.sp $(CORNER)

ready:
	$(PYTHON) benches/run_corner.py benches/ready.sp $(CORNER)

enable:
	$(PYTHON) benches/run_corner.py benches/enable.sp $(CORNER)

passive-mode:
	$(PYTHON) benches/run_corner.py benches/passive_mode.sp $(CORNER)

release:
	$(PYTHON) benches/run_corner.py benches/release.sp $(CORNER)

release-vtn:
	$(PYTHON) benches/run_corner.py benches/release_vtn.sp $(CORNER)

# Trip point at every corner, skewed processes included
trip-corners:
	for corner in tt ss_cold ss_hot ff_hot sf fs; do $(PYTHON) benches/run_corner.py benches/trip.sp $$corner || exit 1; done

# Crossings outside the corners: slow and cold, fast and hot at low amplitude, passives against transistors, skewed
CROSSINGS = ss_cold:1.6 ff_hot:1.6 ss_cold_bcs:2 ff_hot_wcs:2 sf:2 fs:2
crossings:
	for crossing in $(CROSSINGS); do \
		corner=$${crossing%%:*}; amplitude=$${crossing##*:}; \
		$(PYTHON) benches/run_corner.py benches/rectify.sp $$corner --vdd $$amplitude > /dev/null && \
		$(PYTHON) benches/measure_rectify.py --target-vpeak $$amplitude build/benches/rectify_$${corner}_$$amplitude/rectify.dat \
			|| echo "crossings: rectify at $$corner, $$amplitude V peak gave no figures"; \
	done
	for corner in ss_cold_bcs ff_hot_wcs; do $(PYTHON) benches/run_corner.py benches/trip.sp $$corner || exit 1; done
	for corner in ss_cold_bcs ff_hot_wcs; do $(PYTHON) benches/run_corner.py benches/release.sp $$corner || exit 1; done

# Datasheet plots from the extracted core at tt (switching, cold start)
plots: extract
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	$(PYTHON) doc/plots.py

# Model and transistors from 1.6 to 2.6 V peak at tt, ss_cold and ff_hot, recorded in doc/sweep.rst (about 45 CPU minutes)
sweep: extract
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	$(PYTHON) doc/sweep.py

# Rectifier beside the passive pair from EMF 1.5 to 3.3 V at every corner, recorded in doc/emf_sweep.rst
emf-sweep: extract
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	$(PYTHON) doc/emf_sweep.py --jobs $(JOBS) $(EMF_OPTIONS)

clean:
	rm -rf build
