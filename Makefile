# quagen: build every layout and netlist from source, test, sign off

PYTHON ?= python3
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/*.py))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES := $(wildcard quagen/*.py quagen/*/*.py)
GENERATED := design/sc_biquad.toml benches/ota_settle.sp benches/ota_wake.sp benches/ota_supply.sp \
	cells/sc_biquad_caps.spice benches/sleep_a.sp benches/sleep_b.sp benches/sleep_leak.sp \
	benches/ota_gain_biased.sp benches/ota_settle_biased.sp benches/ota_wake_biased.sp benches/ota_supply_biased.sp \
	cells/sc_biquad.spice benches/response.sp benches/response_dc_high.sp benches/response_dc_low.sp \
	benches/supply.sp benches/wake_midstep.sp \
	$(foreach level,high low,$(foreach case,p1 p2 worst,benches/wake_$(level)_$(case).sp))
FRESH := build/generated

.PHONY: all install fresh generated design layout test pytest signoff pending clean

all: install generated layout
	@echo "generated files, each equal to a fresh run of its generator:"
	@for file in $(GENERATED); do printf '  %s\n' "$$file"; done
	@echo "layouts:"
	@for gds in $(LAYOUTS); do printf '  %-28s %s\n' "$$gds" "$$(wc -c < $$gds) bytes"; done
	@echo "schematics:"
	@for net in cells/*.spice; do printf '  %-28s %s\n' "$$net" "$$(grep -ci '^x' $$net) devices, $$(head -1 $$net | grep -q generated && echo generated || echo source)"; done

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

# Every generated file is written afresh into build/generated, the chain starting from the locked
# specification, and compared with the committed copy, which is never overwritten first.
fresh:
	@mkdir -p $(FRESH)/design $(FRESH)/benches $(FRESH)/cells
	$(PYTHON) -m quagen.filter design/ecg.toml $(FRESH)/design/sc_biquad.toml
	$(PYTHON) benches/make_ota_benches.py --design $(FRESH)/design/sc_biquad.toml --out $(FRESH)/benches
	$(PYTHON) cells/make_sc_biquad_caps.py --design $(FRESH)/design/sc_biquad.toml --out $(FRESH)/cells/sc_biquad_caps.spice
	$(PYTHON) benches/make_sleep_benches.py --design $(FRESH)/design/sc_biquad.toml --array $(FRESH)/cells/sc_biquad_caps.spice --out $(FRESH)/benches
	$(PYTHON) cells/make_sc_biquad.py --design $(FRESH)/design/sc_biquad.toml --out $(FRESH)/cells/sc_biquad.spice
	$(PYTHON) benches/make_section_benches.py --design $(FRESH)/design/sc_biquad.toml --out $(FRESH)/benches

generated: fresh
	@status=0; for file in $(GENERATED); do \
	  if ! cmp -s $(FRESH)/$$file $$file; then \
	    echo "$$file differs from a fresh run of its generator ($(FRESH)/$$file): run make design and commit it" >&2; \
	    status=1; \
	  fi; \
	done; exit $$status

design: fresh
	@for file in $(GENERATED); do cmp -s $(FRESH)/$$file $$file || { cp $(FRESH)/$$file $$file && echo "rewrote $$file"; }; done

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py $(SOURCES) design/sc_biquad.toml
	$(PYTHON) $<

# the clock generator's layout is drawn from its schematic
build/gds/clkgen.gds: cells/clkgen.spice

test: generated layout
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
