# drape-cells build

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout

PYTHON ?= python3.11
VENV := .venv
LAYGO_VENV := .venv-laygo2
space := $(subst ,, )

# The kit's PCell library writes fixed names under TMPDIR, so parallel runs must not share it.
KLAYOUT := TMPDIR=$$(mktemp -d) klayout
CELLS := pair_abba pair_abba_4units pair_cc2d mirror_n1to4 mirror_p1to4 device_array device_array_tall device_row device_row_pair_p device_array_lean_n device_array_short device_array_tall_short device_array_abc_p pair_cc2d_short pair_abba_island pair_cc2d_island cap_cmim_array cap_cmim_array_decoupling rppd_array rppd_array_bias

SIZING := sizing/opamp_r2r.toml
CATALOGUE := build/catalogue/.done
LAYOUTS := $(CELLS:%=build/layout/%.json)
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/opamp_r2r.spice
SOURCES := $(wildcard drape/*.py)

.PHONY: all venvs build catalogue layouts gds netlists cells sizing checks signoff compare study test clean

all: build signoff

build: gds netlists benches/.spiceinit

# the kit's .spiceinit beside the benches, for ngspice runs from benches/
benches/.spiceinit: $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
	cp $< $@

venvs: $(VENV)/.done $(LAYGO_VENV)/.done

$(VENV)/.done: requirements.txt
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

$(LAYGO_VENV)/.done: requirements-laygo2.txt
	rm -rf $(LAYGO_VENV)
	$(PYTHON) -m venv $(LAYGO_VENV)
	$(LAYGO_VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements-laygo2.txt
	touch $@

catalogue: $(CATALOGUE)

$(CATALOGUE): layout/catalogue.py $(SOURCES) $(SIZING)
	mkdir -p build/catalogue
	$(KLAYOUT) -zz -r layout/catalogue.py -rd root=. -rd out=build/catalogue -rd "cells=$(subst $(space),;,$(CELLS))" -rd sizing=$(SIZING)
	touch $@

layouts: $(LAYOUTS)

build/layout/%.json: $(CATALOGUE) $(SOURCES) $(LAYGO_VENV)/.done
	$(LAYGO_VENV)/bin/python -m drape.build --catalogue build/catalogue --out build/layout $*

gds: $(GDS)

build/gds/%.gds: build/layout/%.json layout/realize.py
	$(KLAYOUT) -zz -r layout/realize.py -rd layout_json=$< -rd gds=$@

netlists: $(NETLISTS)

# the catalogue lets the netlist step refuse every size that the place-and-route step refuses
build/netlist/%.spice: $(CATALOGUE) $(SOURCES) $(VENV)/.done
	$(VENV)/bin/python -m drape.netlist --catalogue build/catalogue --out build/netlist $*

# the op-amp's netlist from the committed sizing file, which the build never rewrites
build/netlist/opamp_r2r.spice: $(SIZING) $(SOURCES) $(VENV)/.done
	$(VENV)/bin/python -m drape.opamp --sizing $(SIZING) --out build/netlist

# gm/ID tables and the sizes derived from them, into build/sizing; the committed copy is held equal by signoff
sizing: $(VENV)/.done
	$(VENV)/bin/python -m drape.sizing --sweep

# refresh the committed copies that signoff's rebuilt check compares
cells: netlists
	cp $(NETLISTS) cells/

signoff: build sizing
	signoff run signoff/primitives.toml
	signoff run signoff/opamp.toml

# own layout checks on every primitive GDS
checks: $(GDS) $(VENV)/.done
	$(VENV)/bin/python -m drape.checks $(GDS)

# distortion study of the extracted pair, outside CI
build/extracted/pair_abba.spice: build/gds/pair_abba.gds build/netlist/pair_abba.spice
	signoff extract signoff/primitives.toml pair_abba

study: build/extracted/pair_abba.spice $(VENV)/.done
	$(VENV)/bin/python -m drape.study

# the pairs' extracted offset sigma against Pelgrom's law (0.999 keeps a factor of 2 outside the band),
# the sizing's expectations, and the passives' extracted values against the kit's model cards
compare:
	$(VENV)/bin/python -m drape.pelgrom --values build/signoff/primitives/spec/values.csv --confidence 0.999
	$(VENV)/bin/python -m drape.sizing.check --sizing $(SIZING) --values build/signoff/opamp/spec/values.csv
	$(VENV)/bin/python -m drape.bench.passives --values build/signoff/primitives/spec/values.csv

# each sign-off prints its time and keeps its exit status
test: build sizing
	$(VENV)/bin/python -m pytest -v tests
	$(MAKE) checks
	@start=$$(date +%s); signoff run signoff/primitives.toml; status=$$?; \
	echo "signoff primitives: $$(($$(date +%s) - start)) s"; exit $$status
	@start=$$(date +%s); signoff run signoff/opamp.toml; status=$$?; \
	echo "signoff opamp: $$(($$(date +%s) - start)) s"; \
	$(VENV)/bin/python -m drape.bench.times build/signoff/opamp || status=1; exit $$status
	$(MAKE) compare

clean:
	rm -rf build
