# Babka build and checks

SHELL := bash
CARGO ?= cargo
PYTHON ?= python3
BABKA := target/release/babka

DESIGNS := $(wildcard designs/primitives/*.toml)
CELLS := $(patsubst designs/primitives/%.toml,%,$(DESIGNS))

# Blocks: every description or size file, but a description that size files name
BLOCK_FILES := $(wildcard designs/blocks/*.toml)
BLOCK_BASES := $(addprefix designs/blocks/,$(shell sed -n 's/^block *= *"\(.*\)"/\1/p' $(BLOCK_FILES) /dev/null))
BLOCKS := $(patsubst designs/blocks/%.toml,%,$(filter-out $(BLOCK_BASES),$(BLOCK_FILES)))
VIEWS := $(foreach cell,$(CELLS) $(BLOCKS),build/primitives/$(cell).gds)
SOURCES := Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)
CONFIGS := signoff/primitives.toml signoff/vga.toml
PACKAGES := build/requirements.stamp

.PHONY: all views check test cargo-test pytest reference check-rings centroid signoff clean

all: $(PACKAGES) views

# Install the Python packages once, and again when requirements.txt changes
$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p $(@D)
	touch $@

$(BABKA): $(SOURCES)
	$(CARGO) build --release --locked

# Each design writes its GDS, subcircuit and LEF together
build/primitives/%.gds: designs/primitives/%.toml $(BABKA)
	$(BABKA) build $< --out build/primitives

# A block's views depend on every description, since size files name others
build/primitives/%.gds: designs/blocks/%.toml $(BLOCK_FILES) $(BABKA)
	$(BABKA) build $< --out build/primitives

views: $(VIEWS)

check: test signoff

test: cargo-test pytest reference check-rings centroid

# Cargo hides what a passing test prints, so the ring check's listed misses
# are shown by a second run of that test alone
cargo-test:
	$(CARGO) test --release --locked
	@echo "ring check, listed misses:"
	@$(CARGO) test --release --locked --test ring_check -- --nocapture 2>&1 | grep -F '  MISS ' || echo "  none"

pytest: views $(PACKAGES)
	$(PYTHON) -m pytest -q tests/python

reference: views $(PACKAGES)
	$(PYTHON) python/reference.py --all designs/primitives build/primitives
	$(PYTHON) python/reference.py --all designs/blocks build/primitives

# Primitives that draw a guard ring, the cells built from their design files,
# and the port of each ring kind where a primitive names it otherwise.
# Every block is surrounded by a substrate ring and labels each ring vss.
RING_PRIMITIVES := ring resistors
ring_cells = $(sort $(patsubst designs/primitives/%.toml,%,$(shell grep -lE '^primitive *= *"$(1)"' $(DESIGNS))))
RING_PORTS_resistors := --port substrate=sub

# Every guard ring must be closed, since extraction cannot see a gap
check-rings: views
	$(foreach primitive,$(RING_PRIMITIVES),$(if $(call ring_cells,$(primitive)),,$(error no design of primitive $(primitive) holds a ring)))
	set -e; $(foreach primitive,$(RING_PRIMITIVES),for cell in $(call ring_cells,$(primitive)); do $(BABKA) check-rings build/primitives/$$cell.gds --cell $$cell $(RING_PORTS_$(primitive)); done;)
	$(if $(BLOCKS),,$(error no block in designs/blocks holds a ring))
	set -e; for cell in $(BLOCKS); do $(BABKA) check-rings build/primitives/$$cell.gds --cell $$cell; done

# Matched devices drawn as common centroid must share it within 10 nm
centroid: views $(PACKAGES)
	$(PYTHON) python/centroid.py --all designs/primitives build/primitives

# Every configuration runs whole; a FAIL or ERROR stops make. The bench
# posts that signoff runs need the Python packages too.
signoff: views $(PACKAGES)
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
