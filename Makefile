# timflip: build every netlist and layout from source, then sign off.
#   make          the main job on the reference case: source model, netlists, layouts, signoff run
#   make test     the tests (pytest), then the main job; .ci/run calls this
#   make study    the model study on ideal elements (benches/study, doc/model-study.md); not in CI
#   make tables   gm/ID tables of the 5 V devices at every corner (build/tables)
#   make size     the sizer: tables, then sizes written into xschem/*.sch, predictions in build/predict.json
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
KIT    ?= sky130A
SPEC   ?= spec/reference.toml
CELLS  := adiode_n flip_ctrl
export PYTHONPATH := $(CURDIR)/src

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS  := $(CELLS:%=build/gds/%.gds)

.PHONY: all source netlists layouts signoff test pytest clean study tables size
all: signoff

# the transducer subcircuit that every bench includes, from the spec file only
source: build/source/transducer.spice
build/source/transducer.spice: $(SPEC) src/timflip/source.py src/timflip/spec.py src/timflip/templates/transducer.spice.j2
	$(PYTHON) -m timflip.source $(SPEC) -o $@

netlists: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch xschem/%.sym src/timflip/schematic.py src/timflip/netlist.py
	$(PYTHON) -m timflip.schematic $* --kit $(KIT)

layouts: $(LAYOUTS)
build/gds/%.gds: build/netlist/%.spice layout/devices.tcl layout/place_route.py layout/%.floorplan.toml src/timflip/layout.py
	$(PYTHON) -m timflip.layout $* --kit $(KIT)

# signoff's last line is the verdict; only SIGNOFF PASS is signed off (OPEN: what failed is on signoff/pending)
signoff: source netlists layouts
	signoff run signoff/rectifier.toml

# gm/ID tables: one ngspice process and one model load a corner, the corners JOBS at once
JOBS ?= $(shell nproc)
tables:
	$(PYTHON) -m timflip.gmid --kit $(KIT) --jobs $(JOBS)

# the sizer writes the committed schematics; a re-run on the same inputs leaves them as they are
size: tables
	$(PYTHON) -m timflip.sizer $(SPEC)

# every run of the model study, STUDY_JOBS at once (one ngspice thread each), then its report
STUDY_JOBS ?= $(shell nproc)
study: source
	$(PYTHON) -m timflip.study run --spec $(SPEC) --jobs $(STUDY_JOBS)

pytest:
	$(PYTHON) -m pytest -q

test: pytest all

clean:
	rm -rf build
