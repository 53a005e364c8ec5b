# napvfc

CONFIG := signoff/napvfc.toml
PYTHON ?= python3

.PHONY: install test transfer signoff clean layout layout-png crossings

install:
	$(PYTHON) -m pip install --no-cache-dir --quiet -e ".[test]"

test:
	$(PYTHON) -m pytest -v tests

transfer:
	-signoff sim $(CONFIG) transfer --corner tt
	cat build/signoff/napvfc.sim.transfer/spec/transfer/tt/transfer_table.txt

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build

KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

# The kit's PCell library writes its preprocessed modules under a fixed name in the
# temporary folder, so each KLayout run gets a folder of its own: fault builds run
# side by side.
klayout_run = tmp=$$(mktemp -d) && { TMPDIR=$$tmp klayout -zz -r $(1); status=$$?; rm -rf "$$tmp"; exit $$status; }

layout:
	$(call klayout_run,layout/build.py)

layout-png: layout
	$(call klayout_run,layout/snapshot.py)

CROSSINGS := ff_hot_low,ss_cold_bcs,ff_hot_wcs,ss_hot_wcs
CROSSING_BENCHES := loop comp_delay vwc_delay fullscale startup

crossings: layout
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		--out build/crossings
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		--schematic --out build/crossings_schematic
