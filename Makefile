# witness-edge: build, a scan at tt, and the tests
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := signoff/witness-edge.toml signoff/pixel_array.toml

.PHONY: all netlists layout scan test gmid cpu-times line-ends-ff line-mismatch clean
all: netlists logic layout

include rtl/Makefile.logic

netlists:
	$(PYTHON) spice/pixel_array.py
	$(PYTHON) benches/inc/sources.py

# the drawn array, written to build/layout/pixel_array.gds
layout: netlists
	$(PYTHON) layout/pixel_array.py

# one scan at tt, 0.5 nA to 5 nA step, then each pixel's flag
STEP_DIR ?= 1
scan: all
	$(SIGNOFF) sim signoff/witness-edge.toml scan --corner tt --at i_dark=5e-10 --at step_dir=$(STEP_DIR)
	SIGNOFF_DIR=$$(ls -d build/signoff/witness-edge.sim.scan/spec/scan/tt* | head -n 1) \
		$(PYTHON) benches/scan_post.py

# steps beside the ends at the fast corner, and the mismatch scan over 40 samples, outside CI
line-ends-ff: all
	$(SIGNOFF) sim signoff/witness-edge.toml scan --corner ff_hot --samples 0 --at i_dark=5e-10 \
		--at step_dir=1,-1 --at step_at=1,31 --at temp=70 --out build/line_ends_ff

line-mismatch: all
	$(SIGNOFF) sim signoff/witness-edge.toml scan --corner ss_cold --samples 40 --at i_dark=5e-10 \
		--at step_dir=1,-1 --at step_at=16 --at temp=0 --out build/line_mismatch

test: all
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

gmid:
	$(PYTHON) gmid/table.py

# CPU time of each bench at tt over its rows' points (two mismatch samples where a row has any),
# and per run, in build/cpu_times.txt
BENCHES := scan edge fpn wake pdcur power stability noise space
cpu-times: all
	: > build/cpu_times.txt
	for bench in $(BENCHES); do \
		/usr/bin/time -f "%U %S" -o build/cpu_time_$$bench.txt \
			$(SIGNOFF) sim signoff/witness-edge.toml $$bench --corner tt --samples 2 -j 4 --out build/cpu/$$bench > /dev/null; \
		runs=$$(ls -d build/cpu/$$bench/spec/$$bench/*/ | wc -l); \
		read user system < <(tail -n 1 build/cpu_time_$$bench.txt); \
		echo "$$bench $$runs $$user $$system" | awk '{printf "%-10s %3d runs %8.1f CPU-s %7.1f CPU-s a run\n", $$1, $$2, $$3+$$4, ($$3+$$4)/$$2}' \
			>> build/cpu_times.txt; \
	done
	cat build/cpu_times.txt

clean:
	rm -rf build
