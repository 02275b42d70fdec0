CONFIG := signoff/docfin.toml
CORNER ?= tt
BENCHES := sine64 sine150 startup stage0_offset midscale_trim overrange stage_gains strobe_kick

.PHONY: deps sim test pytest signoff plots layout $(BENCHES)

deps:
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# sine64 record at tt: codes in build/signoff/docfin.sim.sine64/spec/sine64/tt/codes.txt
sim: deps sine64

test: deps pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

$(BENCHES): deps
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# README plots from the last signoff run (needs matplotlib)
plots:
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore matplotlib
	python3 scripts/plot_results.py build/signoff/docfin "signoff run of commit $$(git rev-parse --short HEAD)"

# refladder layout: build/layout/refladder.gds and .mag
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/refladder.tcl
