# napvfc

CONFIG := signoff/napvfc.toml
PYTHON ?= python3

.PHONY: install test transfer signoff clean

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
