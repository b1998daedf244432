VENV = .venv
PYTHON ?= $(VENV)/bin/python
KIT ?= sky130
KITS := sky130 sg13g2
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk

BUILD = build/$(1)
SIZES = build/$(1)/sizes.json
NETLIST = build/$(1)/spice/quench_frontend.spice
LAYOUT = build/$(1)/layout/quench_frontend.gds
BENCHES = build/$(1)/benches/photon.sp
KIT_LIST ?= $(KITS)
PIN_NETLISTS ?= $(foreach kit,$(KITS),$(call NETLIST,$(kit)))

# The default interpreter is the project's own environment, made on first use.
SETUP = $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/installed)

.PHONY: all env build signoff test pytest pending rings pins clean $(KITS)
.SECONDARY:

all: build signoff

build: $(KITS)

# PYTHON ENVIRONMENT
env: $(SETUP)

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check --upgrade pip
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

$(KITS): %: build/%/layout/quench_frontend.gds build/%/benches/photon.sp build/%/primitives/built

# SIZING AND SCHEMATIC
build/%/sizes.json: tauquench/blocks/quench/sizing.py tauquench/kits/%.toml tauquench/spad/standin.toml | $(SETUP)
	@mkdir -p $(@D)
	$(PYTHON) -m tauquench.blocks.quench.sizing --kit $* --out $@ > build/$*/sizing.txt || (cat build/$*/sizing.txt; false)

build/%/spice/quench_frontend.spice: build/%/sizes.json tauquench/blocks/quench/quench_frontend.spice.j2 tauquench/blocks/quench/schematic.py
	$(PYTHON) -m tauquench.blocks.quench.schematic --kit $* --sizes $< --out $@

# BENCHES AND STAND-IN
build/%/benches/photon.sp: build/%/sizes.json build/%/spice/quench_frontend.spice $(wildcard tauquench/benches/*.j2) tauquench/benches/render.py tauquench/benches/stress.py tauquench/spad/standin.spice.j2
	$(PYTHON) -m tauquench.benches.render --kit $* --sizes $< --netlist build/$*/spice/quench_frontend.spice --out build/$*/benches

# LAYOUT
build/%/layout/quench_frontend.gds: build/%/spice/quench_frontend.spice $(wildcard tauquench/layout/*.py) tauquench/blocks/quench/floorplan.toml
	$(PYTHON) -m tauquench.layout --kit $* --netlist $< --cell quench_frontend --floorplan tauquench/blocks/quench/floorplan.toml --out build/$*/layout > build/$*/layout.txt || (cat build/$*/layout.txt; false)

# PRIMITIVES
PRIMITIVE_SOURCES = $(wildcard tauquench/primitives/*.py tauquench/primitives/*.toml tauquench/primitives/templates/*.j2 tauquench/layout/*.py)

build/%/primitives/built: $(PRIMITIVE_SOURCES) tauquench/kits/%.toml | $(SETUP)
	@mkdir -p $(@D)
	$(PYTHON) -m tauquench.primitives --kit $* --out $(@D) > build/$*/primitives.txt || (cat build/$*/primitives.txt; false)
	touch $@

# RING RULE
# Every built cell of the kits, the front end and the primitives.
rings: $(KIT_LIST)
	@status=0; for kit in $(KIT_LIST); do \
		$(PYTHON) -m tauquench.rules.ring --kit $$kit $$(ls build/$$kit/layout/*.gds 2>/dev/null) build/$$kit/primitives/*.gds || status=1; \
	done; exit $$status

# PIN LISTS
# The front end's .subckt pins on every kit, name and order. A netlist that cannot be built fails the target.
pins: $(PIN_NETLISTS)
	$(PYTHON) -m tauquench.rules.pins --cell quench_frontend $(PIN_NETLISTS)

# SIGN-OFF
signoff: $(KIT)
	signoff run signoff/$(KIT).toml -j $(JOBS)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

pytest: $(SETUP)
	$(PYTHON) -m pytest -q tests

test: build
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory rings
	$(MAKE) --no-print-directory pins
	status=0; for kit in $(KITS); do signoff run signoff/$$kit.toml -j $(JOBS) || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
