# lemtrimref: simulations, tests and sign-off

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := op psrr iref startup wakeup powerdown brownout stability noise trim
CORNERS := tt slow_cold fast_hot fs_hot
LAYOUTS := $(wildcard layout/*.tcl)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: deps run test pytest layout layout-png datasheet-runs plots signoff corners crossings noise-contributors stability-deck res-check startup-extremes slope-codes clean

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy scipy pytest

# main job: the reference at tt, printing vref_mv, iref_ua and idd_ua
run: deps layout
	signoff sim signoff/lemtrimref.toml op --corner tt

test: deps pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

# drawn blocks, each script run by Magic in build/mag
layout:
	@mkdir -p build/mag
	@for script in $(LAYOUTS); do \
		cell=$$(basename $$script .tcl); \
		echo "layout $$cell"; \
		rm -f build/mag/$$cell.mag; \
		(cd build/mag && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$$script </dev/null >$$cell.log 2>&1) \
			|| { tail -20 build/mag/$$cell.log; exit 1; }; \
		test -s build/mag/$$cell.mag || { echo "layout: $$script wrote no build/mag/$$cell.mag"; tail -20 build/mag/$$cell.log; exit 1; }; \
	done

# runs for the datasheet's tables and plots, one core each, so make -j2 runs two at once
DATASHEET_TRIM := $(addprefix build/datasheet/trim.,$(CORNERS))
DATASHEET_SILICON := $(addprefix build/datasheet/silicon.,$(CORNERS))
.PHONY: $(DATASHEET_TRIM) $(DATASHEET_SILICON) build/datasheet/model.tt

datasheet-runs: $(DATASHEET_TRIM) $(DATASHEET_SILICON) build/datasheet/model.tt

$(DATASHEET_TRIM): build/datasheet/trim.%: deps
	signoff sim signoff/lemtrimref.toml trim --corner $* --samples 0 -j 1 --out $@

$(DATASHEET_SILICON): build/datasheet/silicon.%: deps
	signoff sim signoff/lemtrimref.toml silicon --corner $* --samples 0 -j 1 --out $@

build/datasheet/model.tt: deps
	signoff sim signoff/lemtrimref.toml model --corner tt -j 1 --out $@

plots:
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy matplotlib
	$(PYTHON) doc/make_plots.py

# one PNG of each drawn block for doc/, from build/mag
layout-png: layout
	$(PYTHON_EXE) layout/render.py

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# longer runs, outside CI
corners: deps
	@for bench in $(BENCHES); do for corner in $(CORNERS); do \
		signoff sim signoff/lemtrimref.toml $$bench --corner $$corner || exit 1; \
	done; done

stability-deck:
	$(PYTHON) benches/make_stability.py

res-check:
	ngspice -b benches/checks/res_xhigh_po.sp

startup-extremes: deps
	$(PYTHON) benches/checks/startup_extremes.py

crossings: deps
	$(PYTHON) benches/checks/crossings.py

slope-codes: deps
	$(PYTHON) benches/checks/slope_codes.py

noise-contributors: deps
	$(PYTHON) benches/checks/noise_contributors.py

clean:
	rm -rf build .pytest_cache
