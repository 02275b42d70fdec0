CONFIG := signoff/docfin.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCHES := sine64 sine150 startup stage0_offset stage0_crossings midscale_trim residue overrange stage_gains strobe_kick ladder_loop

.PHONY: deps sim test pytest rtl signoff plots layout extract crossed $(BENCHES)

deps:
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# sine64 record at tt: codes in build/signoff/docfin.sim.sine64/spec/sine64/tt/codes.txt
sim: deps sine64

test: deps pytest layout extract rtl signoff

pytest:
	python3 -m pytest -q tests

# docfin_digital for the d_cosim instances of sine64, sine150 and overrange
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/docfin_digital.vvp -c rtl/docfin_digital.f

# every configuration at once, each log printed whole when all have ended; a failure in one still runs the rest
signoff:
	mkdir -p build/logs
	pids=""; for config in $(CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

$(BENCHES): deps rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# README plots from the last signoff run (needs matplotlib)
plots:
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore matplotlib
	python3 scripts/plot_results.py build/signoff/docfin "signoff run of commit $$(git rev-parse --short HEAD)"

# crossed corners, outside CI: the shortest bench of each block once at each corner of corners/crossed.toml
CROSSED := slow_high_supply,slow_typical_passives,slow_low_passives,fast_low_supply,fast_cold,fast_high_passives,sf,fs
crossed: deps
	signoff sim corners/crossed.toml startup ladder_loop stage0_crossings stage_gains strobe_kick residue --corner $(CROSSED) --out build/crossed

# refladder and stage0 layouts: build/layout/*.gds and .mag, stage0 from its LVS schematic without wire estimates
# (refladder first, because it clears every .mag in build/layout)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	$(MAGIC) layout/refladder.tcl
	python3 scripts/make_lvs_netlist.py spice/stage0.spice spice/swfollower.spice build/lvs/stage0.spice
	$(MAGIC) layout/stage0.tcl

# Magic's extraction of each drawn cell, and the reduced netlist that the benches simulate
DRAWN := refladder stage0
extract:
	mkdir -p build/reduced
	set -e; for cell in $(DRAWN); do \
	  signoff extract -D reduced= signoff/$$cell.toml $$cell; \
	  python3 scripts/reduce_extraction.py build/extracted/$$cell.spice build/reduced/$$cell.spice; \
	done
