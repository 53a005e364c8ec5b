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

layout:
	klayout -zz -r layout/build.py

layout-png: layout
	klayout -zz -r layout/snapshot.py

CROSSINGS := ff_hot_low,ss_cold_bcs,ff_hot_wcs,ss_hot_wcs
CROSSING_BENCHES := loop comp_delay vwc_delay fullscale startup

crossings: layout
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		--out build/crossings
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		--schematic --out build/crossings_schematic
