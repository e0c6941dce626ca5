PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bandgap_bias bandgap_amp bandgap_core bandgap_trim bandgap_string
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/bandgap.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
WITH_VENV := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"
TYPICAL_BENCHES := function supply line psrr noise loops startup enable trim
CROSSING_CORNERS := ss_cold ff_hot_low_supply ss_cold_low_rc ss_hot_low_rc ff_cold_high_rc ff_hot_high_rc
CROSSING_BENCHES := amp function startup loops psrr trim_low trim_high
DRAWS_SEED := 1
DRAWS_AMP := 200
DRAWS_TRIM := 30
DRAWS_BIAS := 40
JOBS ?= $(shell nproc)

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/bandgap_core.gds
PYTHON_EXE ?= python3

.PHONY: all netlists layout plot typical crossings draws test trim-values clean

all: netlists layout

netlists: $(NETLISTS)

# xschem writes no parameters on a top-level .subckt line, so the amplifier's
# instance parameters and their defaults are appended here
build/xschem/%.spice: xschem/%.sch | build/xschem
	mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	test -s $@
	if [ $* = bandgap_amp ]; then \
	  sed -i 's/^\.subckt bandgap_amp .*/& wpair=40 lpair=4 wcap=20 scale=1/' $@; fi

layout: $(LAYOUT)

$(LAYOUT): layout/bandgap_core.tcl
	mkdir -p build/layout
	LAYOUT_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) < $< > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	grep "^bandgap_core:" build/layout/magic.log
	test -s $@

# the picture in doc/ is committed; KLayout's Python module draws it from the built layout
plot: doc/bandgap_core.png

doc/bandgap_core.png: $(LAYOUT) layout/plot.py
	$(PYTHON_EXE) layout/plot.py $(LAYOUT) $@ 800

xschem/bandgap_trim.sch xschem/bandgap_string.sch: xschem/trim_string.py
	python3 xschem/trim_string.py

xschem/bandgap_amp.sch: xschem/amp_schematic.py
	python3 xschem/amp_schematic.py

build/xschem:
	mkdir -p $@

# design values of the trim procedure, refitted after a change to the core or the tap regions
trim-values: netlists $(PYTHON)
	$(PYTHON) model/fit_trim.py

$(PYTHON):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy pytest

# the whole macro at typical, one bench after another, printing the rows they fill;
# a missed row is printed as missed, and only a bench that gives no figure fails the target
typical: netlists $(PYTHON)
	status=0; for bench in $(TYPICAL_BENCHES); do \
	  $(WITH_VENV) signoff sim $(CONFIG) $$bench --corner tt 2>&1 | tee build/typical_$$bench.txt; \
	  if grep -q "not measured\|SIGNOFF ERROR\|Traceback" build/typical_$$bench.txt; then status=1; fi; \
	done; exit $$status

# each block's shortest bench once at the crossings of the specification's ranges, outside CI;
# the results are recorded in doc/crossings.rst, failures too
crossings: netlists $(PYTHON)
	mkdir -p build/crossings
	status=0; for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  $(WITH_VENV) signoff sim benches/crossings.toml $$bench --corner $$corner 2>&1 \
	    | tee build/crossings/$${corner}_$$bench.txt; \
	  if grep -q "not measured\|SIGNOFF ERROR\|Traceback" build/crossings/$${corner}_$$bench.txt; then status=1; fi; \
	done; done; exit $$status

# draws that CI never runs (seed $(DRAWS_SEED), draws 10001 and up): the amplifier offset and its
# at-rest share and the bias at rest at tt and ss_cold, and the trimmed part at the three
# corners; a missed row is
# recorded in doc/draws.rst with the run's wall and CPU time, and only a bench that gives no
# figure stops the target
draws: netlists layout $(PYTHON)
	rm -rf build/draws && mkdir -p build/draws
	for corner in tt ss_cold; do \
	  $(WITH_VENV) /usr/bin/time -f "%e %U %S" -o build/draws/amp_$$corner.time signoff sim $(CONFIG) \
	    amp_offset amp_rest --corner $$corner --samples $(DRAWS_AMP) --seed $(DRAWS_SEED) -j $(JOBS) \
	    --out build/draws/amp_$$corner > build/draws/amp_$$corner.txt 2>&1; \
	  ! grep "not measured\|SIGNOFF ERROR\|Traceback" build/draws/amp_$$corner.txt || exit 1; \
	done
	for corner in tt ss_cold; do \
	  $(WITH_VENV) /usr/bin/time -f "%e %U %S" -o build/draws/bias_$$corner.time signoff sim benches/draws.toml \
	    startup --corner $$corner --samples $(DRAWS_BIAS) --seed $(DRAWS_SEED) -j $(JOBS) \
	    --out build/draws/bias_$$corner > build/draws/bias_$$corner.txt 2>&1; \
	  ! grep "not measured\|SIGNOFF ERROR\|Traceback" build/draws/bias_$$corner.txt || exit 1; \
	done
	for corner in tt ss_cold ff_hot; do \
	  $(WITH_VENV) /usr/bin/time -f "%e %U %S" -o build/draws/trim_$$corner.time signoff sim $(CONFIG) \
	    trim --corner $$corner --samples $(DRAWS_TRIM) --seed $(DRAWS_SEED) -j $(JOBS) \
	    --out build/draws/trim_$$corner > build/draws/trim_$$corner.txt 2>&1; \
	  ! grep "not measured\|SIGNOFF ERROR\|Traceback" build/draws/trim_$$corner.txt || exit 1; \
	done
	$(PYTHON) benches/draws.py --amp build/draws/amp_tt build/draws/amp_ss_cold \
	  --bias build/draws/bias_tt build/draws/bias_ss_cold \
	  --trim build/draws/trim_tt build/draws/trim_ss_cold build/draws/trim_ff_hot \
	  --seed $(DRAWS_SEED) --commit $$(git rev-parse --short HEAD) --out doc/draws.rst

test: netlists layout $(PYTHON)
	$(WITH_VENV) python -m pytest -q tests
	$(WITH_VENV) signoff run signoff/bandgap_core.toml
	$(WITH_VENV) signoff run signoff/bandgap_crossing.toml
	$(WITH_VENV) signoff run $(CONFIG)

clean:
	rm -rf build
