CELLS := cml_bias cml_buf_x1 cml_clkbuf cml_latch cml_dff cml2cmos
SLICECOUNT := target/release/slicecount
CONFIG := signoff/cml.toml
VENV := build/venv
# STAGE can name a wrapper that times each step, as CI does
STAGE :=
timed = $(if $(STAGE),$(STAGE) $(1))
PYTHON := $(VENV)/bin/python
SETUP := build/setup.ok

# cells with Liberty, characterised at both signed-off corners
TIMED := cml2cmos
CORNERS := typ slow
# ngspice runs at once in char (default: one per core)
CHAR_JOBS :=

# MCML cells characterised for delay against load
FANOUT := cml_buf_x1 cml_latch cml_dff
FANOUT_CHAR := $(foreach cell,$(FANOUT),$(CORNERS:%=build/char/$(cell)/%.json))

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
CHAR := $(foreach cell,$(TIMED),$(CORNERS:%=build/char/$(cell)/%.json))
LIB := $(foreach cell,$(TIMED),$(CORNERS:%=build/lib/$(cell)_%.lib))
VERILOG := $(TIMED:%=build/verilog/%.v)
SOURCES := Cargo.toml $(shell find crates -name '*.rs' -o -name Cargo.toml)

.PHONY: all setup cells lvs char abstracts routed datasheet views check test cargo-test pytest signoff clean
.DELETE_ON_ERROR:

all: cells lvs abstracts routed datasheet

# apt packages and a check of the tools, once per build folder
setup: $(SETUP)
$(SETUP): .ci/install
	.ci/install
	mkdir -p $(@D)
	touch $@

$(SLICECOUNT): $(SOURCES) | $(SETUP)
	cargo build --release --locked
	touch $@

cells: $(GDS)
abstracts: $(LEF) $(LIB) $(VERILOG)
lvs: $(EXTRACTED)
char: $(CHAR) $(FANOUT_CHAR)

build/gds/%.gds: $(SLICECOUNT)
	$(SLICECOUNT) cell $*

build/lef/%.lef: $(SLICECOUNT)
	$(SLICECOUNT) abstract $*

build/extracted/%.spice: build/gds/%.gds cells/%.spice $(CONFIG)
	$(call timed,lvs-$*) $(SLICECOUNT) lvs $* --config $(CONFIG)

# one run writes both corners
build/char/%/typ.json build/char/%/slow.json: build/extracted/%.spice char/%/edges.sp char/%/pins.sp $(SLICECOUNT)
	$(call timed,char-$*) $(SLICECOUNT) char $* $(CORNERS:%=--corner %) $(if $(CHAR_JOBS),--jobs $(CHAR_JOBS))

# one run writes both corners of a cell's delay against load
define fanout_rule
build/char/$(1)/typ.json build/char/$(1)/slow.json &: char/$(1)/fanout.sp $(EXTRACTED) $(SLICECOUNT)
	$$(call timed,char-$(1)) $(SLICECOUNT) char $(1) $(CORNERS:%=--corner %) $$(if $$(CHAR_JOBS),--jobs $$(CHAR_JOBS))
endef
$(foreach cell,$(FANOUT),$(eval $(call fanout_rule,$(cell))))

build/lib/%_typ.lib build/lib/%_slow.lib build/verilog/%.v: build/char/%/typ.json build/char/%/slow.json cells/%.v $(SLICECOUNT)
	$(SLICECOUNT) abstract $*

# placed and routed block, from the converter's views
FLOW_DESIGN := flow/c2c_block
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/c2c_block/base
FLOW_CORES := 4
C2C_LEF := views/lef/cml2cmos.lef
C2C_LIB := views/lib/cml2cmos_typ.lib
C2C_GDS := build/gds/cml2cmos.gds

routed: $(FLOW_RESULTS)/6_final.gds

# every run starts from an empty work folder, because the flow's own make
# does not see a changed configuration
$(FLOW_RESULTS)/6_final.gds: $(wildcard $(FLOW_DESIGN)/*) $(C2C_LEF) $(C2C_LIB) $(C2C_GDS)
	test -n "$(FLOW_HOME)"
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	$(call timed,routed) /usr/bin/time -o $(FLOW_WORK)/time.txt -f 'flow: %e s wall, %U s user, %S s system' \
	  $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath $(FLOW_DESIGN)/config.mk) WORK_HOME=$(abspath $(FLOW_WORK)) \
	  NUM_CORES=$(FLOW_CORES) C2C_LEF=$(abspath $(C2C_LEF)) C2C_LIB=$(abspath $(C2C_LIB)) C2C_GDS=$(abspath $(C2C_GDS)) \
	  > $(FLOW_WORK)/flow.log 2>&1 || { tail -n 40 $(FLOW_WORK)/flow.log; exit 1; }
	cat $(FLOW_WORK)/time.txt
	test -f $(FLOW_RESULTS)/6_final.odb

# copies the abstracts just built over the committed ones, for a commit
views: abstracts
	mkdir -p views/lef views/lib views/verilog
	cp $(LEF) views/lef/
	cp $(LIB) views/lib/
	cp $(VERILOG) views/verilog/

$(VENV)/ok: tests/requirements.txt | $(SETUP)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r tests/requirements.txt
	touch $@

# the hand checks of pytest read the figures of the signoff run, so it comes last
check: cargo-test signoff pytest
.NOTPARALLEL: check

cargo-test: $(SETUP)
	$(call timed,cargo-test) cargo test --release --locked

pytest: all $(VENV)/ok
	$(call timed,pytest) $(PYTHON) -m pytest -q tests

# one sign-off run serves the data sheet, the hand checks and the verdict; it is stamped with the
# tree it ran on, which the data sheet names
SIGNOFF_TREE := build/signoff/cml/tree.txt
SIGNOFF_INPUTS := $(GDS) $(EXTRACTED) $(LEF) $(LIB) $(VERILOG) $(FLOW_RESULTS)/6_final.gds \
  $(wildcard benches/* cells/* signoff/* tests/faults/* views/*/*)

signoff: $(SIGNOFF_TREE)

$(SIGNOFF_TREE): $(SIGNOFF_INPUTS)
	$(call timed,signoff) signoff run $(CONFIG)
	git describe --always --dirty > $@

datasheet: doc/datasheet.rst

doc/datasheet.rst: $(SIGNOFF_TREE) $(FANOUT_CHAR) $(SLICECOUNT)
	$(SLICECOUNT) datasheet

clean:
	rm -rf build target
