# loopsizer: views, tests and sign-off
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/src
SPEC ?= specs/ctdsm_sky130.toml
BUILD := build/$(basename $(notdir $(SPEC)))

.PHONY: design netlist layout unit signoff test record crossings clean

# Python packages, installed once per build folder
DEPS := build/.deps
$(DEPS):
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy jinja2 matplotlib pytest
	mkdir -p build && touch $@

# main job: every view of the default specification
design: $(DEPS)
	$(PYTHON) -m loopsizer design $(SPEC)

netlist: $(DEPS)
	$(PYTHON) -m loopsizer design $(SPEC) --no-layout

# committed netlist, regenerated from the sizing data
netlist/sky130/opamp.spice: sizing/sky130/opamp.toml src/loopsizer/templates/sky130/opamp.spice.j2
	$(PYTHON) -m loopsizer.render $< --netlist $@

layout: design

unit: $(DEPS)
	$(PYTHON) -m pytest -q -p no:cacheprovider

signoff: design
	signoff run signoff/ctdsm_sky130.toml
	signoff run signoff/opamp_crossings.toml
	@echo "--- signoff/pending"
	@cat signoff/pending

test: unit signoff

# cost record of one whole sign-off run, committed under runs/
record: design
	for name in ctdsm_sky130 opamp_crossings; do \
		start=$$(date +%s); signoff run signoff/$$name.toml || exit 1; end=$$(date +%s); \
		$(PYTHON) runs/record.py $$name --seconds $$((end - start)) --cores $$(nproc) \
			--out runs/$${name}_signoff.md || exit 1; \
	done

# every crossing of the specification's ranges on the extracted op-amp, outside CI;
# rewrites runs/opamp_crossings.md and the limits of signoff/opamp_crossings.toml
crossings: design
	$(PYTHON) -m loopsizer.crossings

clean:
	rm -rf build
