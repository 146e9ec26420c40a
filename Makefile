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

BLOCKS := gmc_integrator
GDS := $(SAMPLES:%=build/gds/%.gds) $(BLOCKS:%=build/gds/%.gds)
NETLISTS := $(SAMPLES:%=build/netlist/%.spice)
VENV := build/venv
VENV_STAMP := $(VENV)/.installed

.DELETE_ON_ERROR:
.PHONY: all gds netlists venv benches signoff check-ugf integrator-figures doc-figures check-model model-fit filter-cell sfg crossings mc rc-compare test check-resistors refresh pictures lock clean

all: gds netlists venv benches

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

# The integrator also reads its generator and the size table
build/gds/gmc_integrator.gds: layout/gmc_integrator.tcl sizing/gmc_integrator.sizes

build/netlist/%.spice: $(NETLIST_SOURCES)
	@mkdir -p build/netlist
	@$(TCLSH) layout/netlist.tcl $* $@

# gmc_integrator netlist and its testbench decks, written by xschem without a display
#
# xschem/netlist.sh says how a clean netlist is told from a failed one. The
# decks keep the models and the subcircuit that xschem writes, so that each
# runs alone in ngspice beside the kit's .spiceinit; signoff drops both and
# supplies its own.
XSCHEM ?= xschem
export XSCHEM
BENCHES := ac gout tune thd supply offset noise startup
DECKS := $(BENCHES:%=build/benches/%.sp)
SCHEMATIC_SOURCES := xschem/gmc_integrator.sch xschem/gmc_integrator.sym xschem/xschemrc xschem/netlist.sh

netlists: build/schematic/gmc_integrator.spice build/schematic/elliptic_lpf.spice

build/schematic/gmc_integrator.spice: $(SCHEMATIC_SOURCES)
	@echo "netlist: gmc_integrator from xschem"
	@xschem/netlist.sh xschem/gmc_integrator.sch $@ subckt

build/benches/%.sp: xschem/tb_%.sch $(SCHEMATIC_SOURCES)
	@echo "deck: $* from xschem"
	@xschem/netlist.sh $< $@ bench

# Elliptic lowpass: its schematic, which xschem/elliptic_lpf.py types out from
# the tables of make sfg (a test holds the two equal), and its benches
LPF_BENCHES := lpf_ac lpf_tune lpf_decay lpf_supply lpf_noise
LPF_THD := build/benches/lpf_thd.sp
LPF_DECKS := $(LPF_BENCHES:%=build/benches/%.sp)
LPF_SOURCES := xschem/elliptic_lpf.sch xschem/elliptic_lpf.sym

build/schematic/elliptic_lpf.spice: $(LPF_SOURCES) $(SCHEMATIC_SOURCES)
	@echo "netlist: elliptic_lpf from xschem"
	@xschem/netlist.sh xschem/elliptic_lpf.sch $@ subckt

$(LPF_DECKS) $(LPF_THD): $(LPF_SOURCES)

# Gm-ratio VGA: its schematic and benches
VGA_BENCHES := vga_gain vga_thd vga_decay vga_supply
VGA_DECKS := $(VGA_BENCHES:%=build/benches/%.sp)
VGA_SOURCES := xschem/gm_vga.sch xschem/gm_vga.sym

netlists: build/schematic/gm_vga.spice

build/schematic/gm_vga.spice: $(VGA_SOURCES) $(SCHEMATIC_SOURCES)
	@echo "netlist: gm_vga from xschem"
	@xschem/netlist.sh xschem/gm_vga.sch $@ subckt

$(VGA_DECKS): $(VGA_SOURCES)

build/benches/.spiceinit: $(KIT)/libs.tech/ngspice/.spiceinit
	@mkdir -p build/benches
	@cp $< $@

# The ac bench with the offset nulled, which has no row and runs only in make mc
MC_DECKS := build/benches/ac_nulled.sp

benches: $(DECKS) $(LPF_DECKS) $(LPF_THD) $(VGA_DECKS) $(MC_DECKS) build/benches/.spiceinit

# Own layout rules on every GDS that make builds
#
# make rules-doc copies the table of figures into the rules guide, after a
# layout change; a test holds the committed table equal to this run's.
RULES_REPORT := build/rules/report.txt
RULES_TABLE := build/rules/figures.rst
.PHONY: rules rules-doc

rules: $(GDS)
	@$(PYTHON_EXE) rules/run_rules.py --out $(RULES_REPORT) --table $(RULES_TABLE) $(GDS)

rules-doc: rules
	cp $(RULES_TABLE) doc/rules_figures.rst

# Abstract of each block, written by Magic from the GDS that make builds
#
# The macro takes the GDS bounding box from KLayout, because Magic's own stops
# short of the thick-oxide marker that it grows when it writes GDS. make lef
# copies the abstracts over the committed ones, after a layout change.
LEFS := $(BLOCKS:%=build/lef/%.lef)
GDS_BBOX := $(PYTHON_EXE) -c 'import sys, klayout.db as db; layout = db.Layout(); layout.read(sys.argv[1]); \
	box = layout.top_cell().dbbox(); print(f"{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")'
.PHONY: lef

all: $(LEFS)

build/lef/%.lef: build/gds/%.gds layout/lef.tcl
	@echo "lef: $*"
	@rm -rf build/lef/$* && mkdir -p build/lef/$*
	@bbox=$$($(GDS_BBOX) $<) || { echo "lef: no bounding box from $<"; exit 1; }; \
	cd build/lef/$* && OLIVE_CELL=$* OLIVE_GDS=$(CURDIR)/$< OLIVE_LEF=$(CURDIR)/$@ OLIVE_BBOX="$$bbox" \
		$(MAGIC) $(CURDIR)/layout/lef.tcl </dev/null >magic.log 2>&1 \
		|| { cat magic.log; exit 1; }

lef: $(LEFS)
	@mkdir -p lef
	cp $(LEFS) lef/

# Copy the rebuilt reference netlists over the committed ones, after a change to the samples
refresh: netlists
	cp $(NETLISTS) layout/samples/

# Pictures of the guides, committed with their renderer, and the schematics as SVG from xschem
PICTURES := mp_pmos_quad mirror_nmos_cascode mp_nmos_ring rs_typ cmim_pair moscap_small gmc_integrator

SCHEMATIC_PICTURES := gmc_integrator tb_ac

pictures: $(PICTURES:%=build/gds/%.gds)
	@for cell in $(PICTURES); do $(PYTHON_EXE) doc/render.py build/gds/$$cell.gds doc/pictures/$$cell.png || exit 1; done
	@for sch in $(SCHEMATIC_PICTURES); do xschem/picture.sh xschem/$$sch.sch doc/pictures/$$sch.svg || exit 1; done

# Python environment, made once
$(VENV_STAMP): requirements.txt
	@echo "venv: $(VENV)"
	@rm -rf $(VENV)
	@$(PYTHON) -m venv $(VENV)
	@$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# Device parameters for sizing, fitted to the kit's models at every corner
DEVICE_PARAMS := build/sizing/device_params.txt
.PHONY: device-params sizing second-opinion

$(DEVICE_PARAMS): sizing/extract.py sizing/device_sweeps.sp | $(VENV_STAMP)
	@$(VENV)/bin/python sizing/extract.py --work build/sizing/extract $@

device-params:
	@rm -f $(DEVICE_PARAMS)
	@$(MAKE) --no-print-directory $(DEVICE_PARAMS)
	cp $(DEVICE_PARAMS) sizing/device_params.txt

# Size table and sizing report, from the committed device parameters
#
# The build writes both into build/sizing, where the sign-off holds them equal
# to the committed copies. make sizing copies them over after a design change.
SIZING_CODE := $(filter-out sizing/ladder.py sizing/sfg.py sizing/filter_cell.py sizing/cmim.py sizing/passband.py \
	sizing/moscap.py sizing/tuning_study.py sizing/tuning_extracted.py sizing/nrl_study.py sizing/lpf_tables.py,$(wildcard sizing/*.py))
SIZING := build/sizing/gmc_integrator.sizes build/sizing/sizing.rst

$(SIZING) &: $(SIZING_CODE) benches/rst_tables.py sizing/design.toml sizing/device_params.txt | $(VENV_STAMP)
	@$(VENV)/bin/python -m sizing.size build/sizing

sizing: $(SIZING)
	cp build/sizing/gmc_integrator.sizes sizing/gmc_integrator.sizes
	cp build/sizing/sizing.rst doc/sizing.rst

# Second opinion: ngspice on the schematic beside the sizing model
#
# It exits 0 when a figure passes its bound and records the failure, which
# the Python tests then report. A crash or a missing figure stops the build.
SECOND_OPINION := build/sizing/second_opinion.json build/sizing/second_opinion.rst

$(SECOND_OPINION) &: $(SIZING_CODE) benches/rst_tables.py sizing/design.toml sizing/device_params.txt sizing/gmc_integrator.sizes \
		build/schematic/gmc_integrator.spice | $(VENV_STAMP)
	@$(VENV)/bin/python -m sizing.second_opinion build/schematic/gmc_integrator.spice build/sizing

second-opinion: $(SECOND_OPINION)
	cp build/sizing/second_opinion.rst doc/second_opinion.rst

all: $(DEVICE_PARAMS) $(SIZING) $(SECOND_OPINION)

# One whole sign-off run on what was just built, kept in build/signoff.out
#
# The run's own exit status is kept out of make, so that its report survives a
# failing verdict. The verdict is judged from the last line instead.
SIGNOFF_OUT := build/signoff.out
SIGNOFF_INPUTS := $(GDS) $(NETLISTS) $(CONFIG) signoff/olive_ladder.limits.toml signoff/pending \
	$(DECKS) $(LPF_DECKS) $(VGA_DECKS) build/benches/.spiceinit benches/noise_groups.py benches/lpf_figures.py \
	benches/vga_figures.py sizing/passband.py build/schematic/gm_vga.spice \
	$(DEVICE_PARAMS) $(SIZING) $(SECOND_OPINION) build/schematic/gmc_integrator.spice build/schematic/elliptic_lpf.spice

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

# Own check of the moscap_array units, from their extraction
#
# It runs plain ngspice on the extracted samples of 10 um units at tt, ss_hot
# and ff_cold, and compares each unit's gate capacitance with sizing/moscap.toml,
# and at tt with the oxide of the kit's model card.
MOSCAP_CELLS := moscap_unit moscap_row
.PHONY: check-moscap

check-moscap: $(MOSCAP_CELLS:%=build/extracted/%.spice) build/benches/.spiceinit sizing/moscap.toml | $(VENV_STAMP)
	@rm -rf build/moscap_check
	@$(VENV)/bin/python benches/moscap_check.py --work build/moscap_check $(MOSCAP_CELLS:%=build/extracted/%.spice)

# Own check: the unity-gain frequency against g_m/(2 pi C) at every CI corner
#
# It runs the ac bench once more through signoff sim on the extracted layout,
# which prints every figure of every run, and compares them in
# benches/ugf_vs_gm.py.
CI_CORNERS = $(shell $(PYTHON) -c 'import tomllib; print(",".join(c["name"] for c in tomllib.load(open("signoff/olive_ladder.limits.toml", "rb"))["corner"]))')

check-ugf: $(SIGNOFF_OUT)
	@mkdir -p build/checks
	@$(SIGNOFF) sim $(CONFIG) ac >build/checks/ac_sim.txt 2>&1 \
		|| { cat build/checks/ac_sim.txt; echo "check-ugf: signoff sim failed"; exit 1; }
	@status=0; $(PYTHON) benches/ugf_vs_gm.py build/checks/ac_sim.txt --corners "$(CI_CORNERS)" \
		>build/checks/ugf_vs_gm.txt 2>&1 || status=$$?; cat build/checks/ugf_vs_gm.txt; exit $$status

# Every bench once more on the schematic, for the guide's comparison and the noise groups
SCHEMATIC_SIMS := $(BENCHES:%=build/checks/schematic_%.txt)

build/checks/schematic_%.txt: $(SIGNOFF_OUT)
	@mkdir -p build/checks
	@echo "schematic: $* bench at every corner"
	@$(SIGNOFF) sim $(CONFIG) $* --schematic >$@.tmp 2>&1 \
		|| { cat $@.tmp; echo "schematic: signoff sim $* failed"; exit 1; }
	@mv $@.tmp $@

# Figures of the integrator's guide from this sign-off run, the ac runs of
# check-ugf and the schematic runs; a test holds doc/gmc_integrator_figures.rst
# equal to them, and make doc-figures copies them over after a design change.
FIGURES := build/doc/gmc_integrator_figures.rst

integrator-figures: check-ugf $(SIGNOFF_OUT) $(SCHEMATIC_SIMS)
	@mkdir -p build/doc
	@$(PYTHON) doc/integrator_figures.py build/signoff/olive_ladder/spec/values.csv build/checks/ac_sim.txt \
		build/checks doc/sizing.rst build/signoff/olive_ladder/netlists/gmc_integrator.spice $(FIGURES)

# Behavioural model, compiled with OpenVAF
OSDI := build/osdi/gmc_integrator.osdi

all: $(OSDI)

$(OSDI): models/gmc_integrator.va
	@command -v openvaf >/dev/null || { echo "osdi: openvaf is not on PATH, and $< needs it"; exit 1; }
	@mkdir -p build/osdi
	@echo "osdi: $<"
	@openvaf $< -o $@ >build/osdi/openvaf.log 2>&1 || { cat build/osdi/openvaf.log; exit 1; }

# Own check: the model against the extracted block at the fitted V_C at tt,
# ss_hot and ff_cold, at 1.6 V and 2.0 V at tt, and at sf and fs
#
# It reads the ac runs that check-ugf leaves, so make test runs it after
# integrator-figures, and so must you. The sign-off runs no bench at V_C =
# 1.6 V or 2.0 V, so model-points runs those on the extracted layout.
MODEL_FIGURES := build/doc/model_figures.rst
MODEL_POINTS := build/checks/model_points.txt
.PHONY: model-points

$(MODEL_POINTS): $(SIGNOFF_OUT)
	@mkdir -p build/checks
	@echo "model-points: ac, thd and supply at tt and V_C = 1.6 V and 2.0 V"
	@$(SIGNOFF) sim $(CONFIG) ac thd supply --corner tt --samples 0 --at vc=1.6,2.0 --out build/checks/model_points \
		>$@.tmp 2>&1 || { cat $@.tmp; echo "model-points: signoff sim failed"; exit 1; }
	@mv $@.tmp $@

model-points: $(MODEL_POINTS)

check-model: $(OSDI) $(SIGNOFF_OUT) $(MODEL_POINTS)
	@$(VENV)/bin/python benches/model_check.py --osdi $(OSDI) --lib models/gmc_integrator.lib \
		--ac build/checks/ac_sim.txt --values build/signoff/olive_ladder/spec/values.csv \
		--points $(MODEL_POINTS) --work build/model/check --doc $(MODEL_FIGURES)

# Fit of the model's parameters, outside CI, after a design change and check-ugf
model-fit: $(SIGNOFF_OUT)
	@mkdir -p build/model
	@$(SIGNOFF) sim signoff/model.toml ports --samples 0 --at vc=1.4,1.8,2.2 >build/model/ports.txt 2>&1 \
		|| { cat build/model/ports.txt; echo "model-fit: signoff sim ports failed"; exit 1; }
	@$(VENV)/bin/python models/fit.py --ports build/model/ports.txt --ac build/checks/ac_sim.txt \
		--values build/signoff/olive_ladder/spec/values.csv models/gmc_integrator.lib

doc-figures: integrator-figures check-model
	cp $(FIGURES) doc/gmc_integrator_figures.rst
	cp $(MODEL_FIGURES) doc/model_figures.rst

# Integrator figures at its own output common mode, for the filter's sizing
#
# make filter-cell copies the table over the committed one, and the Python
# tests hold the two equal.
FILTER_CELL := build/sizing/filter_cell.toml

$(FILTER_CELL): benches/filter_cell.sp sizing/filter_cell.py signoff/model.toml \
		build/gds/gmc_integrator.gds build/schematic/gmc_integrator.spice | $(VENV_STAMP)
	@mkdir -p build/sizing
	@$(SIGNOFF) sim signoff/model.toml filter_cell --samples 0 --at vc=1.4,1.8,2.2 >build/sizing/filter_cell.txt 2>&1 \
		|| { cat build/sizing/filter_cell.txt; echo "filter-cell: signoff sim filter_cell failed"; exit 1; }
	@$(VENV)/bin/python sizing/filter_cell.py build/sizing/filter_cell.txt $@

filter-cell:
	@rm -f $(FILTER_CELL)
	@$(MAKE) --no-print-directory $(FILTER_CELL)
	cp $(FILTER_CELL) sizing/filter_cell.toml

# Elliptic lowpass: the signal-flow graph onto integrator instances and its tables
SFG := build/sizing/elliptic_lpf.tables

SFG_DOC := build/doc/elliptic_lpf_figures.rst

$(SFG): sizing/sfg.py sizing/ladder.py sizing/passband.py sizing/cmim.py sizing/moscap.py sizing/params.py \
		benches/rst_tables.py sizing/filter_cell.toml | $(VENV_STAMP)
	@mkdir -p build/sizing build/doc
	@$(VENV)/bin/python sizing/sfg.py --cell sizing/filter_cell.toml --tables $@ --doc $(SFG_DOC) >build/sizing/sfg.txt \
		|| { cat build/sizing/sfg.txt; rm -f $@; exit 1; }
	@echo "sfg: wrote $@ and $(SFG_DOC)"

sfg:
	@rm -f $(SFG)
	@$(MAKE) --no-print-directory $(SFG)
	cp $(SFG) sizing/elliptic_lpf.tables
	cp $(SFG_DOC) doc/elliptic_lpf_figures.rst
	$(VENV)/bin/python xschem/elliptic_lpf.py sizing/elliptic_lpf.tables xschem/elliptic_lpf.sch

# The filter's benches with the extracted integrator in every instance, which
# the sign-off cannot run (signoff/lpf.toml says why), at every CI corner. The
# report judges the filter's rows there, fails on a miss that signoff/pending
# does not list, and writes the guide's table; make lpf-doc copies it over
# the committed one, and a test holds the two equal.
LPF_RUNS := build/lpf
LPF_FIGURES := build/doc/elliptic_lpf_bench_figures.rst
.PHONY: lpf-extracted lpf-doc check-lpf-decay

lpf-extracted: $(SIGNOFF_OUT) $(LPF_DECKS) build/benches/.spiceinit build/schematic/elliptic_lpf.spice | $(VENV_STAMP)
	@rm -rf $(LPF_RUNS) && mkdir -p $(LPF_RUNS)
	@for bench in $(LPF_BENCHES); do \
		echo "lpf-extracted: $$bench at every CI corner"; \
		$(SIGNOFF) sim signoff/lpf.toml $${bench}_x --samples 0 --out $(LPF_RUNS)/$$bench >$(LPF_RUNS)/$$bench.txt 2>&1 \
			|| { cat $(LPF_RUNS)/$$bench.txt; echo "lpf-extracted: signoff sim $${bench}_x failed"; exit 1; }; \
	done
	@$(VENV)/bin/python benches/lpf_report.py --runs $(LPF_RUNS) --values build/signoff/olive_ladder/spec/values.csv \
		--doc $(LPF_FIGURES)

# Own check: the seeded decay of the filter's schematic at tt, in plain ngspice
check-lpf-decay: build/benches/lpf_decay.sp build/benches/.spiceinit | $(VENV_STAMP)
	@rm -rf build/checks/lpf_decay && mkdir -p build/checks/lpf_decay
	@cp build/benches/lpf_decay.sp build/benches/.spiceinit build/checks/lpf_decay/
	@echo "check-lpf-decay: the filter's schematic at tt from a 10 mV seed"
	@cd build/checks/lpf_decay && ngspice -b lpf_decay.sp >ngspice.log 2>&1 \
		|| { tail -n 20 ngspice.log; echo "check-lpf-decay: ngspice failed"; exit 1; }
	@$(VENV)/bin/python benches/lpf_figures.py decay build/checks/lpf_decay --fail-on-growth

# Own check: the seeded decay of the VGA's schematic at tt, in plain ngspice
check-vga-decay: build/benches/vga_decay.sp build/benches/.spiceinit | $(VENV_STAMP)
	@rm -rf build/checks/vga_decay && mkdir -p build/checks/vga_decay
	@cp build/benches/vga_decay.sp build/benches/.spiceinit build/checks/vga_decay/
	@echo "check-vga-decay: the VGA's schematic at tt from a 10 mV seed"
	@cd build/checks/vga_decay && ngspice -b vga_decay.sp >ngspice.log 2>&1 \
		|| { tail -n 20 ngspice.log; echo "check-vga-decay: ngspice failed"; exit 1; }
	@$(VENV)/bin/python benches/vga_figures.py decay build/checks/vga_decay --fail-on-growth

# Every VGA bench at every CI corner on the VGA's schematic, for its guide; make
# vga-doc copies the figures and the picture over the committed ones, and a test
# holds the figures equal
VGA_RUNS := build/vga
VGA_FIGURES := build/doc/gm_vga_figures.rst
.PHONY: vga-figures vga-doc check-vga-decay

vga-figures: $(SIGNOFF_OUT) $(VGA_DECKS) build/benches/.spiceinit build/schematic/gm_vga.spice | $(VENV_STAMP)
	@rm -rf $(VGA_RUNS) && mkdir -p $(VGA_RUNS)
	@for bench in $(VGA_BENCHES); do \
		echo "vga-figures: $$bench at every CI corner"; \
		$(SIGNOFF) sim $(CONFIG) $$bench --samples 0 --out $(VGA_RUNS)/$$bench >$(VGA_RUNS)/$$bench.txt 2>&1 \
			|| { cat $(VGA_RUNS)/$$bench.txt; echo "vga-figures: signoff sim $$bench failed"; exit 1; }; \
	done
	@$(VENV)/bin/python benches/vga_report.py --runs $(VGA_RUNS) --doc $(VGA_FIGURES) --picture build/doc/gm_vga_gain.png

vga-doc: vga-figures
	cp $(VGA_FIGURES) doc/gm_vga_figures.rst
	cp build/doc/gm_vga_gain.png doc/pictures/gm_vga_gain.png

# The filter's THD and node swing on its schematic (the extracted integrator makes
# the transient too long for CI): at tt in make test, and at every CI corner and
# V_C = 1.4, 1.8 and 2.2 V outside CI, which writes doc/elliptic_lpf_thd.rst
.PHONY: lpf-thd-tt lpf-thd lpf-mc

lpf-thd-tt: $(SIGNOFF_OUT) $(LPF_THD) build/benches/.spiceinit build/schematic/elliptic_lpf.spice | $(VENV_STAMP)
	@rm -rf build/lpf_thd_tt && mkdir -p build/lpf_thd_tt
	@echo "lpf-thd-tt: lpf_thd at tt on the filter's schematic"
	@$(SIGNOFF) sim $(CONFIG) lpf_thd --corner tt --samples 0 --out build/lpf_thd_tt/runs >build/lpf_thd_tt/lpf_thd.txt 2>&1 \
		|| { cat build/lpf_thd_tt/lpf_thd.txt; echo "lpf-thd-tt: signoff sim lpf_thd failed"; exit 1; }
	@$(VENV)/bin/python benches/lpf_extra.py thd build/lpf_thd_tt/runs build/doc/elliptic_lpf_thd_tt.rst

lpf-thd: $(LPF_THD) build/benches/.spiceinit build/schematic/elliptic_lpf.spice | $(VENV_STAMP)
	@rm -rf build/lpf_thd && mkdir -p build/lpf_thd
	@echo "lpf-thd: lpf_thd at every CI corner and three V_C on the filter's schematic"
	@$(SIGNOFF) sim $(CONFIG) lpf_thd --samples 0 --at vc=1.4,1.8,2.2 --out build/lpf_thd/runs >build/lpf_thd/lpf_thd.txt 2>&1 \
		|| { cat build/lpf_thd/lpf_thd.txt; echo "lpf-thd: signoff sim lpf_thd failed"; exit 1; }
	@$(VENV)/bin/python benches/lpf_extra.py thd build/lpf_thd/runs doc/elliptic_lpf_thd.rst

# 40 fixed-seed mismatch samples of lpf_ac with the extracted integrator, outside CI
lpf-mc: $(LPF_DECKS) build/benches/.spiceinit build/schematic/elliptic_lpf.spice | $(VENV_STAMP)
	@rm -rf build/lpf_mc && mkdir -p build/lpf_mc
	@echo "lpf-mc: lpf_ac with the extracted integrator, 40 samples at tt"
	@$(SIGNOFF) sim signoff/lpf.toml lpf_ac_x --corner tt --samples 40 --out build/lpf_mc/runs >build/lpf_mc/lpf_ac.txt 2>&1 \
		|| { cat build/lpf_mc/lpf_ac.txt; echo "lpf-mc: signoff sim lpf_ac_x failed"; exit 1; }
	@$(VENV)/bin/python benches/lpf_extra.py mc build/lpf_mc/runs doc/elliptic_lpf_mc.rst

lpf-doc: lpf-extracted
	cp $(LPF_FIGURES) doc/elliptic_lpf_bench_figures.rst

# Tuning study of the filter's rows cutoff_low and cutoff_high (doc/filter_tuning.rst), outside CI
#
# make moscap measures one sg13_hv_nmos unit's gate capacitance over its
# channel bias at every CI corner and copies the table over sizing/moscap.toml.
# make tuning-study predicts the attempts with the signal-flow graph and writes
# the drawn MOS variant's schematic. make tuning-check runs lpf_tune, lpf_ac and
# lpf_decay on that variant's schematic, lpf_tune and lpf_ac on the committed
# schematic, and lpf_tune on the variant with the extracted integrator at ss_hot
# and ff_cold. make tuning-doc copies the tables and the printed runs over the
# committed ones, and tests hold them equal to fresh runs of the scripts.
.PHONY: moscap tuning-study tuning-check tuning-doc
MOSCAP := build/tuning/moscap.toml
TUNING := build/tuning
TUNING_VARIANT := $(TUNING)/inversion
TUNING_RUNS := $(TUNING)/runs
TUNING_FIGURES := build/doc/filter_tuning_figures.rst
TUNING_CHECK := build/doc/filter_tuning_check.rst
TUNING_ARGS := --cell sizing/filter_cell.toml --tables sizing/elliptic_lpf.tables --moscap sizing/moscap.toml
TUNING_SCHEMATIC_CONFIG := $(TUNING)/olive_ladder_inversion.toml
TUNING_EXTRACTED_CONFIG := $(TUNING)/lpf_inversion.toml

$(MOSCAP): sizing/moscap.py sizing/filter_cell.toml build/benches/.spiceinit | $(VENV_STAMP)
	@mkdir -p $(TUNING)
	@$(VENV)/bin/python sizing/moscap.py --cell sizing/filter_cell.toml --work $(TUNING)/moscap --out $@

moscap:
	@rm -f $(MOSCAP)
	@$(MAKE) --no-print-directory $(MOSCAP)
	cp $(MOSCAP) sizing/moscap.toml

tuning-study: | $(VENV_STAMP)
	@mkdir -p build/doc
	@$(VENV)/bin/python sizing/tuning_study.py $(TUNING_ARGS) --doc $(TUNING_FIGURES) --variant $(TUNING_VARIANT)
	@echo "tuning-study: wrote $(TUNING_FIGURES) and $(TUNING_VARIANT)/elliptic_lpf.sch"

# Each run's printed output is kept with a header line naming its command
define printed_sim
	@echo "$(1): signoff sim $(3)"
	@{ echo "# Printed by signoff sim $(3) in make $(1)"; \
		$(SIGNOFF) sim $(3) 2>&1; } >$(2).tmp \
		|| { cat $(2).tmp; echo "$(1): signoff sim $(3) failed"; exit 1; }
	@mv $(2).tmp $(2)
endef

tuning-check: tuning-study $(LPF_DECKS) build/benches/.spiceinit build/schematic/elliptic_lpf.spice | $(VENV_STAMP)
	@xschem/netlist.sh $(TUNING_VARIANT)/elliptic_lpf.sch $(TUNING_VARIANT)/elliptic_lpf.spice subckt
	@sed 's#^schematic = "build/schematic/elliptic_lpf.spice"$$#schematic = "$(TUNING_VARIANT)/elliptic_lpf.spice"#' \
		$(CONFIG) >$(TUNING_SCHEMATIC_CONFIG)
	@grep -q '^schematic = "$(TUNING_VARIANT)/elliptic_lpf.spice"$$' $(TUNING_SCHEMATIC_CONFIG) \
		|| { echo "tuning-check: no elliptic_lpf schematic line in $(CONFIG)"; exit 1; }
	@printf '%s\n' 'include = "$(CONFIG)"' 'name = "lpf_inversion"' '' '[[bench]]' 'name = "lpf_tune_x"' \
		'command = "$(VENV)/bin/python sizing/tuning_extracted.py lpf_tune $(TUNING_VARIANT)/elliptic_lpf.spice"' \
		'cell = "gmc_integrator"' >$(TUNING_EXTRACTED_CONFIG)
	@rm -rf $(TUNING_RUNS) && mkdir -p $(TUNING_RUNS)
	$(call printed_sim,tuning-check,$(TUNING_RUNS)/committed_lpf_tune.txt,$(CONFIG) lpf_tune)
	$(call printed_sim,tuning-check,$(TUNING_RUNS)/committed_lpf_ac.txt,$(CONFIG) lpf_ac)
	$(call printed_sim,tuning-check,$(TUNING_RUNS)/inversion_lpf_tune.txt,$(TUNING_SCHEMATIC_CONFIG) lpf_tune)
	$(call printed_sim,tuning-check,$(TUNING_RUNS)/inversion_lpf_ac.txt,$(TUNING_SCHEMATIC_CONFIG) lpf_ac)
	$(call printed_sim,tuning-check,$(TUNING_RUNS)/inversion_lpf_decay.txt,$(TUNING_SCHEMATIC_CONFIG) lpf_decay)
	$(call printed_sim,tuning-check,$(TUNING_RUNS)/inversion_lpf_tune_x_ss_hot.txt,$(TUNING_EXTRACTED_CONFIG) lpf_tune_x --corner ss_hot --samples 0)
	$(call printed_sim,tuning-check,$(TUNING_RUNS)/inversion_lpf_tune_x_ff_cold.txt,$(TUNING_EXTRACTED_CONFIG) lpf_tune_x --corner ff_cold --samples 0)
	@$(VENV)/bin/python sizing/tuning_study.py $(TUNING_ARGS) --check $(TUNING_RUNS) --check-doc $(TUNING_CHECK)

tuning-doc:
	cp $(TUNING_FIGURES) doc/filter_tuning_figures.rst
	cp $(TUNING_CHECK) doc/filter_tuning_check.rst
	rm -rf sizing/tuning_runs && cp -r $(TUNING_RUNS) sizing/tuning_runs

# The filter on gate-capacitance nodes (doc/filter_tuning.rst, attempt 5), outside CI
#
# make gate-check fits the filter with every grounded node on sg13_hv_nmos
# units (sizing/sfg.py --nodes gate), types its schematic out, and runs
# lpf_ac, lpf_tune, lpf_decay, lpf_supply and lpf_noise with the extracted
# integrator and lpf_thd on the schematic, as the committed filter's figures
# are made. make gate-doc
# copies the tables, the printed runs and the check's table over the
# committed ones, and a test holds the table equal to a fresh reading of the runs.
.PHONY: gate-check gate-doc
GATE := build/gate
GATE_RUNS := $(GATE)/runs
GATE_SCHEMATIC_CONFIG := $(GATE)/olive_ladder_gate.toml
GATE_EXTRACTED_CONFIG := $(GATE)/lpf_gate.toml
comma := ,
GATE_CONTROLS := vc=1.4$(comma)1.8$(comma)2.2

gate-check: build/gds/gmc_integrator.gds $(LPF_DECKS) $(LPF_THD) build/benches/.spiceinit | $(VENV_STAMP)
	@rm -rf $(GATE) && mkdir -p $(GATE_RUNS)
	@$(VENV)/bin/python sizing/sfg.py --cell sizing/filter_cell.toml --nodes gate --moscap sizing/moscap.toml \
		--tables $(GATE)/elliptic_lpf.tables --doc $(GATE)/figures.rst >$(GATE)/sfg.txt \
		|| { cat $(GATE)/sfg.txt; exit 1; }
	@$(VENV)/bin/python xschem/elliptic_lpf.py $(GATE)/elliptic_lpf.tables $(GATE)/elliptic_lpf.sch
	@cp xschem/elliptic_lpf.sym $(GATE)/
	@xschem/netlist.sh $(GATE)/elliptic_lpf.sch $(GATE)/elliptic_lpf.spice subckt
	@sed 's#^schematic = "build/schematic/elliptic_lpf.spice"$$#schematic = "$(GATE)/elliptic_lpf.spice"#' \
		$(CONFIG) | sed '1i name = "gate_schematic"' >$(GATE_SCHEMATIC_CONFIG)
	@grep -q '^schematic = "$(GATE)/elliptic_lpf.spice"$$' $(GATE_SCHEMATIC_CONFIG) \
		|| { echo "gate-check: no elliptic_lpf schematic line in $(CONFIG)"; exit 1; }
	@{ printf '%s\n' 'include = "$(CONFIG)"' 'name = "gate_extracted"'; \
		for bench in lpf_ac lpf_tune lpf_decay lpf_supply lpf_noise; do printf '%s\n' '' '[[bench]]' "name = \"$${bench}_x\"" \
			"command = \"$(VENV)/bin/python sizing/tuning_extracted.py $$bench $(GATE)/elliptic_lpf.spice\"" \
			'cell = "gmc_integrator"'; done; } >$(GATE_EXTRACTED_CONFIG)
	$(call printed_sim,gate-check,$(GATE_RUNS)/lpf_ac_x.txt,$(GATE_EXTRACTED_CONFIG) lpf_ac_x --samples 0 --at $(GATE_CONTROLS))
	$(call printed_sim,gate-check,$(GATE_RUNS)/lpf_tune_x.txt,$(GATE_EXTRACTED_CONFIG) lpf_tune_x --samples 0)
	$(call printed_sim,gate-check,$(GATE_RUNS)/lpf_decay_x.txt,$(GATE_EXTRACTED_CONFIG) lpf_decay_x --samples 0)
	$(call printed_sim,gate-check,$(GATE_RUNS)/lpf_supply_x.txt,$(GATE_EXTRACTED_CONFIG) lpf_supply_x --samples 0)
	$(call printed_sim,gate-check,$(GATE_RUNS)/lpf_noise_x.txt,$(GATE_EXTRACTED_CONFIG) lpf_noise_x --samples 0)
	$(call printed_sim,gate-check,$(GATE_RUNS)/lpf_thd.txt,$(GATE_SCHEMATIC_CONFIG) lpf_thd --samples 0 --at $(GATE_CONTROLS))
	@$(VENV)/bin/python sizing/gate_check.py $(GATE)/elliptic_lpf.tables $(GATE_RUNS) $(GATE)/check.rst

gate-doc:
	rm -rf sizing/gate_runs && cp -r $(GATE_RUNS) sizing/gate_runs
	cp $(GATE)/elliptic_lpf.tables sizing/gate_runs/elliptic_lpf.tables
	cp $(GATE)/figures.rst doc/filter_gate_figures.rst
	cp $(GATE)/check.rst doc/filter_gate_check.rst

# NRL study (doc/nrl_study.rst), outside CI
#
# make nrl-study writes each design of sizing/nrl_study.toml as a variant of
# the integrator's schematic netlist, runs the integrator's benches on it
# through signoff sim and writes the study's tables. make nrl-study-doc copies
# the printed runs and the tables over the committed ones, and a test holds
# the tables equal to a fresh reading of the committed runs.
NRL_STUDY := build/nrl_study
NRL_FIGURES := build/doc/nrl_study_figures.rst
.PHONY: nrl-study nrl-study-doc

nrl-study: build/schematic/gmc_integrator.spice $(DECKS) build/benches/.spiceinit | $(VENV_STAMP)
	@rm -rf $(NRL_STUDY) && mkdir -p $(NRL_STUDY) build/doc
	@$(VENV)/bin/python sizing/nrl_study.py --run $(NRL_STUDY)/runs
	@$(VENV)/bin/python sizing/nrl_study.py --runs $(NRL_STUDY)/runs --doc $(NRL_FIGURES)

nrl-study-doc:
	rm -rf sizing/nrl_runs && cp -r $(NRL_STUDY)/runs sizing/nrl_runs
	cp $(NRL_FIGURES) doc/nrl_study_figures.rst

# Monte Carlo at tt on the extracted layout, 500 fixed-seed mismatch samples, outside CI
#
# Each bench runs into a folder of its own, because check-ugf and the schematic
# runs empty build/signoff/olive_ladder.sim.BENCH. A sim's exit status is kept
# out of make; a run that failed leaves no figures, and the report fails on that.
MC_SAMPLES := 500
MC := build/mc

mc: build/gds/gmc_integrator.gds build/schematic/gmc_integrator.spice $(DECKS) $(MC_DECKS) build/benches/.spiceinit \
		| $(VENV_STAMP)
	@rm -rf $(MC) && mkdir -p $(MC)
	@echo "mc: gout, $(MC_SAMPLES) samples at three V_C"
	@$(SIGNOFF) sim $(CONFIG) gout --corner tt --samples $(MC_SAMPLES) --at vc=1.4,1.8,2.2 --out $(MC)/gout >$(MC)/gout.txt 2>&1 || true
	@echo "mc: offset, $(MC_SAMPLES) samples"
	@$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples $(MC_SAMPLES) --out $(MC)/offset >$(MC)/offset.txt 2>&1 || true
	@echo "mc: ac, $(MC_SAMPLES) samples"
	@$(SIGNOFF) sim $(CONFIG) ac --corner tt --samples $(MC_SAMPLES) --out $(MC)/ac >$(MC)/ac.txt 2>&1 || true
	@echo "mc: ac_nulled, $(MC_SAMPLES) samples"
	@$(SIGNOFF) sim $(CONFIG) ac_nulled --corner tt --samples $(MC_SAMPLES) --out $(MC)/ac_nulled >$(MC)/ac_nulled.txt 2>&1 || true
	@echo "mc: tune, $(MC_SAMPLES) samples"
	@$(SIGNOFF) sim $(CONFIG) tune --corner tt --samples $(MC_SAMPLES) --out $(MC)/tune >$(MC)/tune.txt 2>&1 || true
	@$(VENV)/bin/python benches/mc_report.py --samples $(MC_SAMPLES) \
		--gout $(MC)/gout --offset $(MC)/offset --ac $(MC)/ac --ac_nulled $(MC)/ac_nulled --tune $(MC)/tune \
		--doc doc/monte_carlo.rst --pictures doc/pictures \
		--spiceinit build/benches/.spiceinit --rerun-in $(MC)/rerun

# Shortest benches at the corner crossings, outside CI
#
# Each bench runs once at every corner of signoff/crossings.toml, the CI
# corners among them, with no mismatch samples. A failed bench is recorded and
# judged by the report, which writes doc/crossings.rst. The filter's benches
# run on its schematic, as in the sign-off, because it has no layout; lpf_ac
# stays at the V_C = 1.8 V of its rows.
CROSSINGS_CONFIG := signoff/crossings.toml
CROSSING_BENCHES := lpf_ac lpf_supply gout ac tune thd supply noise startup devvolt
CROSSING_AT_VC := gout ac thd supply devvolt lpf_supply

crossings: all
	@rm -rf build/crossings
	@mkdir -p build/crossings/devvolt
	@for bench in $(CROSSING_BENCHES); do \
		at=; case " $(CROSSING_AT_VC) " in *" $$bench "*) at="--at vc=1.4,1.8,2.2";; esac; \
		echo "crossings: $$bench bench at every corner"; \
		status=0; $(SIGNOFF) sim $(CROSSINGS_CONFIG) $$bench --samples 0 $$at >build/crossings/$$bench.txt 2>&1 \
			|| status=$$?; \
		echo $$status >build/crossings/$$bench.status; \
		cp build/signoff/crossings.sim.$$bench/spec/values.csv build/crossings/$$bench.csv 2>/dev/null || true; \
	done
	@for run in build/signoff/crossings.sim.devvolt/spec/devvolt/*/; do \
		cp $$run/device_voltages.json build/crossings/devvolt/$$(basename $$run).json 2>/dev/null || true; \
	done
	@$(PYTHON) benches/crossings_report.py build/crossings doc/crossings.rst --date $$(date -u +%F)

# Row figures with wire resistance, outside CI
#
# The sign-off extracts capacitance only, and with parasitics = "rc" on the
# integrator its rows take far longer than CI allows. This writes a copy of the
# configuration with rc, runs its rows and compares them with the last sign-off
# run into doc/rc_figures.rst.
RC := build/rc

$(RC)/olive_ladder_rc.toml: $(CONFIG)
	@mkdir -p $(RC)
	@sed '/^ports = "inp inn outp outn vc vdd vss"$$/a parasitics = "rc"' $< >$@
	@grep -q '^parasitics = "rc"$$' $@ || { echo "rc-compare: no integrator ports line in $<"; rm -f $@; exit 1; }

rc-compare: $(SIGNOFF_OUT) $(RC)/olive_ladder_rc.toml
	@echo "rc-compare: signoff run $(RC)/olive_ladder_rc.toml --only spec"
	@$(SIGNOFF) run $(RC)/olive_ladder_rc.toml --only spec >$(RC)/run.txt 2>&1 || true
	@$(PYTHON) benches/rc_compare.py build/signoff/olive_ladder/spec/values.csv \
		build/signoff/olive_ladder_rc/spec/values.csv doc/rc_figures.rst

# Datasheet from CACE on the sign-off's extraction of the layout, outside CI
#
# CACE takes the copied netlist as up to date for its pex source, because the
# copy is newer than the GDS, and does not extract again. It exits 2 when a
# row is missed, which the datasheet records; any other failure stops the rule.
CACE_RUNS := build/cace/runs
CACE_NETLIST := build/cace/netlist/pex/gmc_integrator.spice
CACE_JOBS ?= $(shell nproc)
.PHONY: datasheet datasheet-compare

build/extracted/gmc_integrator.spice: build/gds/gmc_integrator.gds build/schematic/gmc_integrator.spice $(CONFIG)
	@$(SIGNOFF) extract $(CONFIG) gmc_integrator

$(CACE_NETLIST): build/extracted/gmc_integrator.spice
	@mkdir -p $(@D)
	@cp $< $@

datasheet: $(CACE_NETLIST) | $(VENV_STAMP)
	@rm -rf $(CACE_RUNS) && mkdir -p $(CACE_RUNS)
	@echo "datasheet: cace cace/gmc_integrator.yaml --source pex with $(CACE_JOBS) jobs, log in build/cace/cace.log"
	@start=$$(date +%s); status=0; \
	$(VENV)/bin/cace cace/gmc_integrator.yaml --source pex --jobs $(CACE_JOBS) --no-progress-bar \
		>build/cace/cace.log 2>&1 || status=$$?; \
	$(VENV)/bin/python cace/datasheet.py --runs $(CACE_RUNS) --status $$status --seconds $$(( $$(date +%s) - start )) \
		--jobs $(CACE_JOBS) --doc doc/gmc_integrator_datasheet.md --pictures doc/pictures \
		|| { tail -n 30 build/cace/cace.log; exit 1; }

# The committed datasheet against the last sign-off run, as its Python test does
datasheet-compare:
	@$(PYTHON) benches/datasheet_compare.py doc/gmc_integrator_datasheet.md \
		build/signoff/olive_ladder/spec/values.csv build/signoff/olive_ladder/spec/tune

# CACE templates, generated from the xschem testbenches by cace/templates.py
#
# make cace-templates writes them into build/cace/templates and names each one
# that differs from its committed copy, and make cace-templates-update copies
# them over the committed ones after a bench changes. A test holds the two equal.
CACE_TEMPLATES := build/cace/templates
.PHONY: cace-templates cace-templates-update

cace-templates:
	@rm -rf $(CACE_TEMPLATES)
	@$(PYTHON) cace/templates.py $(CACE_TEMPLATES)

cace-templates-update: cace-templates
	cp $(CACE_TEMPLATES)/*.sch cace/templates/

# Own tests; those that read the sign-off report wait for one run of it
#
# The resistor and moscap checks run after the sign-off run, so that they
# never extract at once with it.
test: all $(SIGNOFF_OUT) $(FILTER_CELL) $(SFG)
	@$(MAKE) --no-print-directory rules
	@$(MAKE) --no-print-directory check-resistors
	@$(MAKE) --no-print-directory check-moscap
	@$(MAKE) --no-print-directory integrator-figures
	@$(MAKE) --no-print-directory check-model
	@$(MAKE) --no-print-directory check-lpf-decay
	@$(MAKE) --no-print-directory check-vga-decay
	@$(MAKE) --no-print-directory vga-figures
	@$(MAKE) --no-print-directory lpf-extracted
	@$(MAKE) --no-print-directory lpf-thd-tt
	@$(TCLSH) tests/run.tcl

# Copy the locked specification into the project (not used by CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .
	chmod -R u+w signoff

clean:
	rm -rf build
