# quagen: build every layout and netlist from source, test, sign off

PYTHON ?= python3
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/*.py))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES := $(wildcard quagen/*.py quagen/*/*.py)

.PHONY: all install design layout test pytest signoff pending clean

all: install design layout
	@echo "built:"
	@echo "  design/sc_biquad.toml        from design/ecg.toml"
	@echo "  benches/ota_*.sp             settling, wake and supply benches, from design/sc_biquad.toml"
	@echo "  cells/sc_biquad_caps.spice   capacitor array schematic, from design/sc_biquad.toml"
	@for gds in $(LAYOUTS); do printf '  %-28s %s\n' "$$gds" "$$(wc -c < $$gds) bytes"; done
	@for net in cells/*.spice; do printf '  %-28s %s\n' "$$net" "$$(grep -ci '^x' $$net) devices, $$(grep -q generated $$net && echo generated || echo written by hand)"; done

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

design:
	$(PYTHON) -m quagen.filter design/ecg.toml design/sc_biquad.toml
	$(PYTHON) benches/make_ota_benches.py
	$(PYTHON) cells/make_sc_biquad_caps.py

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py $(SOURCES) design/sc_biquad.toml
	$(PYTHON) $<

test: design layout
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory pending

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending (what is not built or not met yet):"
	@cat signoff/pending

clean:
	rm -rf build .pytest_cache
