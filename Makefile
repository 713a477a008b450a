# loopsizer: views, tests and sign-off
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/src
SPEC ?= specs/ctdsm_sky130.toml
BUILD := build/$(basename $(notdir $(SPEC)))

.PHONY: design netlist layout unit signoff test clean

# main job: every view of the default specification
design:
	$(PYTHON) -m loopsizer design $(SPEC)

netlist:
	$(PYTHON) -m loopsizer design $(SPEC) --no-layout

# committed netlist, regenerated from the sizing data
netlist/sky130/opamp.spice: sizing/sky130/opamp.toml src/loopsizer/templates/sky130/opamp.spice.j2
	$(PYTHON) -m loopsizer.render $< --netlist $@

layout: design

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider

signoff: design
	signoff run signoff/ctdsm_sky130.toml
	@echo "--- signoff/pending"
	@cat signoff/pending

test: unit signoff

clean:
	rm -rf build
