PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON_EXE ?= python3
export PDK_ROOT PDK PYTHON_EXE

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)'

CONFIGS := primitives ladder attenuator
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
GENERATORS := $(wildcard layout/*.tcl)

.PHONY: all layouts netlists benches extracted own-checks signoff test lock images clean

# A recipe that fails leaves no half-written netlist behind
.DELETE_ON_ERROR:

all: layouts netlists benches extracted own-checks signoff

# LAYOUTS
layouts: build/gds/.built

build/gds/.built: $(GENERATORS) design/primitives.tcl design/blocks.tcl design/decoder.tcl design/ladder.tcl
	@test -f $(MAGICRC) || { echo "kit $(PDK) is not installed under $(PDK_ROOT)"; exit 1; }
	mkdir -p build/gds build/log
	$(MAGIC) layout/build.tcl design/primitives.tcl build/gds > build/log/layouts.log 2>&1 \
		|| { tail -n 20 build/log/layouts.log; exit 1; }
	$(MAGIC) layout/build.tcl design/blocks.tcl build/gds > build/log/blocks.log 2>&1 \
		|| { tail -n 20 build/log/blocks.log; exit 1; }
	grep -h '^built' build/log/layouts.log build/log/blocks.log
	touch $@

# EXTRACTED LADDER
# The sign-off simulates the ladder on this netlist. Only the string's taps,
# its ends and the four buses carry wire resistance, and every other net is
# extracted as capacitance only, because Magic's resistance on every net
# (about 396,000 resistors, most of them in the supply and body meshes)
# leaves a netlist too slow to simulate at every corner and sample in CI,
# even reduced (make extracted-full: the spec rows took more than twice as
# long on two cores).
# VSSD holds the substrate.
LADDER_RC_NETS := VREFP,VREFN,VRHP,VRLP,VRHN,VRLN,T1..T127
extracted: build/extracted/ladder_rc.spice

build/extracted/ladder_rc.spice: build/gds/.built extract/analog_rc.tcl
	mkdir -p build/extracted build/log
	$(MAGIC) extract/analog_rc.tcl build/gds/ladder.gds ladder $@ $(LADDER_RC_NETS) VSSD > build/log/ladder_rc.log 2>&1 \
		|| { tail -n 20 build/log/ladder_rc.log; exit 1; }
	grep -h '^wrote' build/log/ladder_rc.log

# Every net with its wire resistance, reduced by extract/reduce.tcl: the
# taps, ends and buses stay as Magic wrote them, resistors below 0.1 Ohm
# join their nodes, the inner nodes of the supply and body meshes join
# within every 2 um square that holds no pin, and the other inner nodes go
# exactly. Outside CI, for the comparison with the sign-off's own
# extraction (doc/ladder.md, Extraction).
LADDER_OTHER_NETS := a_*,B2..B7,P2..P4,VDDD,VSSD,VDDA,VSSA
LADDER_MESHES := VDDD,VSSD,VDDA,VSSA
extracted-full: build/extracted/full/ladder_full.spice

build/extracted/full/ladder_all.spice: build/gds/.built extract/analog_rc.tcl
	mkdir -p build/extracted/full build/log
	$(MAGIC) extract/analog_rc.tcl build/gds/ladder.gds ladder $@ $(LADDER_RC_NETS),$(LADDER_OTHER_NETS) VSSD > build/log/ladder_full.log 2>&1 \
		|| { tail -n 20 build/log/ladder_full.log; exit 1; }
	grep -h '^wrote' build/log/ladder_full.log

build/extracted/full/ladder_full.spice: build/extracted/full/ladder_all.spice extract/reduce.tcl
	tclsh extract/reduce.tcl $< build/extracted/full/ladder_flat.res.ext $@ $(LADDER_RC_NETS) $(LADDER_MESHES) 0.1 2

.PHONY: extracted-full

# NETLISTS
# xschem's simulation form, with the diffusion areas and resistances of every
# transistor, because the sign-off simulates a block on it until its layout
# exists. The LVS form leaves them out, which read the attenuator's bandwidth
# 5 % to 9 % high, and netgen's sky130A setup drops those properties in LVS.
netlists: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch xschem/%.sym $(wildcard xschem/*.sch xschem/*.sym)
	@test -f $(XSCHEMRC) || { echo "kit $(PDK) is not installed under $(PDK_ROOT)"; exit 1; }
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1' -o build/netlist --netlist_filename $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "a symbol of $* is missing"; rm -f $@; exit 1; }
	@# A symbol without its schematic gives an empty subcircuit and no message
	@for path in $$(sed -n 's/^\*\* sch_path: //p' $@); do 		test -f $$path || { echo "$* needs $$path, which is missing"; rm -f $@; exit 1; }; done

# BENCHES
BENCHES := $(basename $(notdir $(wildcard bench/*.sch)))
benches: $(BENCHES:%=build/bench/%.spice)

build/bench/%.spice: bench/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/bench $(HOME)/.xschem
	$(XSCHEM) -o build/bench --netlist_filename $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "a symbol of $* is missing"; rm -f $@; exit 1; }

# OWN CHECKS
# The sign-off LVS refuses a cell with no device, so the guard ring cell's own
# check stands in. The block guard ring deck runs on every guarded block.
own-checks: layouts
	$(PYTHON_EXE) rules/ring_cell.py build/gds/guard_ring_20x20_w0p6_dnw.gds guard_ring_20x20_w0p6_dnw
	$(PYTHON_EXE) rules/guard_ring.py build/gds/ladder.gds ladder

# SIGN-OFF
signoff: layouts netlists benches extracted
	@for config in $(CONFIGS); do signoff run signoff/$$config.toml || status=1; done; exit $${status:-0}

# OWN TESTS
# The ring check's cases include the built guard ring, so the layouts come first.
test: layouts
	tclsh tests/run.tcl

# LOCKED LIMITS
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# PICTURES FOR THE DATASHEET
images: layouts
	$(PYTHON_EXE) doc/render.py build/gds doc/images

clean:
	rm -rf build

# DEVICE TABLE FOR THE SIZING
# Not part of all or CI, so the committed table changes only when this is run.
characterise:
	tclsh sizing/characterise.tcl

.PHONY: characterise

# LADDER SIZING
# Writes design/ladder.tcl from the device table; not part of all or CI.
size-ladder:
	tclsh sizing/ladder.tcl

.PHONY: size-ladder

# ATTENUATOR SIZING
# Writes design/attenuator.tcl from the committed device table.
size-attenuator:
	tclsh sizing/attenuator.tcl

.PHONY: size-attenuator

# CACE DATASHEET OF THE LADDER
# Not part of all or CI. cace-ladder runs on the netlist that signoff extract
# writes, which CACE takes as its rcx source, and cace-ladder-schematic on
# the schematic. The runs are kept under build/cace/runs.
CACE_VENV := build/cace/venv
# Each ngspice run of the extracted ladder holds about 2.5 GB, so the runs at
# once are limited to keep a shared machine within its memory.
CACE_JOBS ?= 2
CACE_TEMPLATES := cace/templates/ladder_linearity.sch cace/templates/ladder_settle.sch \
	cace/templates/attenuator_gain.sch cace/templates/attenuator_bandwidth.sch
CACE_BENCHES := bench/ladder_linearity.sch bench/ladder_settle.sch \
	bench/attenuator_gain.sch bench/attenuator_bandwidth.sch

cace-ladder: build/netlist/ladder.spice build/extracted/ladder_rc.spice build/cace/xschem/xschemrc build/cace/models/tt.spice
	signoff extract signoff/ladder.toml ladder --out build/cace/extract --to build/cace/netlist/rcx
	COLUMNS=150 $(CACE_VENV)/bin/cace cace/ladder.yaml --source rcx --jobs $(CACE_JOBS) --no-progress-bar \
		|| { echo "cace-ladder: CACE failed or a row is out of its limit; see the summary above and the newest run under build/cace/runs"; exit 1; }

cace-ladder-schematic: build/netlist/ladder.spice build/cace/xschem/xschemrc build/cace/models/tt.spice
	COLUMNS=150 $(CACE_VENV)/bin/cace cace/ladder.yaml --source schematic --jobs $(CACE_JOBS) --no-progress-bar \
		|| { echo "cace-ladder-schematic: CACE failed or a row is out of its limit; see the summary above and the newest run under build/cace/runs"; exit 1; }

build/cace/models/tt.spice: cace/models.tcl
	tclsh cace/models.tcl build/cace/models

build/cace/xschem/xschemrc: $(CACE_VENV)/bin/cace $(CACE_TEMPLATES) xschem/ladder.sch xschem/ladder.sym
	@command -v ngspice > /dev/null || { echo "cace: ngspice is not installed"; exit 1; }
	@mkdir -p build/cace/xschem
	ln -sf $(CURDIR)/xschem/ladder.sch $(CURDIR)/xschem/ladder.sym build/cace/xschem/
	printf 'source %s\nappend XSCHEM_LIBRARY_PATH :%s\n' $(XSCHEMRC) $(CURDIR) > $@

$(CACE_VENV)/bin/cace:
	$(PYTHON_EXE) -m venv $(CACE_VENV) || { echo "cace-ladder: $(PYTHON_EXE) cannot make a virtual environment"; exit 1; }
	$(CACE_VENV)/bin/pip install --quiet cace==2.13.0 || { rm -rf $(CACE_VENV); echo "cace-ladder: cace 2.13.0 cannot be installed"; exit 1; }

# The datasheet's plots from the newest run, written into doc/images
cace-ladder-plots: $(CACE_VENV)/bin/cace
	@run=$$(ls -dt build/cace/runs/RUN_* 2>/dev/null | head -n 1); \
		test -n "$$run" || { echo "cace-ladder-plots: no run under build/cace/runs"; exit 1; }; \
		$(CACE_VENV)/bin/python cace/plots.py $$run doc/images

# Written from the benches, and committed
$(CACE_TEMPLATES) &: cace/templates.tcl $(CACE_BENCHES)
	tclsh cace/templates.tcl

.PHONY: cace-ladder cace-ladder-schematic cace-ladder-plots

# CACE DATASHEET OF THE ATTENUATOR
# Not part of all or CI, and on the schematic until the layout is built. The
# schematic is linked beside the ladder's, and the runs are kept under
# build/cace/runs/attenuator.
cace-attenuator-schematic: build/netlist/attenuator.spice build/cace/xschem/xschemrc build/cace/models/tt.spice $(CACE_TEMPLATES)
	ln -sf $(CURDIR)/xschem/attenuator.sch $(CURDIR)/xschem/attenuator.sym build/cace/xschem/
	COLUMNS=150 $(CACE_VENV)/bin/cace cace/attenuator.yaml --source schematic --jobs $(CACE_JOBS) --no-progress-bar \
		|| { echo "cace-attenuator-schematic: CACE failed or a row is out of its limit; see the summary above and the newest run under build/cace/runs/attenuator"; exit 1; }

cace-attenuator-plots: $(CACE_VENV)/bin/cace
	@run=$$(ls -dt build/cace/runs/attenuator/RUN_* 2>/dev/null | head -n 1); \
		test -n "$$run" || { echo "cace-attenuator-plots: no run under build/cace/runs/attenuator"; exit 1; }; \
		$(CACE_VENV)/bin/python cace/plots.py --block attenuator $$run doc/images

.PHONY: cace-attenuator-schematic cace-attenuator-plots

# SIZING AGAINST THE SETTLE BENCH
# The step into tap 96 at ss_hot on the extracted ladder, within 20 % of the
# sizing with its wiring estimate (design review DR5). The schematic's run
# is held to the sizing without it.
# The sim exits non-zero when the settle row misses, and the comparison
# still stands, so its status is left to the script, which fails without a run.
compare-settle: layouts netlists benches extracted
	-signoff sim signoff/ladder.toml settle --corner ss_hot
	tclsh sizing/compare_settle.tcl build/signoff/ladder.sim.settle/spec/settle/ss_hot extracted

compare-settle-schematic: netlists benches
	-signoff sim signoff/ladder.toml settle --corner ss_hot --schematic
	tclsh sizing/compare_settle.tcl build/signoff/ladder.sim.settle/spec/settle/ss_hot schematic

.PHONY: compare-settle compare-settle-schematic

# ATTENUATOR SIZING AGAINST THE BANDWIDTH BENCH
# Not part of all or CI. The least bandwidth at ss_hot on the schematic,
# within 20 % of the sizing without its wiring allowances, which the
# schematic does not carry. The sim exits non-zero when a row misses, and
# the comparison still stands, so its status is left to the script.
compare-bandwidth-schematic: netlists benches
	-signoff sim signoff/attenuator.toml bandwidth --corner ss_hot --samples 0 --out build/compare/attenuator
	tclsh sizing/compare_bandwidth.tcl build/compare/attenuator/spec/bandwidth/ss_hot

.PHONY: compare-bandwidth-schematic

# CROSSINGS OF THE LADDER
# Not part of all or CI. The crossings that the sign-off corners leave out
# (signoff/ladder_crossings.toml) on the extracted ladder, with the shorter
# benches and the settle bench at each. The sim exits non-zero when a row
# misses, which the target passes on after the table is printed.
CROSSING_CORNERS := ss_cold,ff_hot,ss_rc_low,ff_rc_high
CROSSING_BENCHES := linearity rout wake decoder_timing settle

crossings-ladder: layouts netlists benches extracted
	signoff sim signoff/ladder_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 3 \
		--out build/crossings/ladder > build/crossings-ladder.txt 2>&1; status=$$?; \
		cat build/crossings-ladder.txt; test -s build/crossings/ladder/spec/values.csv || status=1; exit $$status

.PHONY: crossings-ladder

# DECODER SCHEMATIC
# Writes xschem/tap_decoder.sch and the gate schematics from design/decoder.tcl,
# which are committed with their script.
decoder-schematic:
	tclsh xschem/decoder_schematic.tcl

.PHONY: decoder-schematic

# LADDER SCHEMATIC
# Written from design/ladder.tcl, and committed
ladder-schematic:
	tclsh xschem/ladder_schematic.tcl

.PHONY: ladder-schematic

# ATTENUATOR SCHEMATIC
# Writes xschem/attenuator.sch and xschem/state_decoder.sch with their
# symbols from design/attenuator.tcl, and they are committed with the script.
attenuator-schematic:
	tclsh xschem/attenuator_schematic.tcl

.PHONY: attenuator-schematic

# ATTENUATOR BENCHES
# Writes bench/attenuator_*.sch and bench/state_logic.sch, which are
# committed with their script.
attenuator-benches:
	tclsh bench/attenuator_benches.tcl

.PHONY: attenuator-benches

# DECODER BENCHES
# Writes bench/decoder_logic.sch and bench/decoder_timing.sch, which are
# committed with their script.
decoder-benches:
	tclsh bench/decoder_benches.tcl

.PHONY: decoder-benches

# CELL PARASITICS
# Not part of all or CI. Writes doc/cell_parasitics.csv from flat extractions
# of the cells listed at the top of the script.
cell-parasitics:
	@test -f $(MAGICRC) || { echo "kit $(PDK) is not installed under $(PDK_ROOT)"; exit 1; }
	mkdir -p build/log
	$(MAGIC) sizing/cell_parasitics.tcl < /dev/null > build/log/cell_parasitics.log 2>&1 \
		|| { tail -n 20 build/log/cell_parasitics.log; exit 1; }
	grep -h '^wrote' build/log/cell_parasitics.log

.PHONY: cell-parasitics

# LADDER WIRING FOR THE SIZING
# Not part of all or CI. Writes doc/ladder_wiring.csv, the capacitance of the
# buses, taps and switch gates of the extracted ladder, which the sizing reads.
# doc/ladder_wiring_f4.csv is the four-finger ladder's, written by the same
# command at commit 9553082, from which the settling study scales
# (sizing/candidates.tcl).
ladder-wiring: extracted
	tclsh sizing/wiring.tcl build/extracted/ladder_rc.spice doc/ladder_wiring.csv

.PHONY: ladder-wiring

# SETTLING CANDIDATES
# Not part of all or CI. Prints the settling study's candidates on the
# sizing's network model (doc/sizing.md, Candidates).
candidates:
	tclsh sizing/candidates.tcl

.PHONY: candidates

# EXTRACTION AGAINST THE SIGN-OFF'S OWN
# Not part of all or CI. The settle and supply benches at ss_hot on the
# sign-off's own resistance extraction (signoff/ladder_rc.toml), on make
# extracted and on make extracted-full (signoff/ladder_full.toml), two runs
# at a time, each held within 1 % (settle also within 20 ps).
# A sim exits non-zero when the settle row misses, and the comparison still
# stands, so the status is left to the comparison.
compare-extraction: layouts netlists benches extracted extracted-full
	-signoff sim signoff/ladder_rc.toml settle supply --corner ss_hot -j 2 --out build/compare/rc
	-signoff sim signoff/ladder.toml settle supply --corner ss_hot -j 2 --out build/compare/extracted
	-signoff sim signoff/ladder_full.toml settle supply --corner ss_hot -j 2 --out build/compare/full
	-tclsh extract/compare.tcl build/compare/rc/spec/values.csv build/compare/extracted/spec/values.csv ss_hot
	tclsh extract/compare.tcl build/compare/rc/spec/values.csv build/compare/full/spec/values.csv ss_hot

.PHONY: compare-extraction
