# BOORZA stage: benches, tests and sign-off

CONFIG := signoff/boorza.toml
CORNER ?= tt
PYTHON ?= python3
SIM = signoff sim $(CONFIG)

.PHONY: stage noise trim test signoff clean

RUN = build/signoff/boorza.sim.stage/spec/stage/$(CORNER)

# whole-stage slow ramp, its figures, the residue plot and the waveforms of one conversion a sub-range
stage:
	$(SIM) stage --corner $(CORNER)
	$(PYTHON) -m boorza.plot $(RUN) doc/residue_$(CORNER).png
	$(PYTHON) -m boorza.waveforms $(RUN)/stage.raw doc/waveforms_$(CORNER).png 100

noise:
	$(SIM) noise --corner $(CORNER) --at temp=85

trim:
	$(SIM) trim --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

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
