# napvfc

CONFIG := signoff/napvfc.toml
PYTHON ?= python3

.PHONY: install install-plots test transfer signoff clean netlist layout layout-png crossings

# Install the dependencies that pyproject.toml lists, with the extras named as arguments.
# napvfc itself is never installed: it runs from the checkout, so that a second clone on
# the same machine cannot re-point this one.
define pip_install
import subprocess, sys, tomllib
project = tomllib.load(open("pyproject.toml", "rb"))["project"]
names = list(project["dependencies"])
for extra in sys.argv[1:]:
    names += project["optional-dependencies"][extra]
print("installing " + " ".join(names), flush=True)
options = ["--no-cache-dir", "--quiet", "--disable-pip-version-check", "--root-user-action=ignore"]
sys.exit(subprocess.call([sys.executable, "-m", "pip", "install", *options, *names]))
endef
export pip_install

install:
	$(PYTHON) -c "$$pip_install" test

# matplotlib for the datasheet plots
install-plots:
	$(PYTHON) -c "$$pip_install" test plots

test:
	$(PYTHON) -m pytest -v tests

# The converter is simulated with its drawn blocks extracted, so draw them first
transfer: layout
	-signoff sim $(CONFIG) transfer --corner tt
	cat build/signoff/napvfc.sim.transfer/spec/transfer/tt/transfer_table.txt

# Each corner at its own trim code, by default the codes that bench trim found there
TRANSFER_CORNERS ?= tt ss_cold ff_hot
TRANSFER_CODE_tt ?= 56
TRANSFER_CODE_ss_cold ?= 20
TRANSFER_CODE_ff_hot ?= 101

.PHONY: transfer-trimmed

transfer-trimmed: $(addprefix transfer-trimmed-,$(TRANSFER_CORNERS))

transfer-trimmed-%: layout
	$(if $(TRANSFER_CODE_$*),,$(error TRANSFER_CODE_$* is not set))
	-signoff sim $(CONFIG) transfer --corner $* --at code=$(TRANSFER_CODE_$*) \
		--out build/transfer_trimmed/$*
	@echo "$* at code $(TRANSFER_CODE_$*)"
	cat build/transfer_trimmed/$*/spec/transfer/*/transfer_table.txt

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build

KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

# The kit's PCell library writes its preprocessed modules under a fixed name in the
# temporary folder, so each KLayout run gets a folder of its own: fault builds run
# side by side.
klayout_run = tmp=$$(mktemp -d) && { TMPDIR=$$tmp klayout -zz $(2) -r $(1); status=$$?; rm -rf "$$tmp"; exit $$status; }

# Draw every block, or only those that CELLS names (make layout CELLS=vfc_trim)
CELLS ?=
cell_option = $(if $(CELLS),-rd cells=$(CELLS))

# Type out the regular capacitor array of vfc_cdc
netlist:
	$(PYTHON) netlist/vfc_cdc_array.py

layout: netlist
	$(call klayout_run,layout/build.py,$(cell_option))

layout-png: layout
	$(call klayout_run,layout/snapshot.py,$(cell_option))

CROSSINGS := ff_hot_low,ss_cold_bcs,ff_hot_wcs,ss_hot_wcs
CROSSING_BENCHES := loop comp_delay vwc_delay fullscale startup

# The trim's reach at the slowest and the fastest crossing
TRIM_CROSSINGS := ss_hot_wcs,ff_cold_bcs
TRIM_BENCHES := trim_range trim

crossings: layout
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		--out build/crossings
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		--schematic --out build/crossings_schematic
	signoff sim bench/crossings.toml $(TRIM_BENCHES) --corner $(TRIM_CROSSINGS) --samples 0 \
		--out build/crossings_trim

# Datasheet plots and the longer transistor sweeps, outside CI
RUN ?= build/signoff/napvfc
PLOTS ?=
PLOT_OPTIONS ?=
SWEEP_TEMPERATURES := -40,0,27,85,125
SWEEP_SUPPLIES := 3.0,3.15,3.3,3.45,3.6

.PHONY: plots sweep-supply-temp sweep-trimmed transfer15

plots:
	$(PYTHON) doc/plots.py $(PLOTS) --run $(RUN) --temperature build/sweep_temperature \
		--supply build/sweep_supply $(PLOT_OPTIONS)

sweep-supply-temp:
	signoff sim $(CONFIG) fullscale --corner tt --samples 0 --at temp=$(SWEEP_TEMPERATURES) \
		-j 2 --out build/sweep_temperature
	signoff sim $(CONFIG) fullscale --corner tt --samples 0 --at vdd=$(SWEEP_SUPPLIES) \
		-j 2 --out build/sweep_supply

# Drift of a converter trimmed at tt, 27 C and 3.3 V (TRIM_CODE from bench trim at tt)
TRIM_CODE ?= 64

sweep-trimmed:
	signoff sim $(CONFIG) trimmed --corner tt --samples 0 --at code=$(TRIM_CODE) \
		--at temp=$(SWEEP_TEMPERATURES) -j 2 --out build/sweep_trimmed_temperature
	signoff sim $(CONFIG) trimmed --corner tt --samples 0 --at code=$(TRIM_CODE) \
		--at vdd=$(SWEEP_SUPPLIES) -j 2 --out build/sweep_trimmed_supply

transfer15:
	signoff sim bench/transfer15.toml transfer15 --corner tt,ss_cold,ff_hot -j 2 \
		--out build/sweep_transfer15
	for corner in tt ss_cold ff_hot; do \
		echo "$$corner"; cat build/sweep_transfer15/spec/transfer15/$$corner/transfer_table.txt; \
	done

# Counter logic: testbench and stock OpenROAD flow
COUNTER_BENCH_DIR = $(or $(SIGNOFF_DIR),build/counter_bench)
COUNTER_FLOW_DIR = $(or $(SIGNOFF_DIR),build/counter_flow)

.PHONY: counter-bench counter-flow

counter-bench:
	mkdir -p $(COUNTER_BENCH_DIR)
	iverilog -g2012 -o $(COUNTER_BENCH_DIR)/vfc_counter_tb.vvp rtl/vfc_counter.sv \
		bench/vfc_counter_tb.sv
	cd $(COUNTER_BENCH_DIR) && vvp -n -l bench.log vfc_counter_tb.vvp
	@for figure in failures unknown_outputs; do \
		grep -Eq "^$$figure = [0-9]+$$" $(COUNTER_BENCH_DIR)/bench.log || \
			{ echo "counter-bench: no $$figure figure in the log"; exit 1; }; \
	done

counter-flow:
	mkdir -p $(COUNTER_FLOW_DIR)
	$(PYTHON) flow/run_flow.py $(COUNTER_FLOW_DIR)

# Model sweep in 1 mV steps at the three corners
.PHONY: model-sweep

model-sweep:
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/sweep_model
	grep -H "linearity" build/sweep_model/spec/model/*/command.log
