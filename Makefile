# CutOffset TIA: build from source.
#   make netlists   xschem schematics in cells/ -> build/netlists/CELL.spice
#   make stim       PRBS7 stimulus of the eye benches, 10 and 25 Gb/s -> build/stim/
#   make layout     the drawn cells' GDS -> build/gds/CELL.gds
#   make merged     their extracted netlists, each MOSFET's fingers merged -> build/merged/CELL.spice
#   make deps       the Python packages of requirements.txt
#   make test       the measurement code's tests
#   make eye        the receiver at tt (drawn cells extracted): eye figures and build/eye/eye_tt.png
#   make signoff    signoff run on every configuration in signoff/
#   make crossings  the shortest benches at the crossings of the specification's
#                   ranges (benches/crossings.toml), once, outside CI
# and, from mk/*.mk: make cosim (cal_fsm for the co-simulated cal bench),
# logic, flow (cal_fsm's bench and OpenROAD flow), model-params, model-eye,
# model-sweep, model-cal (the model's long records), cal-plot,
# esd-sparam, datasheet-plots (the datasheet's curves)
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)
PYTHON ?= python3

# PDK is set for xschem's rc file, which picks the kit by it; the undo
# setting keeps parallel runs from sharing a file in ~/.xschem. Each run
# gets a HOME of its own in build/: xschem writes its folder ~/.xschem on
# a first start, and parallel first starts in one empty HOME raced there
# (one run in eight exited 1 with no message and no netlist).
XSCHEM = PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells xschem \
  --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -n -s -q -x

.PHONY: all deps netlists stim test eye signoff crossings clean
all: netlists stim

netlists: $(NETLISTS)

build/netlists/%.spice: cells/%.sch $(wildcard cells/sym/*.sym)
	@mkdir -p build/netlists build/xhome/$*/.xschem
	@rm -f $@
	HOME=$(CURDIR)/build/xhome/$* $(XSCHEM) -o $(CURDIR)/build/netlists -N $*.spice $< > build/netlists/$*.log 2>&1
	@if grep -qiE 'not found|error' build/netlists/$*.log; then cat build/netlists/$*.log; rm -f $@; exit 1; fi
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

stim: build/stim/prbs7_10g.inc build/stim/prbs7_25g.inc

build/stim/prbs7_%g.inc: scripts/prbs7.py
	@mkdir -p build/stim
	$(PYTHON) scripts/prbs7.py --rate $* --out $@

# Layout: the KLayout scripts in layout/ draw esd_sec1, esd_sec2 and tia_core
# with the kit's PCells into build/gds/CELL.gds (never committed);
# `make layout-plot` redraws docs/tia_core_layout.png from the GDS.
# Each run gets a temporary folder of its own (TMPDIR): the kit's PCell
# library writes and removes a preprocessed module there by a fixed name,
# and two parallel runs in one /tmp raced on it (FileNotFoundError).
LAYOUT_CELLS := esd_sec1 esd_sec2 tia_core
KLAYOUT_ENV = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
  PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache GDS_DIR=build/gds \
  TMPDIR=$(CURDIR)/build/tmp/$*
.PHONY: layout layout-plot
layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/common.py layout/esd_section.py
	@mkdir -p build/gds build/pycache build/tmp/$*
	@rm -f $@
	$(KLAYOUT_ENV) klayout -zz -r $< > build/gds/$*.log 2>&1 || { cat build/gds/$*.log; exit 1; }
	@if grep -q 'ERROR' build/gds/$*.log || [ ! -s $@ ]; then cat build/gds/$*.log; rm -f $@; exit 1; fi

# Merged netlists: Magic's extraction through `signoff extract` (one MOSFET
# a finger) with each device's parallel fingers merged into one instance by
# scripts/merge_fingers.py; the configurations simulate these (extracted =).
# layout/extract.toml has no extracted key, because with one `signoff
# extract` hands back the project's own netlist instead of Magic's.
# `signoff extract` fails on a layout that does not match its schematic, so
# `layout` stays apart: the layout fault's build must draw a GDS that LVS
# then refuses.
.PHONY: merged
merged: $(LAYOUT_CELLS:%=build/merged/%.spice)

build/merged/%.spice: build/gds/%.gds build/netlists/%.spice layout/extract.toml scripts/merge_fingers.py
	@mkdir -p build/merged build/magic
	@rm -f $@
	signoff extract layout/extract.toml $* --to build/magic --out build/magic/log/$* > build/magic/$*.log 2>&1 || { cat build/magic/$*.log; exit 1; }
	$(PYTHON) scripts/merge_fingers.py build/magic/$*.spice $@

layout-plot: build/gds/tia_core.gds
	$(KLAYOUT_ENV) klayout -zz -r layout/plot.py -rd gds=$< -rd png=docs/tia_core_layout.png -rd width=900

# The Python packages the measurement code imports (requirements.txt),
# installed once; the stamp is redone when the list changes.
deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

test: deps
	$(PYTHON) -m pytest -q tests

eye: deps netlists stim layout merged
	signoff sim signoff/cutoffset_tia.toml eye --corner tt
	$(PYTHON) scripts/eye_plot.py build/signoff/cutoffset_tia.sim.eye/spec/eye/tt/eye.dat build/eye/eye_tt.png

signoff: netlists stim layout merged cosim
	@for c in signoff/*.toml; do case $$c in *.limits.toml|*/corners.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || exit 1; done

# Never run by CI: benches/crossings.toml is outside signoff/ (CI runs the
# loop at the crossings, with its row, from signoff/crossings.toml, which
# that file includes). The figures are kept in docs/design-notes.md
# (Crossings). The eye, the longest bench, runs at the two supply crossings
# alone (the HBT VCE row at 2.625 V, the eye at 2.375 V and 85 C).
CROSSINGS := slow_cold_hv,fast_hot_lv,fast_rcwcs_cold,fast_rcwcs_hot,slow_rcbcs_cold,slow_rcbcs_hot
crossings: netlists stim
	signoff sim benches/crossings.toml ac loop startup cmp cal -j 3 --corner $(CROSSINGS) --out build/crossings
	signoff sim benches/crossings.toml eye -j 2 --corner slow_cold_hv,fast_hot_lv --out build/crossings-eye

clean:
	rm -rf build

# The logic, the co-simulated calibration and the model keep their rules
# in mk/*.mk, one file each.
include $(wildcard mk/*.mk)
