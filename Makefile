PYTHON ?= python3
SIGNOFF ?= signoff
YOSYS ?= yosys
JOBS ?= $(shell nproc)
CONFIG = signoff/zamtic.toml
BENCHES = channel transfer gain settle noise idd trim drift stability startup
export PYTHONPATH := $(CURDIR)/python
comma := ,

.PHONY: ctrl channel test benches $(addprefix bench-,$(BENCHES)) signoff schematic results clean crossings crossings-channel crossings-blocks skew mismatch layout layout-png

channel: doc/channel.png

doc/channel.png: spice/*.sp benches/channel.sp benches/channel_top.sp benches/stimulus.sp python/zamtic/*.py
	$(SIGNOFF) sim $(CONFIG) channel --corner tt
	$(PYTHON) -m zamtic.plot channel build/signoff/zamtic.sim.channel/spec/channel/tt $@

test:
	$(PYTHON) -m pytest -q tests

benches: $(addprefix bench-,$(BENCHES))

$(addprefix bench-,$(BENCHES)): bench-%:
	$(SIGNOFF) sim $(CONFIG) $* --corner tt

signoff: layout ctrl
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build

# the control logic's netlist; signoff's rebuilt check compares it with spice/zamtic_ctrl.sp
ctrl:
	mkdir -p build/ctrl
	$(YOSYS) -q -l build/ctrl/yosys.log -c spice/zamtic_ctrl.tcl
	test -s build/ctrl/zamtic_ctrl.sp

# the schematic run simulates every block from its schematic, the drawn core too; the trim and
# drift benches, 80 mismatch runs, are left out of it
SCHEMATIC_BENCHES = $(filter-out trim drift,$(BENCHES))
schematic:
	$(SIGNOFF) sim $(CONFIG) $(SCHEMATIC_BENCHES) --schematic -j $(JOBS) --out build/signoff/zamtic.schematic

results:
	$(PYTHON) -m zamtic.results build/signoff/zamtic/spec/values.csv build/signoff/zamtic.schematic/spec/values.csv README.md signoff/zamtic.limits.toml signoff/zamtic.toml

# recorded sweeps outside CI
SWEEP = sweeps/corners.toml
CROSSINGS = ss_1v62_0c_high,ss_1v62_0c_low,ss_1v62_70c_high,ss_1v62_70c_low,ss_1v98_0c_high,ss_1v98_0c_low,ss_1v98_70c_high,ss_1v98_70c_low,ff_1v62_0c_high,ff_1v62_0c_low,ff_1v62_70c_high,ff_1v62_70c_low,ff_1v98_0c_high,ff_1v98_0c_low,ff_1v98_70c_high,ff_1v98_70c_low,tt_1v62_70c
SKEW = sf_1v62_0c,fs_1v62_0c,sf_1v98_70c,fs_1v98_70c
BLOCK_BENCHES = clkgen trimdac stability follower core
CHANNEL_FIGURES = transfer.gain transfer.residual_mv transfer.sample_error_uv transfer.input_drift_uv transfer.gate_margin_v transfer.out_cm_v settle.headroom_sample_v settle.headroom_v settle.memory_mv settle.t_settle_ns
BLOCK_FIGURES = clkgen.early_amplify_edges clkgen.short_sample_phases clkgen.overlap_max_v clkgen.p2_to_p2d_min_ns clkgen.rst_release_max_ns trimdac.step_mv trimdac.dnl_lsb_max stability.phase_margin_deg follower.gain follower.t_settle_ns core.gain

# each runs signoff sim, keeps its log and exit status, and writes an rst table of the figures; a run
# that fails still leaves its table, with 'none' where a figure is missing, and the target then fails
define record
mkdir -p build/sweeps
$(SIGNOFF) sim $(1) -j $(JOBS) --out build/sweeps/$(2) > build/sweeps/$(2).log 2>&1; \
echo $$? > build/sweeps/$(2).status; \
$(PYTHON) -m zamtic.sweep $(3) build/sweeps/$(4) build/sweeps/$(2).rst $(5) || echo 1 >> build/sweeps/$(2).status; \
grep '^row' build/sweeps/$(2).log || true
endef
passed = test "$$(cat $(foreach name,$(1),build/sweeps/$(name).status) | sort -u)" = 0

# the block benches run even where a channel row missed; each part also has a target of its own
CROSSINGS_CHANNEL = $(call record,$(SWEEP) transfer settle --corner $(CROSSINGS) --at excitation=2.8975$(comma)3.2025,crossings,runs,crossings,$(CHANNEL_FIGURES))
CROSSINGS_BLOCKS = $(call record,$(SWEEP) $(BLOCK_BENCHES) --corner $(CROSSINGS),crossings-blocks,runs,crossings-blocks,$(BLOCK_FIGURES))
crossings:
	$(CROSSINGS_CHANNEL)
	$(CROSSINGS_BLOCKS)
	$(call passed,crossings crossings-blocks)

crossings-channel:
	$(CROSSINGS_CHANNEL)
	$(call passed,crossings)

crossings-blocks:
	$(CROSSINGS_BLOCKS)
	$(call passed,crossings-blocks)

skew:
	$(call record,$(SWEEP) transfer settle gain --corner $(SKEW) --at excitation=3.05$(comma)3.2025,skew,runs,skew,$(CHANNEL_FIGURES) gain.gain)
	$(call passed,skew)

mismatch:
	$(call record,$(CONFIG) trim --corner tt$(comma)ss_cold$(comma)ff_hot --samples 100,mismatch,spread,mismatch,trim offset_trimmed_mv offset_untrimmed_mv step_mv step_mid_mv span_low_mv span_high_mv)
	$(call passed,mismatch)

# stdin closed, so a script error ends magic instead of waiting for input
layout:
	mkdir -p build/layout
	rm -f build/layout/zamtic_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/zamtic_core.tcl < /dev/null
	test -s build/layout/zamtic_core.gds

layout-png: layout
	$(PYTHON_EXE) layout/render.py build/layout/zamtic_core.gds doc/zamtic_core.png
