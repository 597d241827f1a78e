# timflip: build every netlist and layout from source, then sign off.
#   make          the main job on the reference case: source model, netlists, layouts, signoff run
#   make test     the tests (pytest), then the main job; .ci/run calls this
#   make study    the model study on ideal elements (benches/study, doc/model-study.md); not in CI
#   make tables   gm/ID tables of the 5 V devices at every corner (build/tables)
#   make size     the sizer: tables, then sizes written into xschem/*.sch, predictions in build/predict.json
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
KIT    ?= sky130A
SPEC   ?= spec/reference.toml
CELLS  := adiode_n flip_ctrl damper
PDK_ROOT ?= /opt/pdk
export PYTHONPATH := $(CURDIR)/src

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS  := $(CELLS:%=build/gds/%.gds)

.PHONY: all source netlists layouts signoff test pytest clean study tables size
all: signoff

# the transducer subcircuit that every bench includes, from the spec file only; the cmp bench's
# delivery part takes a copy whose sine starts into the negative half cycle
SOURCE_DEPS := $(SPEC) src/timflip/source.py src/timflip/spec.py src/timflip/templates/transducer.spice.j2
source: build/source/transducer.spice build/source/transducer_n.spice
build/source/transducer.spice: $(SOURCE_DEPS)
	$(PYTHON) -m timflip.source $(SPEC) -o $@
build/source/transducer_n.spice: $(SOURCE_DEPS)
	$(PYTHON) -m timflip.source $(SPEC) --phase 180 --name transducer_n -o $@

netlists: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch xschem/%.sym src/timflip/schematic.py src/timflip/netlist.py
	$(PYTHON) -m timflip.schematic $* --kit $(KIT)

layouts: $(LAYOUTS)

# the damper holds passives only: its own Magic script draws and wires them (log in build/layout)
build/gds/damper.gds: build/netlist/damper.spice layout/damper.tcl
	@mkdir -p build/layout
	rm -f $@
	TIMFLIP_NETLIST=$< TIMFLIP_GDS=$@ magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc \
		layout/damper.tcl </dev/null >build/layout/damper.magic.log 2>&1; \
	grep '^DAMPER OK' build/layout/damper.magic.log || { tail -5 build/layout/damper.magic.log; rm -f $@; exit 1; }

build/gds/%.gds: build/netlist/%.spice layout/devices.tcl layout/place_route.py layout/%.floorplan.toml src/timflip/layout.py
	$(PYTHON) -m timflip.layout $* --kit $(KIT)

# signoff's last line is the verdict; only SIGNOFF PASS is signed off (OPEN: what failed is on signoff/pending)
signoff: source netlists layouts
	signoff run signoff/rectifier.toml

# gm/ID tables: one ngspice process and one model load a corner, the corners JOBS at once
JOBS ?= 4  # not nproc: a shared machine keeps cores for other work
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
