CELLS := cml_bias cml_buf_x1 cml_latch cml_dff cml2cmos
SLICECOUNT := target/release/slicecount
CONFIG := signoff/cml.toml
VENV := build/venv
# STAGE can name a wrapper that times each step, as CI does
STAGE :=
timed = $(if $(STAGE),$(STAGE) $(1))
PYTHON := $(VENV)/bin/python
SETUP := build/setup.ok

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
SOURCES := Cargo.toml $(shell find crates -name '*.rs' -o -name Cargo.toml)

.PHONY: all setup cells lvs abstracts views check test cargo-test pytest signoff clean
.DELETE_ON_ERROR:

all: cells lvs abstracts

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
abstracts: $(LEF)
lvs: $(EXTRACTED)

build/gds/%.gds: $(SLICECOUNT)
	$(SLICECOUNT) cell $*

build/lef/%.lef: $(SLICECOUNT)
	$(SLICECOUNT) abstract $*

build/extracted/%.spice: build/gds/%.gds cells/%.spice $(CONFIG)
	$(call timed,lvs-$*) $(SLICECOUNT) lvs $* --config $(CONFIG)

# copies the abstracts just built over the committed ones, for a commit
views: abstracts
	mkdir -p views/lef
	cp $(LEF) views/lef/

$(VENV)/ok: tests/requirements.txt | $(SETUP)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r tests/requirements.txt
	touch $@

check: cargo-test pytest signoff

cargo-test: $(SETUP)
	$(call timed,cargo-test) cargo test --release --locked

pytest: all $(VENV)/ok
	$(call timed,pytest) $(PYTHON) -m pytest -q tests

signoff: all
	$(call timed,signoff) signoff run $(CONFIG)

clean:
	rm -rf build target
