# Daulux: dual-rate ACG transimpedance front end on IHP SG13G2.
# make signoff  signoff run on each configuration in signoff/ (the main job)
# make test     the measurement code's tests (pytest)
# make build    the venv, the PRBS7 pattern files checked against the committed ones, the
#               layouts of the drawn blocks and of the macro in build/gds, the macro's two top
#               netlists' instance lines compared and each leaf's devices counted in the macro,
#               four leaves' extractions with their fingers merged for the chain's benches
# make sim BENCH=ac CORNER=tt     one bench at one corner, while designing
# make crossings                  the shortest benches at the crossings, into doc/crossings.md
# make layout-png                 doc/BLOCK_layout.png of each drawn block and the macro from the GDS
# make review-macro               the macro's inter-block wires against their estimates, and its
#                                 grounds, supply and rail with wire resistance
# make review-op                  design review R6: the chain's .op at ss_cold and ff_cold
# make review-rb                  design review R8: psrr at tt with one half's RB 5% high
# make records                    the model's long records into doc/records.md (estimates)
# make overload                   PRBS7 from 0.2 to 2.5 mA pp, errors and the input's state, into
#                                 doc/overload.md (OVERLOAD_FLAGS=--schematic: every block's schematic)
# make datasheet-plots            doc/datasheet_*.png from the make signoff and make overload runs

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := acg tia_core bias cml_buffer dc_cancel agc
# the leaves that the chain's benches simulate with each device's fingers as one instance
# (signoff/daulux.toml's extracted keys; design review R22): the gates that carry signal keep
# their fingers, whose outer fringe capacitance one instance of many fingers reads low
MERGED := bias cml_buffer dc_cancel agc
KEEP_agc := in idum fb fq vx
KEEP_cml_buffer := inp inn
BENCH ?= ac
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := ss_cold_hv ff_hot_lv ss_hot_bcs ff_cold_wcs
CROSSING_BENCHES := ac offset stab_core stab_dc stab_acg startup
VENV := build/venv

# the benches' scripts run python3 -m daulux... and need the venv's packages
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build test signoff sim crossings layout-png review-op review-rb review-macro records overload datasheet-plots clean

all: build test

build: $(VENV)/stamp $(DRAWN:%=build/gds/%.gds) build/gds/daulux.gds build/lef/daulux.lef \
  $(MERGED:%=build/extracted/%_merged.spice)
	$(PYTHON) benches/prbs.py build/pwl
	cmp build/pwl/prbs7_2g5.pwl benches/prbs7_2g5.pwl
	cmp build/pwl/prbs7_1g25.pwl benches/prbs7_1g25.pwl
	$(PYTHON) -m daulux.toplines design/daulux.sp design/daulux_macro.sp
	$(PYTHON) -m daulux.leafcheck build/gds/daulux.gds $(DRAWN)
	cmp build/lef/daulux.lef lef/daulux.lef || { echo "lef/daulux.lef differs from the one built"; exit 1; }

# Magic draws each block from the kit's device generators in a fresh folder; its GDS has no
# EXTBlock on rppd, so the rppd marker (128/0) is copied onto 111/0 for the kit's LVS
build/gds/%.gds: layout/%.tcl
	rm -rf build/layout/$* && mkdir -p build/layout/$* build/gds
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > magic.log 2>&1 \
	  || { tail -n 20 build/layout/$*/magic.log; exit 1; }
	test -s build/layout/$*/$*.gds || { tail -n 20 build/layout/$*/magic.log; echo "no GDS from $<"; exit 1; }
	$(PYTHON_EXE) -c 'import sys, klayout.db as db; layout = db.Layout(); layout.read(sys.argv[1]); \
	  marker = layout.layer(128, 0); block = layout.layer(111, 0); \
	  [cell.shapes(block).insert(cell.shapes(marker)) for cell in layout.each_cell()]; layout.write(sys.argv[2])' \
	  build/layout/$*/$*.gds $@

# a leaf's capacitance-only extraction as signoff makes it for signoff/daulux.toml, its fingers
# merged (daulux/fingers.py). signoff extract checks a configuration's extracted key against the
# schematic before it extracts, so it reads a copy of daulux.toml without those keys
build/extracted/daulux_layouts.toml: signoff/daulux.toml
	mkdir -p build/extracted
	sed '/^extracted = /d' $< > $@

build/extracted/%_merged.spice: build/gds/%.gds daulux/fingers.py build/extracted/daulux_layouts.toml
	signoff extract build/extracted/daulux_layouts.toml $*
	$(PYTHON) -m daulux.fingers build/extracted/$*.spice $@ $(if $(KEEP_$*),--keep $(KEEP_$*))

# the macro reads the leaves' GDS; its script writes the LEF too, which must equal the
# committed lef/daulux.lef
build/gds/daulux.gds: $(DRAWN:%=build/gds/%.gds)

build/lef/daulux.lef: build/gds/daulux.gds
	mkdir -p build/lef
	cp build/layout/daulux/daulux.lef $@

# the Python packages that the project imports, in a venv of its own, built when missing
$(VENV)/stamp: requirements.txt
	python3 -m venv --clear $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test: $(VENV)/stamp
	$(VENV)/bin/python -m pytest -q

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

sim: build
	signoff sim signoff/daulux.toml $(BENCH) --corner $(CORNER)

crossings: build
	python3 -m daulux.crossings signoff/crossings/daulux.toml doc/crossings.md \
	  $(CROSSING_BENCHES:%=--bench %) $(CROSSINGS:%=--corner %)

layout-png: $(DRAWN:%=build/gds/%.gds) build/gds/daulux.gds
	for cell in $(DRAWN) daulux; do $(PYTHON_EXE) doc/layout_png.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# M1's current is a device probe, which an extracted acg renumbers: the review reads the schematic
review-op: build
	for corner in ss_cold ff_cold; do \
	  signoff sim signoff/daulux.toml review_op --corner $$corner --schematic || exit 1; \
	  grep -h "^short at" build/signoff/daulux.sim.review_op/spec/review_op/$$corner/command.log || true; \
	done

# the macro's review: each inter-block net's wire (the macro's extraction less the leaves' own)
# against its estimate in design/daulux.sp, then one .op of the macro extracted with wire
# resistance at each corner (the grounds of the masters and the sinks, VDD at the buffer, the rail)
review-macro: build
	signoff extract build/extracted/daulux_layouts.toml $(DRAWN)
	signoff extract signoff/daulux_macro.toml daulux
	python3 -m daulux.wirecap build/extracted/daulux.spice design/daulux_macro.sp design/daulux.sp
	signoff sim signoff/review/daulux_macro_rc.toml macro_op -j 2

# a copy of the project with tests/cases/review_rb_high.patch applied; the product is not touched
review-rb: build
	rm -rf build/review_rb && mkdir -p build/review_rb
	git ls-files -z | xargs -0 tar -cf - | tar -xf - -C build/review_rb
	cd build/review_rb && patch -p1 < tests/cases/review_rb_high.patch
	cd build/review_rb && signoff sim signoff/daulux.toml psrr --corner tt --samples 0 --schematic

# the model's long records (estimates): PRBS 2^15-1 eyes, the model's PRBS7 eye against the
# chain's, the sensitivity at a BER of 1e-12; from the model and chain benches at every corner
records: build
	signoff sim signoff/daulux.toml model chain --out build/signoff/records
	python3 -m daulux.records build/signoff/records/spec doc/records.md

# input overload: PRBS7 from the specified 0.2 to 2.5 mA pp in each range at every corner, on 7 cores
OVERLOAD_FLAGS ?=
overload: build
	python3 -m daulux.overload doc/overload.md -j 7 $(OVERLOAD_FLAGS)

# the datasheet's curves from the make signoff run's data (build/signoff/daulux/spec) and the
# make overload run's saved output; a missing one fails the target and draws nothing
datasheet-plots:
	python3 doc/datasheet_plots.py build/signoff/daulux/spec doc \
	  --overload build/signoff/overload/sim.log

clean:
	rm -rf build
