# witness-edge: build, a scan at tt, and the tests
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := signoff/witness-edge.toml signoff/pixel_array.toml

.PHONY: all netlists scan test gmid cpu-times clean
all: netlists logic

include rtl/Makefile.logic

netlists:
	$(PYTHON) spice/pixel_array.py
	$(PYTHON) benches/inc/sources.py

# one scan at tt, 0.5 nA to 5 nA step, then each pixel's flag
STEP_DIR ?= 1
scan: all
	$(SIGNOFF) sim signoff/witness-edge.toml scan --corner tt --at i_dark=5e-10 --at step_dir=$(STEP_DIR)
	SIGNOFF_DIR=$$(ls -d build/signoff/witness-edge.sim.scan/spec/scan/tt* | head -n 1) \
		$(PYTHON) benches/scan_post.py

test: all
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

gmid:
	$(PYTHON) gmid/table.py

# CPU time of each bench at tt, one run each, recorded in build/cpu_times.txt
BENCHES := scan edge fpn wake pdcur power stability noise space
cpu-times: all
	: > build/cpu_times.txt
	for bench in $(BENCHES); do \
		/usr/bin/time -f "$$bench %U s user %S s system" -a -o build/cpu_times.txt \
			$(SIGNOFF) sim signoff/witness-edge.toml $$bench --corner tt > /dev/null || exit 1; \
	done
	cat build/cpu_times.txt

clean:
	rm -rf build
