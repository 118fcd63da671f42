# vacap job control

# LAUNCH prefixes each ngspice run (e.g. LAUNCH='srun -n1 -c1'); empty here.

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
.SECONDEXPANSION:
.SECONDARY:

VACAP := tclsh bin/vacap
LAUNCH ?=
export OMP_NUM_THREADS := 1

# ngspice runs on jemalloc (Debian's libjemalloc2): loading the models and
# each transient take about a fifth less CPU, and every figure of vacap.log
# comes out the same. Set JEMALLOC= to run on the C library's allocator.
JEMALLOC ?= /usr/lib/x86_64-linux-gnu/libjemalloc.so.2
NGSPICE := $(if $(JEMALLOC),env LD_PRELOAD=$(JEMALLOC) )ngspice
ifneq ($(JEMALLOC),)
ifeq ($(wildcard $(JEMALLOC)),)
$(error no $(JEMALLOC): install libjemalloc2, or set JEMALLOC= to run ngspice on the C library's allocator)
endif
endif

CELLS := $(shell $(VACAP) config cells built)
SAMPLE_CELLS := $(shell $(VACAP) config cells ci_sample)
CORNERS := $(shell $(VACAP) config corners)
PREFIX := $(shell $(VACAP) config cells prefix)
KINDS := plain extracted

# The CI sample: its own cells, plain at tt_025C_1v80, extracted at
# ss_100C_1v60 and ss_125C_1v60, the corners that the locked sample limits
# name.
SAMPLE_plain := tt_025C_1v80
SAMPLE_extracted := ss_100C_1v60 ss_125C_1v60

# Parts of a run path KIND/CORNER/CELL[/RUN]: the capacitance run lies in
# the cell's folder, the max_capacitance run in maxcap/ and each input
# pin's tables run in pin_PIN/ below it.
kind = $(word 1,$(subst /, ,$1))
corner = $(word 2,$(subst /, ,$1))
cell = $(word 3,$(subst /, ,$1))
run = $(word 4,$(subst /, ,$1))
cell_dir = build/run/$(call kind,$1)/$(call corner,$1)/$(call cell,$1)

# The input pins of a cell with delay tables, read once a cell from its
# shipped function, and only for a cell that a goal needs.
pins = $(or $(PINS_$1),$(eval PINS_$1 := $(shell $(VACAP) config pins $1))$(PINS_$1))
pin_runs = $(foreach p,$(call pins,$(call cell,$1)),$(call cell_dir,$1)/pin_$(p))

# What a run waits for beyond its deck's sources: a tables run, its cell's
# max_capacitance record; a gather step, every run of its cell.
maxcap_record = $(if $(filter pin_%,$(call run,$1)),$(call cell_dir,$1)/maxcap/max_capacitance.tcl)
cell_runs_done = $(if $(call pin_runs,$1),$(call cell_dir,$1)/maxcap/max_capacitance.tcl) \
  $(addsuffix /corner_proof.done,$(call pin_runs,$1))

SOURCES := $(wildcard lib/vacap/*.tcl) $(wildcard templates/*.cir) $(wildcard config/*.tcl) bin/vacap

PHONY_SETTINGS := settings-runs accuracy
.PHONY: $(PHONY_SETTINGS) all libraries sample clean-sample relib-sample relib-nand4b2 extract findings sample-findings miller sample-miller reports signoff test unit maxcap-check maxcap-check-all map sample-map paths sample-paths readback sample-readback method2 sample-method2 screen-interior study clean
all: libraries readback maxcap-check-all map paths findings miller method2 study signoff

# Netlists, by the cell's full name (signoff's {cell}): the kit's
# subcircuit, and Magic's R and C extraction of the kit's layout, one Magic
# run a cell in build/extract/CELL.
build/netlists/plain/$(PREFIX)%.spice: lib/vacap/netlist.tcl lib/vacap/config.tcl config/cells.tcl
	$(VACAP) netlist $* -out $@

build/netlists/extracted/$(PREFIX)%.spice: extract/extract.tcl lib/vacap/netlist.tcl lib/vacap/config.tcl config/cells.tcl
	$(VACAP) extract $* -out $@ -dir build/extract/$*

extract: $(foreach c,$(CELLS),build/netlists/extracted/$(PREFIX)$(c).spice)

build/arcs/%.tcl: $(SOURCES)
	$(VACAP) arcs $* -out $@

# A run's deck; a tables run's deck waits for its cell's max_capacitance
# record, whose loads its tables span.
build/run/%/char.cir: build/netlists/$$(call kind,$$*)/$(PREFIX)$$(call cell,$$*).spice build/arcs/$$(call cell,$$*).tcl \
                      $$(call maxcap_record,$$*) $(SOURCES)
	$(VACAP) deck $(call cell,$*) $(call corner,$*) $(call kind,$*) -dir $(@D) $(if $(call run,$*),-run $(call run,$*))

# One ngspice run in its own folder, one thread, no time-out by seconds.
run_ngspice = cd $1 && rm -f vacap.log ngspice.done stage*.cir s*_*.cir loadmatch*.cir \
  && /usr/bin/time -f '%U %S %M' -o cpu.txt $(LAUNCH) $(NGSPICE) -b char.cir > ngspice.log 2>&1
build/run/%/ngspice.done: build/run/%/char.cir
	$(call run_ngspice,$(@D))
	touch $@

# The corner proof of each run: deck, ngspice's own output and
# operating_conditions against the corner. A miss fails here, and the
# record corner_proof.tcl stays for the findings table.
build/run/%/corner_proof.done: build/run/%/ngspice.done
	$(VACAP) corner-proof $(@D)
	touch $@

# The max_capacitance record that every tables run of the cell reads, one
# static rule for every record of every cell: an explicit rule, so that a
# tables run's chain never needs this one's pattern a second time, which
# make refuses (it then said "No rule to make target" for a record whose
# run had been cut short).
MAXCAP_RECORDS := $(foreach k,$(KINDS),$(foreach c,$(CORNERS),$(foreach x,$(sort $(CELLS) $(SAMPLE_CELLS)),\
  build/run/$(k)/$(c)/$(x)/maxcap/max_capacitance.tcl)))
$(MAXCAP_RECORDS): build/run/%/maxcap/max_capacitance.tcl: build/run/%/maxcap/corner_proof.done
	$(VACAP) maxcap-record $(@D)

# The driver-off proof of a capacitance run: every run of a pin of a
# three-state output's function, and of the output itself, had the driver
# off. A miss fails here, naming the cell and pin; a cell with no
# three-state output passes with nothing to prove.
build/run/%/driver_off.done: build/run/%/ngspice.done
	$(VACAP) driver-off $(@D)
	touch $@

# The gather step: the cell's figures from all its runs, once each run
# passed its corner proof.
build/run/%/meas.tcl: build/run/%/corner_proof.done build/run/%/driver_off.done $$(call cell_runs_done,$$*)
	$(VACAP) measure $(@D) -out $@

# The cell group, or CELL.missing with the reasons it was left out.
build/%.stamp: build/run/$$(call kind,$$*)/$$(call corner,$$*)/$$(notdir $$*)/meas.tcl
	$(VACAP) liberty $< -out build/$*.lib
	touch $@

# One library a kind and corner, its cells under one header.
define library_rule
build/$(1)/lib/$(2).lib: $(foreach c,$(CELLS),build/$(1)/$(2)/cells/$(c).stamp)
	$(VACAP) merge $(1) $(2) -out $$@ $(foreach c,$(CELLS),build/$(1)/$(2)/cells/$(c).lib)
endef
$(foreach k,$(KINDS),$(foreach c,$(CORNERS),$(eval $(call library_rule,$(k),$(c)))))

# The CI sample's own libraries, of its own cells only, so that a cell added
# to the main job never enters CI by itself.
define sample_library_rule
build/sample/$(1)/lib/$(2).lib: $(foreach c,$(SAMPLE_CELLS),build/$(1)/$(2)/cells/$(c).stamp)
	$(VACAP) merge $(1) $(2) -out $$@ $(foreach c,$(SAMPLE_CELLS),build/$(1)/$(2)/cells/$(c).lib)
endef
$(foreach k,$(KINDS),$(foreach c,$(SAMPLE_$(k)),$(eval $(call sample_library_rule,$(k),$(c)))))

LIBRARIES := $(foreach k,$(KINDS),$(foreach c,$(CORNERS),build/$(k)/lib/$(c).lib))
SAMPLE_LIBRARIES := $(foreach k,$(KINDS),$(foreach c,$(SAMPLE_$(k)),build/sample/$(k)/lib/$(c).lib))

libraries: $(LIBRARIES)
sample: $(SAMPLE_LIBRARIES)

# Everything the CI sample builds, removed so that `make sample` builds it
# afresh: netlists, extraction, arcs, the sample cells' runs and cell
# groups, the sample's libraries, its maxcap-check runs and its other
# checks and findings.
clean-sample:
	rm -rf build/netlists build/extract build/arcs build/sample build/maxcap_check/sample build/paths/sample build/reports/sample \
	  $(foreach k,$(KINDS),$(foreach c,$(SAMPLE_$(k)),$(foreach x,$(SAMPLE_CELLS),\
	    build/run/$(k)/$(c)/$(x) build/$(k)/$(c)/cells/$(x).* build/maxcap_check/$(k)/$(c)/$(x))))

# The sample's libraries written again from the measurements already in
# build/run, with no simulation: the build of a fault planted in the writer.
relib-sample:
	$(foreach k,$(KINDS),$(foreach c,$(SAMPLE_$(k)),$(foreach x,$(SAMPLE_CELLS),\
	  $(VACAP) liberty build/run/$(k)/$(c)/$(x)/meas.tcl -out build/$(k)/$(c)/cells/$(x).lib &&)))true
	$(foreach k,$(KINDS),$(foreach c,$(SAMPLE_$(k)),\
	  $(VACAP) merge $(k) $(c) -out build/sample/$(k)/lib/$(c).lib $(foreach x,$(SAMPLE_CELLS),build/$(k)/$(c)/cells/$(x).lib) &&))true

# nand4b_2 remade at tt_025C_1v80 plain with nothing else, and the CI
# sample's plain library merged again from the cell groups: the build of a
# fault planted in the netlist copier. Every deck depends on
# lib/vacap/netlist.tcl, so a build through the library's rule would run
# every cell again; this recipe names each of nand4b_2's runs by path, in
# the order the rules above run them.
FAULT_CELL := nand4b_2
FAULT_DIR := build/run/plain/tt_025C_1v80/$(FAULT_CELL)
relib-nand4b2:
	$(VACAP) netlist $(FAULT_CELL)
	$(VACAP) deck $(FAULT_CELL) tt_025C_1v80 plain -dir $(FAULT_DIR)/maxcap -run maxcap
	$(call run_ngspice,$(FAULT_DIR)/maxcap)
	$(VACAP) corner-proof $(FAULT_DIR)/maxcap
	$(VACAP) maxcap-record $(FAULT_DIR)/maxcap
	$(VACAP) deck $(FAULT_CELL) tt_025C_1v80 plain -dir $(FAULT_DIR)
	$(call run_ngspice,$(FAULT_DIR))
	$(VACAP) corner-proof $(FAULT_DIR)
	$(VACAP) driver-off $(FAULT_DIR)
	$(foreach p,$(call pins,$(FAULT_CELL)),\
	  $(VACAP) deck $(FAULT_CELL) tt_025C_1v80 plain -dir $(FAULT_DIR)/pin_$(p) -run pin_$(p) \
	  && ( $(call run_ngspice,$(FAULT_DIR)/pin_$(p)) ) \
	  && $(VACAP) corner-proof $(FAULT_DIR)/pin_$(p) &&) true
	$(VACAP) measure $(FAULT_DIR) -out $(FAULT_DIR)/meas.tcl
	$(VACAP) liberty $(FAULT_DIR)/meas.tcl -out build/plain/tt_025C_1v80/cells/$(FAULT_CELL).lib
	$(VACAP) merge plain tt_025C_1v80 -out build/sample/plain/lib/tt_025C_1v80.lib \
	  $(foreach x,$(SAMPLE_CELLS),build/plain/tt_025C_1v80/cells/$(x).lib)

# max_capacitance of every written output against a direct run at that
# load, one ngspice run for each input pin that the check ramps of a large
# cell (KIND/CORNER/CELL/pin_PIN) and one run of a small cell (CELL/all),
# as soon as the cell group is written, then one verdict over all of a
# cell's runs: maxcap-check-all for every cell of
# every library, maxcap-check for the CI sample's libraries. The sample's
# libraries are merged from the same cell groups, so their verdicts read
# the cell groups' pin runs, and the judge fails a pin run whose deck the
# library would not give. A cell left out has nothing to check.
maxcap_pins = $(or $(MAXCAP_PINS_$1),$(eval MAXCAP_PINS_$1 := $(shell $(VACAP) maxcap-check -pins $1))$(MAXCAP_PINS_$1))
maxcap_pin_runs = $(foreach p,$(call maxcap_pins,$(call cell,$1)),build/maxcap_check/$(call kind,$1)/$(call corner,$1)/$(call cell,$1)/$(if $(filter all,$(p)),all,pin_$(p))/check.done)
cell_group = build/$(call kind,$1)/$(call corner,$1)/cells/$(call cell,$1)

# The verdicts have static rules, so that only a pin run is left to the
# pattern rule: make would otherwise take that pattern, with no
# prerequisite, for a verdict too.
MAXCAP_VERDICTS := $(foreach k,$(KINDS),$(foreach c,$(CORNERS),$(foreach x,$(CELLS),build/maxcap_check/$(k)/$(c)/$(x)/check.done)))
SAMPLE_MAXCAP_VERDICTS := $(foreach k,$(KINDS),$(foreach c,$(SAMPLE_$(k)),build/maxcap_check/sample/$(k)/$(c)/check.done))
maxcap-check: $(SAMPLE_MAXCAP_VERDICTS)
maxcap-check-all: $(MAXCAP_VERDICTS)
$(SAMPLE_MAXCAP_VERDICTS): build/maxcap_check/sample/%/check.done: build/sample/$$(call kind,$$*)/lib/$$(call corner,$$*).lib \
                                                                   $$(foreach x,$$(SAMPLE_CELLS),$$(call maxcap_pin_runs,$$*/$$(x)))
	$(VACAP) maxcap-check -lib $(call kind,$*):$(call corner,$*):$< -judge
	mkdir -p $(@D) && touch $@
$(MAXCAP_VERDICTS): build/maxcap_check/%/check.done: $$(call maxcap_pin_runs,$$*)
	$(VACAP) maxcap-check -lib $(call kind,$*):$(call corner,$*):$(call cell_group,$*).lib -judge
	mkdir -p $(@D) && touch $@
build/maxcap_check/%/check.done: $$(call cell_group,$$*).stamp
	$(VACAP) maxcap-check -lib $(call kind,$*):$(call corner,$*):$(call cell_group,$*).lib \
	  -pin $(patsubst pin_%,%,$(call run,$*)) -ngspice '$(strip $(LAUNCH) $(NGSPICE))'
	mkdir -p $(@D) && touch $@

# Yosys maps sta/map_small.v with each written library alone, proves the
# mapped netlist equal to the design by the library's own functions, and
# OpenSTA links it, because ABC stops on a library it cannot read. Every
# library is tried and each prints its result line; one failure fails.
map: $(LIBRARIES)
	st=0; for lib in $^; do $(VACAP) map $$lib || st=1; done; exit $$st

sample-map: $(SAMPLE_LIBRARIES)
	st=0; for lib in $^; do $(VACAP) map $$lib || st=1; done; exit $$st

# The timed-path gate: the longest paths of sta/map_small.v, mapped with
# each written library alone and timed by OpenSTA, each run whole in
# ngspice on the library's netlist kind (config/sta.tcl sets the count
# and the bound). One folder a library; a path that misses its bound or
# cannot be run fails.
PATH_SOURCES := $(SOURCES) sta/paths.tcl sta/map.ys sta/map_small.v config/sta.tcl
paths: $(foreach k,$(KINDS),$(foreach c,$(CORNERS),build/paths/$(k)/$(c)/paths.done))
sample-paths: $(foreach k,$(KINDS),$(foreach c,$(SAMPLE_$(k)),build/paths/sample/$(k)/$(c)/paths.done))
build/paths/sample/%/paths.done: build/sample/$$(call kind,$$*)/lib/$$(call corner,$$*).lib $(PATH_SOURCES)
	mkdir -p $(@D) && $(VACAP) paths $< -out $(@D) -ngspice '$(strip $(LAUNCH) $(NGSPICE))' | tee $(@D).txt
	touch $@
build/paths/%/paths.done: build/$$(call kind,$$*)/lib/$$(call corner,$$*).lib $(PATH_SOURCES)
	mkdir -p $(@D) && $(VACAP) paths $< -out $(@D) -ngspice '$(strip $(LAUNCH) $(NGSPICE))' | tee $(@D).txt
	touch $@

# Each written rise_ and fall_capacitance against method 2 of its run, on
# the same pin and edge. Every library is tried and prints its lines; one
# failure fails.
readback: $(LIBRARIES)
	st=0; for lib in $^; do $(VACAP) readback $$lib || st=1; done; exit $$st

sample-readback: $(SAMPLE_LIBRARIES)
	st=0; for lib in $^; do $(VACAP) readback $$lib || st=1; done; exit $$st

# The findings table and its histograms, from every run of every built
# cell; `make reports` copies the short reports into reports/. REPORTS_RUN
# names the run in the text of the four reports.
REPORTS_RUN ?= make on this machine
RUNS := $(foreach k,$(KINDS),$(foreach c,$(CORNERS),$(foreach x,$(CELLS),build/run/$(k)/$(c)/$(x))))
SAMPLE_RUNS := $(foreach k,$(KINDS),$(foreach c,$(SAMPLE_$(k)),$(foreach x,$(SAMPLE_CELLS),build/run/$(k)/$(c)/$(x))))

findings: build/reports/findings.csv build/reports/histograms.md
build/reports/findings.csv: $(LIBRARIES)
	$(VACAP) findings -out $@ -run "$(REPORTS_RUN)" $(addsuffix /meas.tcl,$(RUNS))
build/reports/histograms.md: build/reports/findings.csv
	$(VACAP) histogram $< -md $@ -png build/reports/histograms -run "$(REPORTS_RUN)"

sample-findings: $(SAMPLE_LIBRARIES)
	$(VACAP) findings -out build/reports/sample/findings.csv $(addsuffix /meas.tcl,$(SAMPLE_RUNS))
	$(VACAP) histogram build/reports/sample/findings.csv -md build/reports/sample/histograms.md \
	  -png build/reports/sample/histograms

# The Miller report and its proof, from every run of every built cell
miller: build/reports/miller.csv
build/reports/miller.csv: $(LIBRARIES)
	$(VACAP) miller -out $@ -md build/reports/miller.md -run "$(REPORTS_RUN)" $(RUNS)

sample-miller: $(SAMPLE_LIBRARIES)
	$(VACAP) miller -out build/reports/sample/miller.csv -md build/reports/sample/miller.md \
	  -run "make sample-miller" $(SAMPLE_RUNS)

# Both capacitance methods side by side, every pin, edge and side state of
# every run, with each run's cost.
method2: build/reports/method2.md
build/reports/method2.md: $(LIBRARIES)
	$(VACAP) method2 -md $@ -run "$(REPORTS_RUN)" $(RUNS)

sample-method2: $(SAMPLE_LIBRARIES)
	$(VACAP) method2 -md build/reports/sample/method2.md -run "make sample-method2" $(SAMPLE_RUNS)

# Every side state of one table at every centre of its index, against the
# table: make screen-interior RUN=plain/tt_025C_1v80/mux4_2
# TABLE=A0/X/positive_unate/rise, and NETLIST=file where the netlist that
# the run names has moved. Not part of all. The run folder is read as it
# stands and never rebuilt from here, because a copied folder looks older
# than the sources and make would run it again.
screen-interior:
	$(if $(RUN),,$(error screen-interior needs RUN=KIND/CORNER/CELL))
	$(if $(TABLE),,$(error screen-interior needs TABLE=PIN/OUTPUT/SENSE/EDGE))
	$(VACAP) screen-interior build/run/$(RUN) $(TABLE) $(if $(NETLIST),-netlist $(NETLIST)) -ngspice '$(strip $(LAUNCH) $(NGSPICE))'

# The tables runs of the accuracy set again under other integration
# settings, on the max_capacitance records of build/run, in
# build/settings/NAME. The reference has a four times finer longest step,
# reltol ten times tighter and every point at its full stop:
#   make settings-runs NAME=reference SETTINGS='-reltol 1e-5 -steps 800 -stops full'
# make accuracy then sets the point figures of build/run, or of each root
# in ROOTS, against the reference's. MAXCAP_ROOT takes the records from
# another build's runs, which make then never rebuilds. Not part of all.
ACCURACY_RUNS := $(foreach k,$(KINDS),$(foreach c,inv_1 xnor3_1,$(foreach p,$(call pins,$(c)),$(k)/tt_025C_1v80/$(c)/pin_$(p))) \
  $(k)/tt_025C_1v80/mux4_2/pin_S0)
settings-runs:
	$(if $(NAME),,$(error settings-runs needs NAME=folder and SETTINGS='-reltol X -trtol X -steps N'))
	$(MAKE) $(foreach r,$(ACCURACY_RUNS),build/settings/$(NAME)/$(r)/ngspice.done)
MAXCAP_ROOT ?= build/run
build/settings/%/ngspice.done: $(MAXCAP_ROOT)/$$(call kind,$$(call drop_name,$$*))/$$(call corner,$$(call drop_name,$$*))/$$(call cell,$$(call drop_name,$$*))/maxcap/max_capacitance.tcl $(SOURCES)
	mkdir -p $(@D)/../maxcap && cp $< $(@D)/../maxcap/
	$(VACAP) deck $(call cell,$(call drop_name,$*)) $(call corner,$(call drop_name,$*)) $(call kind,$(call drop_name,$*)) \
	  -dir $(@D) -run $(call run,$(call drop_name,$*)) $(SETTINGS)
	$(call run_ngspice,$(@D))
	touch $@
drop_name = $(patsubst $(firstword $(subst /, ,$1))/%,%,$1)

ROOTS ?= build/run
accuracy:
	$(VACAP) accuracy build/settings/reference $(ROOTS) -runs '$(ACCURACY_RUNS)'

# The STA study at the hot corner (config/sta.tcl): OpenSTA's flip fanouts
# of the kit's drivers with the kit's loads and with vacap's, and the
# checks that change between the two on a design of rungs. The load copy
# is written from the meas.tcl of every built cell at the study's kind and
# corner. The copy and the design are build results in STUDY_DIR and are
# not committed. STUDY_BUILD reads another build's runs, library and
# findings, which make then never rebuilds; STUDY_RUN names the run in the
# report.
STUDY_KIND := $(shell $(VACAP) config sta study_kind)
STUDY_CORNER := $(shell $(VACAP) config sta study_corner)
STUDY_BUILD ?= build
STUDY_RUN ?= make study on this machine
STUDY_DIR := build/study
STUDY_MEAS := $(foreach c,$(CELLS),$(STUDY_BUILD)/run/$(STUDY_KIND)/$(STUDY_CORNER)/$(c)/meas.tcl)
STUDY_LIB := $(STUDY_BUILD)/$(STUDY_KIND)/lib/$(STUDY_CORNER).lib

study: reports/sta-study.md
$(STUDY_DIR)/study_loads.lib: $(STUDY_MEAS) $(STUDY_LIB) $(SOURCES)
	$(VACAP) study-loads -runs $(STUDY_BUILD)/run -lib $(STUDY_LIB) -out $@
reports/sta-study.md: $(STUDY_DIR)/study_loads.lib $(STUDY_MEAS) $(STUDY_LIB) $(STUDY_BUILD)/reports/findings.csv signoff/pending \
                      $(wildcard sta/study_*.tcl) sta/study.ys sta/study_grow.v $(SOURCES)
	$(VACAP) study -runs $(STUDY_BUILD)/run -lib $(STUDY_LIB) -loads $< -findings $(STUDY_BUILD)/reports/findings.csv \
	  -dir $(STUDY_DIR) -design $(STUDY_DIR)/study.v -md $@ -run "$(STUDY_RUN)"

reports: findings miller method2
	cp build/reports/findings.csv build/reports/histograms.md build/reports/miller.md build/reports/method2.md reports/

signoff: libraries sample
	signoff run signoff/sample_plain.toml
	signoff run signoff/sample_extracted.toml
	signoff run signoff/hd_plain.toml
	signoff run signoff/hd_extracted.toml

unit:
	tclsh tests/all.tcl

# The tests: the tcltest suite, the CI sample built afresh, its own checks,
# and signoff on it, whole. The summary line counts each step and test.
test:
	tclsh tests/ci.tcl

clean:
	rm -rf build
