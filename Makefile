PYTHON ?= python3
SIGNOFF ?= signoff
YOSYS ?= yosys
JOBS ?= $(shell nproc)
CONFIG = signoff/zamtic.toml
BENCHES = channel transfer gain settle noise idd trim drift stability startup model logic flow
LAYOUT = build/layout/zamtic_core.gds
export PYTHONPATH := $(CURDIR)/python
comma := ,
space := $(subst ,, )

.PHONY: plots ctrl flow channel test benches $(addprefix bench-,$(BENCHES)) signoff schematic results clean crossings crossings-channel crossings-blocks skew mismatch model-record model-sine layout layout-png

channel: doc/channel.png

doc/channel.png: spice/*.sp benches/channel.sp benches/channel_top.sp benches/stimulus.sp python/zamtic/*.py $(LAYOUT)
	$(SIGNOFF) sim $(CONFIG) channel --corner tt
	$(PYTHON) -m zamtic.plot channel build/signoff/zamtic.sim.channel/spec/channel/tt $@

test:
	$(PYTHON) -m pytest -q tests

benches: $(addprefix bench-,$(BENCHES))

$(addprefix bench-,$(BENCHES)): bench-%: $(LAYOUT)
	$(SIGNOFF) sim $(CONFIG) $* --corner tt

signoff: $(LAYOUT) ctrl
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
schematic: $(LAYOUT)
	$(SIGNOFF) sim $(CONFIG) $(SCHEMATIC_BENCHES) --schematic -j $(JOBS) --out build/signoff/zamtic.schematic

# the control logic through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	flow/run.sh

results:
	$(PYTHON) -m zamtic.results build/signoff/zamtic/spec/values.csv build/signoff/zamtic.schematic/spec/values.csv README.md signoff/zamtic.limits.toml signoff/zamtic.toml

# recorded sweeps outside CI
SWEEP = sweeps/corners.toml
CROSSINGS = ss_1v62_0c_high,ss_1v62_0c_low,ss_1v62_70c_high,ss_1v62_70c_low,ss_1v98_0c_high,ss_1v98_0c_low,ss_1v98_70c_high,ss_1v98_70c_low,ff_1v62_0c_high,ff_1v62_0c_low,ff_1v62_70c_high,ff_1v62_70c_low,ff_1v98_0c_high,ff_1v98_0c_low,ff_1v98_70c_high,ff_1v98_70c_low,tt_1v62_70c
SKEW = sf_1v62_0c,fs_1v62_0c,sf_1v98_70c,fs_1v98_70c
BLOCK_BENCHES = clkgen trimdac stability follower core
CHANNEL_FIGURES = transfer.gain transfer.residual_mv transfer.sample_error_uv transfer.input_drift_uv transfer.gate_margin_v transfer.out_cm_v settle.headroom_sample_v settle.headroom_v settle.memory_mv settle.t_settle_ns
BLOCK_FIGURES = clkgen.early_amplify_edges clkgen.short_sample_phases clkgen.overlap_max_v clkgen.p2_to_p2d_min_ns clkgen.rst_release_clk_min_ns clkgen.rst_release_clk_max_ns clkgen.clk_to_p2d_rise_max_ns trimdac.step_mv trimdac.dnl_lsb_max stability.phase_margin_deg follower.gain follower.t_settle_ns core.gain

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
crossings: $(LAYOUT)
	$(CROSSINGS_CHANNEL)
	$(CROSSINGS_BLOCKS)
	$(call passed,crossings crossings-blocks)

crossings-channel: $(LAYOUT)
	$(CROSSINGS_CHANNEL)
	$(call passed,crossings)

crossings-blocks: $(LAYOUT)
	$(CROSSINGS_BLOCKS)
	$(call passed,crossings-blocks)

skew: $(LAYOUT)
	$(call record,$(SWEEP) transfer settle gain --corner $(SKEW) --at excitation=3.05$(comma)3.2025,skew,runs,skew,$(CHANNEL_FIGURES) gain.gain)
	$(call passed,skew)

# SEED 0 is signoff's own draw; each seed keeps its own log and table
SEED ?= 0
SAMPLES ?= 100
MISMATCH = mismatch_seed$(SEED)
mismatch: $(LAYOUT)
	$(call record,$(CONFIG) trim --corner tt$(comma)ss_cold$(comma)ff_hot --samples $(SAMPLES) --seed $(SEED),$(MISMATCH),spread,$(MISMATCH),trim offset_trimmed_mv offset_untrimmed_mv step_mv step_mid_mv span_low_mv span_high_mv input_spread_uv)
	$(call passed,$(MISMATCH))

# the datasheet's curves at the four corners; the settling is drawn at ff_hot, the slowest
# the rows that miss at ss_lowcap end signoff sim in failure, so the curves are drawn anyway and
# fail only where a run left no data
PLOT_CORNERS = tt ss_cold ff_hot ss_lowcap
PLOTS = build/plots
plots: $(LAYOUT) ctrl
	-$(SIGNOFF) sim $(CONFIG) channel settle noise --corner $(subst $(space),$(comma),$(PLOT_CORNERS)) -j $(JOBS) --out $(PLOTS)/channel
	-$(SIGNOFF) sim $(SWEEP) trimdac --corner $(subst $(space),$(comma),$(PLOT_CORNERS)) -j $(JOBS) --out $(PLOTS)/trim
	$(PYTHON) -m zamtic.plot transfers doc/transfer.png $(foreach corner,$(PLOT_CORNERS),$(corner)=$(PLOTS)/channel/spec/channel/$(corner))
	$(PYTHON) -m zamtic.plot trim_codes doc/trim_codes.png $(foreach corner,$(PLOT_CORNERS),$(corner)=$(PLOTS)/trim/spec/trimdac/$(corner))
	$(PYTHON) -m zamtic.plot settling doc/settling.png ff_hot=$(PLOTS)/channel/spec/settle/ff_hot
	$(PYTHON) -m zamtic.plot noise doc/noise.png $(foreach corner,$(PLOT_CORNERS),$(corner)=$(PLOTS)/channel/spec/noise/$(corner)_temp_70)

# layout draws the core anew; every target that simulates the channel draws it first if it is missing
# or older than its script; stdin closed, so a script error ends magic instead of waiting for input
define draw
mkdir -p build/layout
rm -f $(LAYOUT)
magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/zamtic_core.tcl < /dev/null
test -s $(LAYOUT)
endef

# the model's longer record at each corner, with the spectrum at tt for the datasheet, and a sine
# through the whole channel at transistor level beside the model at the same inputs
MODEL_SWEEP = sweeps/model.toml
MODEL_FIGURES = thd_dbc held_b1 held_b3 held_b5 trim_step_mv gate_common_v output_common_v cpu_s
SINE_FIGURES = sine_input_thd_dbc sine_transistor_thd_dbc sine_model_thd_dbc thd_dbc analysis_s cpu_s
model-record: $(LAYOUT)
	$(call record,$(MODEL_SWEEP) model_record --corner tt$(comma)ss_cold$(comma)ff_hot$(comma)ss_lowcap,model-record,runs,model-record,$(addprefix model_record.,$(MODEL_FIGURES)))
	$(PYTHON) -m zamtic.plot spectrum build/sweeps/model-record/spec/model_record/tt doc/model_spectrum.png || echo 1 >> build/sweeps/model-record.status
	$(call passed,model-record)

model-sine: $(LAYOUT)
	$(call record,$(MODEL_SWEEP) channel_sine --corner tt$(comma)ss_lowcap_excitation_high,model-sine,runs,model-sine,$(addprefix channel_sine.,$(SINE_FIGURES)))
	$(call passed,model-sine)

layout:
	$(draw)

$(LAYOUT): layout/zamtic_core.tcl
	$(draw)

layout-png: layout
	$(PYTHON_EXE) layout/render.py $(LAYOUT) doc/zamtic_core.png
