# vacap: the only job control. One target a cell, corner and netlist kind;
# `make -j$(nproc)` runs them side by side, one ngspice thread each.
# LAUNCH prefixes each ngspice run (e.g. LAUNCH='srun -n1 -c1'); empty here.

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
.SECONDEXPANSION:
.SECONDARY:

VACAP := tclsh bin/vacap
LAUNCH ?=
export OMP_NUM_THREADS := 1

CELLS := $(shell $(VACAP) config cells built)
CORNERS := $(shell $(VACAP) config corners)
KINDS := plain

# The CI sample: plain at tt_025C_1v80 (architecture, section 3).
SAMPLE_plain := tt_025C_1v80

# Parts of a run path KIND/CORNER/CELL.
kind = $(word 1,$(subst /, ,$1))
corner = $(word 2,$(subst /, ,$1))
cell = $(word 3,$(subst /, ,$1))

SOURCES := $(wildcard lib/vacap/*.tcl) $(wildcard templates/*.cir) $(wildcard config/*.tcl) bin/vacap

.PHONY: all libraries sample relib-sample signoff test unit maxcap-check clean
all: libraries signoff

build/netlists/plain/%.spice: $(SOURCES)
	$(VACAP) netlist $* -out $@

build/arcs/%.tcl: $(SOURCES)
	$(VACAP) arcs $* -out $@

build/run/%/char.cir: build/netlists/$$(call kind,$$*)/$$(call cell,$$*).spice build/arcs/$$(call cell,$$*).tcl $(SOURCES)
	$(VACAP) deck $(call cell,$*) $(call corner,$*) $(call kind,$*) -dir $(@D)

# One ngspice run in its own folder, one thread, no time-out by seconds.
build/run/%/ngspice.done: build/run/%/char.cir
	cd $(@D) && rm -f vacap.log ngspice.done stage*.cir s*_*.cir \
	  && /usr/bin/time -f '%U %S %M' -o cpu.txt $(LAUNCH) ngspice -b char.cir > ngspice.log 2>&1
	touch $@

build/run/%/meas.tcl: build/run/%/ngspice.done
	$(VACAP) measure $(@D) -out $@ -cpu "$$(awk '{print $$1 + $$2}' $(@D)/cpu.txt)" \
	  -rss "$$(awk '{print $$3}' $(@D)/cpu.txt)"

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

LIBRARIES := $(foreach k,$(KINDS),$(foreach c,$(CORNERS),build/$(k)/lib/$(c).lib))
SAMPLE_LIBRARIES := $(foreach k,$(KINDS),$(foreach c,$(SAMPLE_$(k)),build/$(k)/lib/$(c).lib))

libraries: $(LIBRARIES)
sample: $(SAMPLE_LIBRARIES)

# The sample's libraries written again from the measurements already in
# build/run, with no simulation: the build of a fault planted in the writer.
relib-sample:
	$(foreach k,$(KINDS),$(foreach c,$(SAMPLE_$(k)),$(foreach x,$(CELLS),\
	  $(VACAP) liberty build/run/$(k)/$(c)/$(x)/meas.tcl -out build/$(k)/$(c)/cells/$(x).lib &&)))true
	$(foreach k,$(KINDS),$(foreach c,$(SAMPLE_$(k)),\
	  $(VACAP) merge $(k) $(c) -out build/$(k)/lib/$(c).lib $(foreach x,$(CELLS),build/$(k)/$(c)/cells/$(x).lib) &&))true

# max_capacitance of every written output against a direct run at that load.
maxcap-check: $(SAMPLE_LIBRARIES)
	$(VACAP) maxcap-check $(foreach k,$(KINDS),$(foreach c,$(SAMPLE_$(k)),-lib $(k):$(c):build/$(k)/lib/$(c).lib))

signoff: libraries
	signoff run signoff/sample_plain.toml
	signoff run signoff/hd_plain.toml

unit:
	tclsh tests/all.tcl

# The tests: the tcltest suite, the CI sample built afresh, its own checks,
# and signoff on it, whole. The summary line counts each step and test.
test:
	tclsh tests/ci.tcl

clean:
	rm -rf build
