# gaspless-audiodac build and test

PYTHON   ?= python3
IVERILOG ?= iverilog
VVP      ?= vvp
SIGNOFF  ?= signoff

RTL      := $(sort $(wildcard rtl/*.sv))
COSIM    := build/rtl/channel_stimulus.vvp
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
LOGIC_TESTS := $(basename $(notdir $(wildcard tests/logic/*_test.sv)))

# the kit's cell models, for the cells that the clock gate instantiates
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
KIT_MODELS  := $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v
# Icarus prints a line for each ifnone timing path of the models, which it does
# not simulate, so these builds show their messages without those lines.
KIT_SORRY   := sorry: ifnone with an edge-sensitive path is not supported

.PHONY: all rtl layout layout-rules extracted crossings logic-test model-test model-long charge-48k flow datasheet-plots channel noise-contributions signoff test clean python-plot python-test tone

all: rtl layout extracted

# drawn blocks, from the kit's pcells
KLAYOUT  ?= klayout
LAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
BLOCKS   := bias clamp level_shifter level_shifter_high
LAYOUTS  := $(patsubst %,build/layout/%.gds,filter_core dac_switch $(BLOCKS))
MACRO    := build/layout/audiodac.gds

layout: $(LAYOUTS) $(MACRO)

# Magic writes one device a finger, which slows every bench several times, so
# the benches simulate its netlist with the fingers merged back into devices.
extracted: build/extracted/filter_core_merged.spice $(patsubst %,build/extracted/%_merged.spice,$(BLOCKS)) \
  build/extracted/audiodac_merged.spice

build/extracted/filter_core_merged.spice: build/layout/filter_core.gds tools/merge_fingers.py
	$(SIGNOFF) extract signoff/filter_core.toml filter_core -D merged=
	$(PYTHON) tools/merge_fingers.py build/extracted/filter_core.spice $@

# the whole macro, extracted once; every configuration that places it names this file
build/extracted/audiodac_merged.spice: $(MACRO) tools/merge_fingers.py
	$(SIGNOFF) extract signoff/macro.toml audiodac -D merged=
	$(PYTHON) tools/merge_fingers.py build/extracted/audiodac.spice $@

build/extracted/%_merged.spice: build/layout/%.gds tools/merge_fingers.py
	$(SIGNOFF) extract signoff/blocks.toml $* -D merged=
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice $@

# Each run gets a fresh temporary folder of its own, since the kit's PCell library
# writes its modules there under fixed names and runs that share one draw no device.
klayout_run = rm -rf build/tmp/klayout-$(1) && mkdir -p build/layout build/tmp/klayout-$(1) && \
  TMPDIR=$(CURDIR)/build/tmp/klayout-$(1) $(LAYOUT_ENV) $(KLAYOUT) -zz -r $(2)

build/layout/%.gds: layout/%.py layout/primitives.py tools/netlist.py
	$(call klayout_run,$*,$<)

# filter_core draws the switch again from its script, it does not place its GDS
build/layout/dac_switch.gds: circuits/dac_switch.sp
build/layout/filter_core.gds: layout/dac_switch.py layout/blocks.py circuits/filter_core.sp circuits/opamp.sp \
  circuits/dac_switch.sp circuits/res_array.sp circuits/cap_array.sp
build/layout/bias.gds: circuits/bias.sp layout/blocks.py
build/layout/clamp.gds: circuits/clamp.sp layout/blocks.py
build/layout/level_shifter.gds: circuits/level_shifter.sp layout/blocks.py

# the macro from the drawn blocks' GDS, with its abstract; it checks the charge deck's
# reference track resistances against its drawing
$(MACRO): layout/audiodac.py layout/primitives.py layout/blocks.py tools/netlist.py circuits/audiodac.sp \
  benches/charge.sp $(patsubst %,build/layout/%.gds,filter_core $(BLOCKS))
	$(call klayout_run,audiodac,$<)

# both shifters from one script, each in a run of its own
build/layout/level_shifter_high.gds: layout/level_shifter.py layout/blocks.py layout/primitives.py tools/netlist.py \
  circuits/level_shifter_high.sp
	$(call klayout_run,level_shifter_high,$< -rd cell=level_shifter_high)

# M1.e to M5.f and LU.b as the layout rules write them, each layout under the configuration
# that signs it off. The kit's deck reads these rules more loosely.
RULE_LAYOUTS := $(patsubst %,blocks:build/layout/%.gds,$(BLOCKS)) \
  $(patsubst %,filter_core:build/layout/%.gds,filter_core dac_switch) macro:$(MACRO)
layout-rules: layout
	$(PYTHON) tools/layout_rules.py $(RULE_LAYOUTS)

# logic compiled for d_cosim inside ngspice
rtl: $(COSIM)

# volume coefficients, generated and committed
rtl/audiodac_gain_table.sv: tools/gain_table.py
	$(PYTHON) $< $@

$(COSIM): model/audiodac_model_pkg.sv $(RTL) benches/cosim/channel_stimulus.sv $(KIT_MODELS)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s channel_stimulus -o $@ $(filter %.sv,$^) $(addprefix -l ,$(KIT_MODELS)) \
	  > $@.log 2>&1 || { cat $@.log; rm -f $@; exit 1; }
	@grep -v '$(KIT_SORRY)' $@.log || true

# short Icarus tests, each self-checking; a failed check stops make
logic-test: $(RTL) $(KIT_MODELS)
	mkdir -p build/logic
	@set -e; for t in $(LOGIC_TESTS); do \
	  $(IVERILOG) -g2012 -Wall -I tests/logic -s $$t -o build/logic/$$t.vvp tests/logic/$$t.sv $(RTL) \
	    $(addprefix -l ,$(KIT_MODELS)) > build/logic/$$t.compile.log 2>&1 \
	    || { cat build/logic/$$t.compile.log; exit 1; }; \
	  grep -v '$(KIT_SORRY)' build/logic/$$t.compile.log || true; \
	  $(VVP) -n build/logic/$$t.vvp > build/logic/$$t.log || { cat build/logic/$$t.log; exit 1; }; \
	  cat build/logic/$$t.log; \
	done
	@echo "logic: $$(cat build/logic/*.log | grep -c '^pass ') passed, $$(cat build/logic/*.log | grep -c '^FAIL ') failed"

# python packages, from the registry where missing
python-test:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q pytest
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install -q numpy

python-plot:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib

# measurement code against known answers
model-test: python-test
	$(PYTHON) -m pytest -q tests/model tests/tools

# long model runs at one corner (level sweep, 80 ms spectrum, code step) from the
# parameters that the model bench writes there
MODEL_CORNER ?= tt
MODEL_RUN := build/signoff/audiodac.sim.model/spec/model/$(MODEL_CORNER)
model-long: layout extracted python-plot python-test
	$(SIGNOFF) sim signoff/audiodac.toml model --corner $(MODEL_CORNER) --samples 0
	$(PYTHON) model/sweep.py $(MODEL_RUN)/parameters.json --corner $(MODEL_CORNER) --work build/model_long \
	  --table doc/model_long_run.rst --spectrum-png doc/model_spectrum.png --levels-png doc/model_levels.png

# switch charges at 6.144 MHz as model_modes derives them from the charge deck, against
# the same deck run at 6.144 MHz at each corner, outside CI
CHARGE_RUNS ?= build/charge_48k
charge-48k: layout extracted python-test
	$(SIGNOFF) sim signoff/audiodac.toml charge --corner tt,ss_hot,ff_cold,ss_cold --samples 0 -j 2 \
	  --at period=177.154n,162.76n --out $(CHARGE_RUNS)/run
	$(PYTHON) model/charge_48k.py $(CHARGE_RUNS)/run/spec/charge $(CHARGE_RUNS)/charge_48k.rst

# datasheet curves, outside CI
DATASHEET_RUNS ?= build/datasheet
datasheet-plots: layout extracted python-plot
	@set -e; for c in tt ss_hot ff_cold ss_cold; do \
	  $(SIGNOFF) sim signoff/audiodac.toml atten --corner $$c --samples 0 --out $(DATASHEET_RUNS)/atten_$$c; \
	done
	@set -e; for c in tt ss_hot; do \
	  $(SIGNOFF) sim signoff/audiodac.toml noise --corner $$c --samples 0 --out $(DATASHEET_RUNS)/noise_$$c; \
	done
	$(PYTHON) tools/plot_datasheet.py $(DATASHEET_RUNS) doc

# logic through the stock ORFS flow on ihp-sg13g2, figures on stdout
flow:
	$(PYTHON) flow/run.py

# in-band noise by block at one corner, switch held high and low
NOISE_CORNER ?= ss_hot
noise-contributions:
	$(SIGNOFF) sim signoff/audiodac.toml noise --corner $(NOISE_CORNER) --samples 0
	$(PYTHON) model/noise_contributions.py build/signoff/audiodac.sim.noise/spec/noise/$(NOISE_CORNER)/noise_high.txt xhigh
	$(PYTHON) model/noise_contributions.py build/signoff/audiodac.sim.noise/spec/noise/$(NOISE_CORNER)/noise_low.txt xlow

# whole channel at typical, plot of out through wake-up and the step
channel: rtl layout extracted python-plot
	$(SIGNOFF) sim signoff/audiodac.toml channel --corner tt --samples 0
	$(PYTHON) tools/plot_channel.py build/signoff/audiodac.sim.channel/spec/channel/tt/channel_out.txt doc/channel_tt.png

# every configuration, whole; the verdict is the last line of each
signoff: rtl layout extracted
	@set -e; for c in $(CONFIGS); do $(SIGNOFF) run $$c; done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: logic-test model-test layout-rules signoff

# every bench at the corner crossings, outside CI
crossings: rtl layout
	mkdir -p build/crossings
	benches=$$($(PYTHON) tools/crossings.py build/crossings/crossings.toml) && \
	$(SIGNOFF) sim build/crossings/crossings.toml $$benches --samples 0 --out build/crossings/run

# the channel's own harmonics at a 6.3 kHz tone at tt and ss_cold, the transistor
# channel at each integration setting against the model, outside CI
TONE_RUNS ?= build/tone
TONE_SETTINGS ?= coarse fine
tone: rtl layout extracted python-test
	benches=$$($(PYTHON) tools/tone_config.py $(TONE_RUNS) $(TONE_SETTINGS)) && \
	$(SIGNOFF) sim $(TONE_RUNS)/tone.toml $$benches --corner tt,ss_cold --samples 0 -j 4 --out $(TONE_RUNS)/run
	@set -e; for c in tt ss_cold; do \
	  $(SIGNOFF) sim signoff/audiodac.toml model --corner $$c --samples 0 --out $(TONE_RUNS)/model_$$c; \
	  $(PYTHON) tools/tone.py model $(TONE_RUNS)/model_$$c/spec/model/$$c --work $(TONE_RUNS)/model_tone_$$c \
	    --json $(TONE_RUNS)/model_$$c.json; \
	  for s in $(TONE_SETTINGS); do \
	    $(PYTHON) tools/tone.py channel $(TONE_RUNS)/run/spec/tone_$$s/$$c \
	      --parameters $(TONE_RUNS)/model_$$c/spec/model/$$c/parameters.json --json $(TONE_RUNS)/tone_$${s}_$$c.json; \
	  done; \
	done
	$(PYTHON) tools/tone.py table $(TONE_RUNS) --settings $(TONE_SETTINGS) > $(TONE_RUNS)/tone_table.rst
	cat $(TONE_RUNS)/tone_table.rst

clean:
	rm -rf build
