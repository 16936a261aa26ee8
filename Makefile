# BOORZA stage: benches, tests and sign-off

CONFIG := signoff/boorza.toml
CORNER ?= tt
PYTHON ?= python3
SIM = signoff sim $(CONFIG)

.PHONY: stage noise trim test signoff plot clean

# whole-stage slow ramp, its figures and the residue plot
stage:
	$(SIM) stage --corner $(CORNER)
	$(PYTHON) -m boorza.plot build/signoff/boorza.sim.stage/spec/stage/$(CORNER) doc/residue_$(CORNER).png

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
