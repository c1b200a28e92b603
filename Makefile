PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/zamtic.toml
BENCHES = channel gain settle noise idd trim drift stability startup
export PYTHONPATH := $(CURDIR)/python

.PHONY: channel test benches $(addprefix bench-,$(BENCHES)) signoff results clean layout layout-png

channel: doc/channel.png

doc/channel.png: spice/*.sp benches/channel.sp benches/stimulus.sp python/zamtic/*.py
	$(SIGNOFF) sim $(CONFIG) channel --corner tt
	$(PYTHON) -m zamtic.plot channel build/signoff/zamtic.sim.channel/spec/channel/tt $@

test:
	$(PYTHON) -m pytest -q tests

benches: $(addprefix bench-,$(BENCHES))

$(addprefix bench-,$(BENCHES)): bench-%:
	$(SIGNOFF) sim $(CONFIG) $* --corner tt

signoff:
	$(SIGNOFF) run $(CONFIG) -j $$(nproc)

clean:
	rm -rf build

results:
	$(PYTHON) -m zamtic.results build/signoff/zamtic/spec/values.csv README.md signoff/zamtic.limits.toml signoff/zamtic.toml

# stdin closed, so a script error ends magic instead of waiting for input
layout:
	mkdir -p build/layout
	rm -f build/layout/zamtic_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/zamtic_core.tcl < /dev/null
	test -s build/layout/zamtic_core.gds

layout-png: layout
	$(PYTHON_EXE) layout/render.py build/layout/zamtic_core.gds doc/zamtic_core.png
