# BOORZA stage: benches, tests and sign-off

CONFIG := signoff/boorza.toml
CORNER ?= tt
PYTHON ?= python3
SIM = signoff sim $(CONFIG)

.PHONY: deps calibration-png stage short noise trim model test layout layout-png signoff clean settings-check crossed duty breakdown stage-ss-hv stage-ss-hot short-extracted recorded

RUN = build/signoff/boorza.sim.stage/spec/stage/$(CORNER)

# Python packages, Icarus and ngspice, installed once on a fresh machine
DEPS = build/deps.stamp
TOOLS = iverilog ngspice
$(DEPS): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	missing=$$(for tool in $(TOOLS); do command -v $$tool >/dev/null || printf '%s ' $$tool; done); \
	if [ -n "$$missing" ]; then \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing \
	  || { echo "make deps: apt-get could not install $${missing% }, which the tests need" >&2; exit 1; }; \
	fi
	@for tool in $(TOOLS); do command -v $$tool >/dev/null \
	  || { echo "make deps: $$tool is still not on PATH after the install" >&2; exit 1; }; done
	touch $@

deps: $(DEPS)

# whole-stage slow ramp, its figures, the residue plot and the waveforms of one conversion a sub-range
# The waveforms step runs outside the sign-off, so it is given the corner's supply and reference,
# the values of signoff/boorza.limits.toml.
stage: STAGE_VDD = $(patsubst $(CORNER)=%,%,$(filter $(CORNER)=%,tt=1.2 ss_cold=1.08 ff_hot=1.32))
stage: STAGE_VREF = 0.4
stage: $(DEPS)
	@test -n "$(STAGE_VDD)" || { echo "make stage: unknown CORNER '$(CORNER)', use tt, ss_cold or ff_hot" >&2; exit 1; }
	-$(SIM) stage --corner $(CORNER)
	$(PYTHON) -m boorza.plot $(RUN) doc/residue_$(CORNER).png
	SIGNOFF_VDD=$(STAGE_VDD) SIGNOFF_VREF=$(STAGE_VREF) \
	    $(PYTHON) -m boorza.waveforms $(RUN)/stage.raw doc/waveforms_$(CORNER).png 100

# eleven conversions across the full scale, a few minutes a corner
short:
	$(SIM) stage_short --corner $(CORNER)

noise:
	$(SIM) noise --corner $(CORNER) --at temp=85

trim:
	$(SIM) trim --corner $(CORNER)

# stage model and its 10-bit pipeline; its spectrum for the datasheet, from the parameters it measured
MODEL_RUN = build/signoff/boorza.sim.model/spec/model/$(CORNER)
model: $(DEPS)
	-$(SIM) model --corner $(CORNER)
	$(PYTHON) -m boorza.pipeline $(MODEL_RUN)/model_parameters.json doc/model_spectrum_$(CORNER).png

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

# the drawn core, built from layout/core.py; never committed
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
layout:
	mkdir -p build/layout
	klayout -zz -r layout/core.py -rd out=build/layout/core.gds

# the layout picture of the datasheet
layout-png:
	mkdir -p build/layout
	klayout -zz -r layout/core.py -rd out=build/layout/core.gds -rd png=doc/core_layout.png

# the calibration engine bench and its convergence plot for the datasheet
calibration-png: $(DEPS)
	$(PYTHON) -m boorza.calibration_bench
	$(PYTHON) -m boorza.plot_calibration build/calibration/engine/codes.csv doc/calibration.png

signoff: layout
	signoff run $(CONFIG)

# Recorded runs, outside CI. Their results are written into doc/recorded_runs.md.

# The short stage bench again with trtol = 1 and a 10 ps maximum step, against the project's settings.
# A row the runs miss does not stop the comparison, which fails by itself if either table is missing.
TIGHT = build/settings
SHORT_POST = $(shell sed -n '/^name = "stage_short"/,/^post/s/^post = "\(.*\)"/\1/p' $(CONFIG))
settings-check:
	mkdir -p $(TIGHT)
	sed -e 's/trtol=20/trtol=1/' -e 's/^\.tran 100p /.tran 10p /' \
	    -e 's#^\.include \.\./#.include $(CURDIR)/#' -e 's#^\.include \(stage_fixture\|next_stage\)\.spice#.include $(CURDIR)/benches/\1.spice#' benches/stage_short.sp > $(TIGHT)/stage_short_tight.sp
	sed -e 's/trtol=20/trtol=1/' $(CONFIG) > $(TIGHT)/tight.toml
	printf '\n[[bench]]\nname = "stage_short_tight"\ndeck = "$(TIGHT)/stage_short_tight.sp"\npost = "$(SHORT_POST)"\nminutes = 120\n' >> $(TIGHT)/tight.toml
	-$(SIM) stage_short --corner tt --out $(TIGHT)/project
	-signoff sim $(TIGHT)/tight.toml stage_short_tight --corner tt --out $(TIGHT)/tight
	$(PYTHON) -m boorza.settings_check $(TIGHT)/project/spec/stage_short/tt/conversions.csv \
	    $(TIGHT)/tight/spec/stage_short_tight/tt/conversions.csv

# each block's shortest bench at the crossed corners
CROSSED = ss_cold_hv,ff_hot_lv,ss_bcs,ff_wcs
crossed:
	-signoff sim corners/crossed.toml stage_short coarse_loop zcd_fine trim_steps sampler_tone -j 2 --corner $(CROSSED) --out build/crossed

# the short stage bench with the CLK duty cycle at both ends of its 47 % to 53 % range
duty:
	-$(SIM) stage_short --corner ss_cold,ff_hot --at duty=0.47,0.53 -j 2 --out build/duty

# the residue error of the short stage bench split by its sources, at tt and ff_hot
breakdown:
	-$(SIM) stage_short --corner tt,ff_hot -j 2 --out build/breakdown
	SIGNOFF_VDD=1.2 SIGNOFF_VREF=0.4 $(PYTHON) -m boorza.breakdown build/breakdown/spec/stage_short/tt
	SIGNOFF_VDD=1.32 SIGNOFF_VREF=0.4 $(PYTHON) -m boorza.breakdown build/breakdown/spec/stage_short/ff_hot

# the stage at ss with 1.32 V and at ss with 85 C
stage-ss-hv:
	-$(SIM) stage --corner ss_cold --at vdd=1.32 --out build/stage_ss_hv

stage-ss-hot:
	-$(SIM) stage --corner ss_cold --at temp=85 --out build/stage_ss_hot

# the short stage bench on the drawn core's extraction, at the three corners
# The deck takes a copy of the stage without the estimates of the core's own wiring (X 8 fF, 25 of the
# 45 fF on OUT), which the extraction carries.
EXTRACTED = build/extracted_deck
short-extracted: layout
	mkdir -p $(EXTRACTED)
	sed -e '/^CWX[PN] /d' -e 's/^\(CWO[PN] OUT[PN] VSS\) 45f/\1 20f/' ip/stage.spice > $(EXTRACTED)/stage.spice
	sed -e 's#^\.include \.\./ip/stage\.spice#.include $(CURDIR)/$(EXTRACTED)/stage.spice#' \
	    -e 's#^\.include \.\./#.include $(CURDIR)/#' -e 's#^\.include \(stage_fixture\|next_stage\)\.spice#.include $(CURDIR)/benches/\1.spice#' \
	    benches/stage_short.sp > $(EXTRACTED)/stage_short.sp
	-signoff sim corners/extracted.toml stage_short_extracted -j 3 --corner tt,ss_cold,ff_hot --out build/short_extracted

recorded: settings-check crossed duty stage-ss-hv stage-ss-hot short-extracted

clean:
	rm -rf build

# Recorded runs, written up in doc/recorded_runs.md. Two corners run side by side.
.PHONY: range_corners trim_steps_corners trim_ss_cold trim_ff_hot

range_corners:
	$(SIM) -j 2 range --corner tt,ss_cold,ff_hot

trim_steps_corners:
	$(SIM) -j 2 trim_steps --corner tt,ss_cold,ff_hot

trim_ss_cold:
	$(SIM) -j 2 trim --corner ss_cold

trim_ff_hot:
	$(SIM) -j 2 trim --corner ff_hot
