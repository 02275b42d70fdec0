CONFIG := signoff/docfin.toml
CORNER ?= tt
BENCHES := sine64 sine150 startup stage0_offset midscale_trim overrange stage_gains strobe_kick

.PHONY: sim test pytest signoff $(BENCHES)

# sine64 record at tt: codes in build/signoff/docfin/spec/sine64/*/codes.txt
sim: sine64

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)
