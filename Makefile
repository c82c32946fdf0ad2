# cotter-check: DML cell library for IHP SG13G2
#
#   make          rules file, layout, LEF, extraction, Liberty, Verilog and the routed block, all under build/
#   make datasheets  dynamic-mode runs of every cell, then its datasheet and layout picture
#   make line     dml_line16's datasheet: STA on the routed block, transistor-level runs of its cells
#   make decks    dml_topology on the kit's LVS netlist of every cell, of the block and of the kit's core cells;
#                 row_qa on the GDS and LEF of every cell and of the kit's core cells
#   make check    tests, benches, then signoff run signoff/dml.toml
#   make benches  runs the ngspice testbenches in benches/, each in its own folder under build/benches
#   make update   copies the views just built over the committed ones

CELLS := dml_nor2a dml_nand2b dml_dly4 dml_inva_ft dml_invb_hd dml_dlyhold dml_pdly2
CORNER_LIBS := dml_typ_1p20V_25C dml_slow_1p08V_125C

VENV := .venv
PYTHON := $(VENV)/bin/python
# bin/python is a link to the system interpreter, so the install has its own stamp
INSTALLED := $(VENV)/installed
JOBS ?= $(shell nproc)

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNER_LIBS:%=build/lib/%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
# benches/signoff holds signoff's own benches, which take their supply and models from it
BENCHES := $(filter-out benches/signoff/%,$(wildcard benches/*/*.sp))

# Dynamic-mode runs and datasheets. The kit chain beside dml_dly4 and the RC extraction of
# dml_dly4 come from signoff extract, like the cells' own netlists.
KIT_CHAIN_CELLS := sg13g2_nand2_1 sg13g2_nor2_1
KIT_EXTRACTED := $(KIT_CHAIN_CELLS:%=build/extracted/kit/%.spice)
RC_EXTRACTED := build/extracted/rc/dml_dly4.spice
# the kit inverter that makes CLKB in dml_line16, for the benches of the line's entry
BENCH_KIT := build/extracted/kit/sg13g2_inv_1.spice
DYNAMIC := $(CELLS:%=build/dynamic/%.json)
# Hold-fix cells against the kit's delay cells, on the faster edge (cotter/hold)
HOLD_CELLS := dml_dlyhold
KIT_DELAY_CELLS := sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1
HOLD := $(HOLD_CELLS:%=build/hold/%.json)
DATASHEETS := $(CELLS:%=build/datasheets/%.rst) $(CELLS:%=build/datasheets/%.png)

# The routed block, placed and routed by OpenROAD-flow-scripts into build/block
BLOCK := build/block
BLOCK_FINAL := $(BLOCK)/6_final.odb $(BLOCK)/6_final.gds $(BLOCK)/6_final.v $(BLOCK)/6_final.sdc $(BLOCK)/6_final.spef
BLOCK_SOURCES := $(wildcard blocks/dml_line16/*)

# The line's datasheet: OpenSTA on the routed block and transistor-level runs of its cells in series
LINE_FIGURES := build/line/dml_line16.json
LINE_SHEET := build/datasheets/dml_line16.rst build/datasheets/dml_line16.png

# dml_topology: the kit's LVS netlists and one run of the deck on each, under build/decks
DECKS := build/decks
DECK_RUNS := $(CELLS:%=$(DECKS)/%.txt) $(DECKS)/dml_line16.txt
KIT_TOPOLOGY := $(DECKS)/kit_topology.rst
# row_qa: one run on each cell's GDS and LEF, and one over the kit's library
ROW_QA := $(DECKS)/row_qa
ROW_QA_RUNS := $(CELLS:%=$(ROW_QA)/%.txt) $(ROW_QA)/sg13g2_stdcell.txt
ROW_QA_SOURCES := decks/row_qa.py decks/command.py cotter/rowviews.py cotter/files.py rules/sg13g2_row.toml
KIT_STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

STAGES := rules cells lef extract char verilog datasheets block line decks

.PHONY: all check update clean venv $(STAGES) block-and-decks test benches signoff FORCE
.DELETE_ON_ERROR:
# keep the layout and netlists, which make would take for intermediate files
.SECONDARY:

# The stages in order. verilog, datasheets and the block with its decks read only what the stages
# before them wrote, so they run side by side, and each prints its output in one piece when it ends.
# The line's runs start last and alone: a run of the whole line slowed by about half when it shared a core.
all:
	@$(MAKE) --no-print-directory rules cells lef extract char
	@$(MAKE) --no-print-directory -j$(JOBS) --output-sync=recurse verilog datasheets block-and-decks
	@$(MAKE) --no-print-directory line

block-and-decks:
	@$(MAKE) --no-print-directory block
	@$(MAKE) --no-print-directory decks

# A stage with many small jobs runs them on every core, or on the cores that the calling make shares out
PARALLEL = $(if $(findstring --jobserver,$(MAKEFLAGS)),,-j$(JOBS))

# Each stage prints its wall time, so that CI logs show the budget.
define timed
	@start=$$(date +%s); $(MAKE) --no-print-directory $(1); status=$$?; \
	echo "stage $(2): $$(( $$(date +%s) - start )) s on $(JOBS) cores"; exit $$status
endef

rules: ; $(call timed,build/rules/sg13g2_row.toml,rules)
cells: ; $(call timed,$(GDS),cells)
lef: ; $(call timed,$(LEF),lef)
extract: ; $(call timed,$(EXTRACTED) $(BENCH_KIT),extract)
char: ; $(call timed,$(LIBS),char)
verilog: ; $(call timed,$(VERILOG),verilog)
datasheets: ; $(call timed,$(DATASHEETS),datasheets)
block: ; $(call timed,$(BLOCK_FINAL),block place and route)
line: ; $(call timed,$(LINE_SHEET),line datasheet)
decks: ; $(call timed,$(PARALLEL) $(DECK_RUNS) $(KIT_TOPOLOGY) $(ROW_QA_RUNS),decks)

# Without --no-compile pip compiles every module of every package (sympy alone takes seconds); the
# first import compiles only the modules in use.
$(INSTALLED): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-compile -r requirements.txt
	touch $@

venv: $(INSTALLED)

# Row template from the kit
build/rules/sg13g2_row.toml: rules/read_kit.py cotter/rowviews.py | $(INSTALLED)
	$(PYTHON) rules/read_kit.py -o $@

# Layout: Magic draws the devices, klayout.db the rest
build/gds/%.gds: layout/%.py layout/row.py layout/devices.py cdl/%.cdl rules/sg13g2_row.toml | $(INSTALLED)
	$(PYTHON) layout/$*.py -o $@ --work build/cells/$*

build/lef/%.lef: build/gds/%.gds cotter/lef.py cotter/files.py rules/sg13g2_row.toml rules/dml_cells.toml | $(INSTALLED)
	$(PYTHON) -m cotter.lef $< -o $@

# Extraction by signoff; the characterisation and sign-off simulate the same netlist
build/extracted/%.spice: build/gds/%.gds cdl/%.cdl
	signoff extract signoff/dml.toml $*

$(LIBS) &: $(EXTRACTED) $(LEF) $(wildcard cotter/char/*.py) rules/char.toml rules/dml_cells.toml | $(INSTALLED)
	$(PYTHON) -m cotter.char --cells $(CELLS) --out build/lib --work build/char --jobs $(JOBS)

build/verilog/%.v: build/lib/dml_typ_1p20V_25C.lib cotter/verilog.py cotter/files.py rules/dml_cells.toml rules/char.toml | $(INSTALLED)
	$(PYTHON) -m cotter.verilog --lib $< --out build/verilog --cell $*

# Dynamic mode: every cell in one run, so that the input requirement searches share the cores
build/extracted/kit/%.spice:
	signoff extract signoff/dml.toml $* --to build/extracted/kit --out build/signoff/extract_kit_$*

$(RC_EXTRACTED): build/gds/dml_dly4.gds cdl/dml_dly4.cdl
	signoff extract signoff/dml.toml -D parasitics=rc dml_dly4 --to build/extracted/rc --out build/signoff/extract_rc

$(DYNAMIC) &: $(EXTRACTED) $(KIT_EXTRACTED) $(RC_EXTRACTED) $(LIBS) $(wildcard cotter/dynamic/*.py) $(wildcard cotter/char/*.py) \
		rules/dynamic.toml rules/char.toml rules/dml_cells.toml | $(INSTALLED)
	rm -rf build/dynamic
	$(PYTHON) -m cotter.dynamic --cells $(CELLS) --out build/dynamic --work build/dynamic/run --jobs $(JOBS)

build/datasheets/%.rst: build/dynamic/%.json $(LIBS) build/lef/%.lef cotter/datasheet.py cotter/files.py \
		rules/dml_cells.toml rules/char.toml | $(INSTALLED)
	$(PYTHON) -m cotter.datasheet --cell $* --dynamic $< --out $@

$(HOLD): build/hold/%.json: build/extracted/%.spice $(KIT_DELAY_CELLS:%=build/extracted/kit/%.spice) $(LIBS) cotter/hold.py \
		cotter/files.py $(wildcard cotter/char/*.py) rules/hold.toml rules/kit_delay_cells.toml rules/dml_cells.toml rules/char.toml | $(INSTALLED)
	$(PYTHON) -m cotter.hold --cell $* --out $@ --work build/hold/run_$* --jobs $(JOBS)

$(HOLD_CELLS:%=build/datasheets/%.rst): build/datasheets/%.rst: build/dynamic/%.json build/hold/%.json $(LIBS) build/lef/%.lef \
		cotter/datasheet.py cotter/files.py rules/dml_cells.toml rules/char.toml | $(INSTALLED)
	$(PYTHON) -m cotter.datasheet --cell $* --dynamic $< --hold build/hold/$*.json --out $@

# dml_pdly2's datasheet sets its width beside two dml_dly4 and the kit's sg13g2_mux4_1
build/datasheets/dml_pdly2.rst: lef/dml_dly4.lef $(KIT_STDCELL)/lef/sg13g2_stdcell.lef

build/datasheets/%.png: build/gds/%.gds cotter/layout_png.py | $(INSTALLED)
	$(PYTHON) -m cotter.layout_png $< -o $@

# The flow runs in its own folder, and only its final database, GDS, netlist, SDC and SPEF are kept beside it.
# Its log is build/block/flow.log; its own `make lvs` is not used. Its Makefile breaks under -j,
# which `make` passes on, so it runs with -j1 and takes its threads from NUM_CORES.
$(BLOCK_FINAL) &: $(GDS) $(LEF) $(LIBS) $(BLOCK_SOURCES)
	@test -n "$(FLOW_HOME)" || { echo "block: FLOW_HOME is not set, it must name OpenROAD-flow-scripts' flow folder" >&2; exit 1; }
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	$(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/blocks/dml_line16/config.mk \
		DML_BUILD=$(CURDIR)/build DML_CELLS="$(CELLS)" WORK_HOME=$(CURDIR)/$(BLOCK)/work NUM_CORES=$(JOBS) \
		> $(BLOCK)/flow.log 2>&1 || { tail -n 40 $(BLOCK)/flow.log >&2; exit 1; }
	@# the flow prints its table of step times after every step; the last one is the whole run
	tac $(BLOCK)/flow.log | sed '/^Log  *Elapsed/q' | tac
	cp $(addprefix $(BLOCK)/work/results/ihp-sg13g2/dml_line16/base/,$(notdir $(BLOCK_FINAL))) $(BLOCK)/

# The line's figures, in two batches of parallel runs (cotter/linesheet), then its datasheet and picture
$(LINE_FIGURES): $(BLOCK_FINAL) $(EXTRACTED) $(LIBS) $(wildcard cotter/linesheet/*.py) cotter/line.py \
		$(wildcard cotter/char/*.py) $(wildcard cotter/dynamic/*.py) rules/line_runs.toml rules/dynamic.toml \
		rules/char.toml rules/dml_cells.toml blocks/dml_line16/line.toml | $(INSTALLED)
	rm -rf build/line
	$(PYTHON) -m cotter.linesheet --out $@ --work build/line/run --jobs $(JOBS)

build/datasheets/dml_line16.rst: $(LINE_FIGURES) cotter/linesheet/sheet.py cotter/datasheet.py rules/dml_cells.toml | $(INSTALLED)
	$(PYTHON) -m cotter.linesheet.sheet --figures $< --out $@

build/datasheets/dml_line16.png: $(BLOCK)/6_final.gds cotter/layout_png.py | $(INSTALLED)
	$(PYTHON) -m cotter.layout_png $< -o $@ --block

# The kit's LVS in netlist-only mode, one run folder for each netlist
$(DECKS)/netlists/%.cir: build/gds/%.gds decks/kit_netlist.sh | $(INSTALLED)
	bash decks/kit_netlist.sh $< $* $(DECKS)/run/$* $@

$(DECKS)/netlists/dml_line16.cir: $(BLOCK)/6_final.gds decks/kit_netlist.sh | $(INSTALLED)
	bash decks/kit_netlist.sh $< dml_line16 $(DECKS)/run/dml_line16 $@

$(DECKS)/kit/kit_wrapper.gds: decks/kit_topology.py rules/read_kit.py cotter/rowviews.py | $(INSTALLED)
	$(PYTHON) decks/kit_topology.py wrapper --out $@

$(DECKS)/netlists/kit_wrapper.cir: $(DECKS)/kit/kit_wrapper.gds decks/kit_netlist.sh | $(INSTALLED)
	bash decks/kit_netlist.sh $< kit_wrapper $(DECKS)/run/kit_wrapper $@

$(KIT_TOPOLOGY): $(DECKS)/netlists/kit_wrapper.cir decks/kit_topology.py decks/dml_topology.py decks/command.py \
		cotter/files.py cotter/rowviews.py \
		rules/dml_cells.toml rules/dml.toml | $(INSTALLED)
	$(PYTHON) decks/kit_topology.py study --netlist $< --out $@

# A run keeps its report and printout. A run that cannot read its input fails here; the
# verdicts are judged by tests/test_decks.py, against the miss rows of signoff/pending.
DECK_OPTIONS := -rd scope=cell
$(DECKS)/dml_line16.txt: DECK_OPTIONS := -rd mode=CLK:1 -rd scope=block
$(DECKS)/%.txt: $(DECKS)/netlists/%.cir decks/dml_topology.py decks/command.py cotter/files.py \
		rules/dml_cells.toml rules/dml.toml
	@klayout -b -r decks/dml_topology.py -rd netlist=$< -rd report=$(DECKS)/$*.lyrdb $(DECK_OPTIONS) > $@.part; \
	status=$$?; cat $@.part; test $$status -le 1 && mv $@.part $@

# row_qa: a run keeps its report and printout, and fails here only on an input that it cannot
# read; tests/test_row_qa.py judges the verdicts
$(ROW_QA)/%.txt: build/gds/%.gds build/lef/%.lef $(ROW_QA_SOURCES) | $(INSTALLED)
	@mkdir -p $(@D)
	@klayout -b -r decks/row_qa.py -rd gds=$< -rd lef=build/lef/$*.lef -rd report=$(@:.txt=.lyrdb) > $@.part; \
	status=$$?; cat $@.part; test $$status -le 1 && mv $@.part $@

$(ROW_QA)/sg13g2_stdcell.txt: $(ROW_QA_SOURCES) | $(INSTALLED)
	@test -n "$(PDK_ROOT)" || { echo "row_qa: PDK_ROOT is not set, it must name the folder that holds ihp-sg13g2" >&2; exit 1; }
	@mkdir -p $(@D)
	@start=$$(date +%s); klayout -b -r decks/row_qa.py -rd gds=$(KIT_STDCELL)/gds/sg13g2_stdcell.gds \
		-rd lef=$(KIT_STDCELL)/lef/sg13g2_stdcell.lef -rd report=$(@:.txt=.lyrdb) > $@.part; \
	status=$$?; tail -n 1 $@.part; echo "row_qa over the kit: $$(( $$(date +%s) - start )) s"; \
	test $$status -le 1 && mv $@.part $@

# cp -p keeps each view's build time, so that the copied rules file does not make the layout look stale
update: all
	cp -p build/rules/sg13g2_row.toml rules/sg13g2_row.toml
	cp -p $(LEF) lef/
	cp -p $(LIBS) lib/
	cp -p $(VERILOG) verilog/
	cp -p $(KIT_TOPOLOGY) doc/kit_topology.rst
	mkdir -p doc/datasheets
	cp -p $(DATASHEETS) $(LINE_SHEET) doc/datasheets/

# tests, then the benches one per core, then the sign-off
check:
	@$(MAKE) --no-print-directory test
	@$(MAKE) --no-print-directory benches
	@$(MAKE) --no-print-directory signoff

# pytest-xdist keeps each module on one worker, so that a module's fixtures run once
test: | $(INSTALLED)
	@start=$$(date +%s); $(PYTHON) -m pytest -q -n $(JOBS) --dist loadscope tests; status=$$?; \
	echo "stage tests: $$(( $$(date +%s) - start )) s on $(JOBS) cores"; exit $$status

# One bench per core, each in its own folder. Every bench runs on every call, and a failing one
# does not stop the others (-k).
BENCH_RESULTS := $(BENCHES:%.sp=build/%/results)

benches:
	@test -n "$(BENCHES)" || { echo "benches: no decks in benches/*/" >&2; exit 1; }
	@start=$$(date +%s); $(MAKE) --no-print-directory -k $(PARALLEL) --output-sync=target $(BENCH_RESULTS); status=$$?; \
	echo "stage benches: $$(( $$(date +%s) - start )) s on $(JOBS) cores"; exit $$status

build/benches/%/results: benches/%.sp benches/run.sh $(EXTRACTED) $(BENCH_KIT) FORCE
	@bash benches/run.sh $< $(@D)

FORCE:

signoff:
	@start=$$(date +%s); signoff run signoff/dml.toml; status=$$?; \
	echo "stage signoff: $$(( $$(date +%s) - start )) s on $(JOBS) cores"; exit $$status

clean:
	rm -rf build
