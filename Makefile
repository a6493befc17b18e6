# witness-edge: build, a scan at tt, and the tests
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := signoff/witness-edge.toml signoff/pixel_array.toml

.PHONY: all netlists layout scan flow test gmid cpu-times line-ends-ff line-mismatch wake-dim cycle-dim crossings plots clean
all: netlists logic layout

include rtl/Makefile.logic

netlists:
	$(PYTHON) spice/pixel_array.py
	$(PYTHON) benches/inc/sources.py

# the drawn array, written to build/layout/pixel_array.gds
layout: netlists
	$(PYTHON) layout/pixel_array.py

# one scan at tt, 0.5 nA to 5 nA step between pixels 15 and 16, then each pixel's flag
# Every key that the scan rows vary is given, so the rows' points fold into this one run. A scan
# with wrong flags makes signoff exit 1, and its flags are printed all the same.
STEP_DIR ?= 1
SCAN_OUT := build/scan
scan: all
	$(SIGNOFF) sim signoff/witness-edge.toml scan --corner tt --samples 0 --at i_dark=5e-10 \
		--at step_dir=$(STEP_DIR) --at step_at=16 --at temp=27 -j 1 --out $(SCAN_OUT) || [ $$? -eq 1 ]
	runs=($(SCAN_OUT)/spec/scan/*/); \
	[ $${#runs[@]} -eq 1 ] || { echo "scan: $${#runs[@]} runs in $(SCAN_OUT), not one" >&2; exit 1; }; \
	SIGNOFF_DIR=$${runs[0]} $(PYTHON) benches/scan_post.py

# the scan logic through the ORFS flow, then its routed slack and violations, in build/flow
flow:
	bash benches/flow.sh

# steps beside the ends at the fast corner, and the mismatch scan over 40 samples, outside CI
line-ends-ff: all
	$(SIGNOFF) sim signoff/witness-edge.toml scan --corner ff_hot --samples 0 --at i_dark=5e-10 \
		--at step_dir=1,-1 --at step_at=1,31 --at temp=70 --out build/line_ends_ff

line-mismatch: all
	$(SIGNOFF) sim signoff/witness-edge.toml scan --corner ss_cold --samples 40 --at i_dark=5e-10 \
		--at step_dir=1,-1 --at step_at=16 --at temp=0 --out build/line_mismatch

# the dim range, outside CI: the wake from 50 pA over 3 ms records, then the row cycle_dim of
# long/dim.toml, a cycle from power down with dim high at each corner
wake-dim: all
	$(SIGNOFF) sim signoff/witness-edge.toml wake --corner tt,ss_cold,ff_hot --samples 0 --at i_dark=5e-11 \
		--at i_ph=5e-11 --at step_dir=1,-1 --at step_at=2,16 --at t_end=3e-3 -j 4 --out build/wake_dim

cycle-dim: all
	$(SIGNOFF) sim long/dim.toml cycle --corner tt,ss_cold,ff_hot --samples 0 -j 6 --out build/cycle_dim

# the specification's rows at the crossings of process, supply and passives, outside CI
crossings: all
	$(SIGNOFF) run long/crossings.toml -j 3 --out build/crossings

# the datasheet's curves, drawn by doc/plots.py from the benches' own runs in build/plots
# Every --at replaces that parameter in each row's points, so the rows run only the curves' own
# points. A missed row makes signoff exit 1 with its runs complete, so only other codes stop the
# target here, and doc/plots.py refuses any run whose files are missing or cut short. --seed 0
# draws the rows' own samples (seeds 1 to 40).
PLOTS := build/plots
PLOTS_SIM := $(SIGNOFF) sim signoff/witness-edge.toml
plots: all
	for corner in tt ss_cold ff_hot; do \
		$(PLOTS_SIM) space --corner $$corner --at i_dark=5e-10 --at step_dir=1,-1 \
			--out $(PLOTS)/space_$$corner -j 2 || [ $$? -eq 1 ] || exit 1; \
	done
	$(PLOTS_SIM) wake --corner tt --at i_ph=1e-9 --at i_dark=1e-9 --at step_dir=0,1 --at step_at=16 \
		--out $(PLOTS)/wake_tt -j 2 || [ $$? -eq 1 ]
	$(PLOTS_SIM) fpn --corner ss_cold --samples 40 --seed 0 --at i_ph=5e-11,5e-8 \
		--out $(PLOTS)/fpn_ss_cold -j 2 || [ $$? -eq 1 ]
	$(PYTHON) doc/plots.py $(PLOTS) doc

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
