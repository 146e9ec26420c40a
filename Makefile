# olive-ladder build

SHELL := /bin/bash

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK PDK_ROOT
KIT := $(PDK_ROOT)/$(PDK)

MAGIC := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
TCLSH ?= tclsh
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIG := signoff/olive_ladder.toml

TABLES := $(wildcard layout/primitives/*.tcl) layout/samples.tcl $(wildcard layout/samples/*.tcl)
SAMPLES := $(shell $(TCLSH) layout/netlist.tcl --names)
LAYOUT_SOURCES := $(TABLES) layout/build.tcl layout/extblock.py
NETLIST_SOURCES := $(TABLES) layout/netlist.tcl
DECKS := $(wildcard benches/*.sp)

GDS := $(SAMPLES:%=build/gds/%.gds)
NETLISTS := $(SAMPLES:%=build/netlist/%.spice)
VENV := build/venv
VENV_STAMP := $(VENV)/.installed

.DELETE_ON_ERROR:
.PHONY: all gds netlists venv spiceinit signoff test check-resistors refresh pictures lock clean

all: gds netlists venv spiceinit

gds: $(GDS)
netlists: $(NETLISTS)
venv: $(VENV_STAMP)

# Draw each sample in an empty folder of its own, because Magic reloads stale .mag files
#
# Magic writes rppd without EXTBlock (111/0), which the kit's recognition of the
# device needs, so layout/extblock.py adds it to the GDS. It leaves a GDS
# without rppd as Magic wrote it.
build/gds/%.gds: $(LAYOUT_SOURCES)
	@echo "gds: $*"
	@rm -rf build/mag/$* && mkdir -p build/mag/$* build/gds
	@cd build/mag/$* && OLIVE_CELLS=$* OLIVE_GDS=$(CURDIR)/build/gds \
		$(MAGIC) $(CURDIR)/layout/build.tcl </dev/null >magic.log 2>&1 \
		|| { cat magic.log; exit 1; }
	@$(PYTHON_EXE) layout/extblock.py $@

build/netlist/%.spice: $(NETLIST_SOURCES)
	@mkdir -p build/netlist
	@$(TCLSH) layout/netlist.tcl $* $@

# Copy the rebuilt reference netlists over the committed ones, after a change to the samples
refresh: netlists
	cp $(NETLISTS) layout/samples/

# Pictures of the primitives guide, committed with their renderer
PICTURES := mp_pmos_quad mirror_nmos_cascode mp_nmos_ring rs_typ cmim_pair

pictures: $(PICTURES:%=build/gds/%.gds)
	@for cell in $(PICTURES); do $(PYTHON_EXE) doc/render.py build/gds/$$cell.gds doc/pictures/$$cell.png || exit 1; done

# Python environment, made once
$(VENV_STAMP): requirements.txt
	@echo "venv: $(VENV)"
	@rm -rf $(VENV)
	@$(PYTHON) -m venv $(VENV)
	@$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# The kit's .spiceinit beside every deck that runs
spiceinit: $(DECKS:%.sp=%.spiceinit-stamp)
%.spiceinit-stamp: $(KIT)/libs.tech/ngspice/.spiceinit
	@cp $< $(dir $@).spiceinit
	@touch $@

# One whole sign-off run on what was just built, kept in build/signoff.out
#
# The run's own exit status is kept out of make, so that its report survives a
# failing verdict. The verdict is judged from the last line instead.
SIGNOFF_OUT := build/signoff.out
SIGNOFF_INPUTS := $(GDS) $(NETLISTS) $(CONFIG) signoff/olive_ladder.limits.toml signoff/pending $(DECKS)

$(SIGNOFF_OUT): $(SIGNOFF_INPUTS) | all
	@mkdir -p build
	@rm -f $@
	@$(SIGNOFF) run $(CONFIG) 2>&1 | tee $@.tmp
	@mv $@.tmp $@

signoff:
	@rm -f $(SIGNOFF_OUT)
	@$(MAKE) --no-print-directory $(SIGNOFF_OUT)
	@tail -n 1 $(SIGNOFF_OUT) | grep -Eq '^SIGNOFF (PASS|OPEN) ' \
		|| { echo "signoff: the verdict is not PASS or OPEN"; exit 1; }

# Own check of the rppd sizes, segment by segment, where LVS compares the merged string
#
# It compares every sample that holds rppd, as signoff extracts it, with its
# committed reference netlist.
RESISTOR_CELLS = $(shell $(TCLSH) layout/check_resistors.tcl --cells)

build/extracted/%.spice: build/gds/%.gds layout/samples/%.spice $(CONFIG)
	@$(SIGNOFF) extract $(CONFIG) $*

check-resistors: $(RESISTOR_CELLS:%=build/extracted/%.spice)
	@test -n "$(RESISTOR_CELLS)" || { echo "check-resistors: no sample holds an rppd"; exit 1; }
	@$(TCLSH) layout/check_resistors.tcl $(RESISTOR_CELLS)

# Own tests; those that read the sign-off report wait for one run of it
#
# The resistor check runs after the sign-off run, so that the two never
# extract at once.
test: all $(SIGNOFF_OUT)
	@$(MAKE) --no-print-directory check-resistors
	@$(TCLSH) tests/run.tcl

# Copy the locked specification into the project (not used by CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .
	chmod -R u+w signoff

clean:
	rm -rf build
