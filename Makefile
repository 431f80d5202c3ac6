PYTHON ?= python3
CORNER ?= tt
RUN ?= build/run
WORKERS ?= 3

.PHONY: all deps lane lanes model characterise logic model-random channel vga ldo ctle vga_ctle slicer area crossed wires test signoff plots clean logic-units logic-lint logic-synth reset

all: test lane

deps:
	$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest matplotlib
	@command -v ngspice >/dev/null || { echo "ngspice 45 is needed on PATH"; exit 1; }
	@command -v iverilog >/dev/null && command -v vvp >/dev/null || { echo "Icarus Verilog 13 is needed on PATH"; exit 1; }
	@test -f "$${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" || { echo "the ASAP7 kit is needed under PDK_ROOT"; exit 1; }

lane: deps
	$(PYTHON) benches/lane.py --corner $(CORNER) --dir $(RUN)/lane/$(CORNER)

model: deps
	$(PYTHON) benches/lane.py --bench model --corner $(CORNER) --dir $(RUN)/model/$(CORNER)

characterise: deps
	$(PYTHON) benches/characterise.py --corner $(CORNER) --dir $(RUN)/characterise/$(CORNER)

lanes: deps
	mkdir -p $(RUN)
	for corner in tt ss_hot ss_cold ff_cold ff_hot; do \
	  $(PYTHON) benches/lane.py --corner $$corner --dir $(RUN)/lane/$$corner > $(RUN)/lane-$$corner.txt 2>&1 & \
	done; wait; tail -n 40 $(RUN)/lane-*.txt

channel vga ldo ctle vga_ctle slicer: deps
	$(PYTHON) benches/$@.py --corner $(CORNER) --dir $(RUN)/$@/$(CORNER)

area:
	$(PYTHON) benches/area.py

crossed wires: deps
	$(PYTHON) benches/sweep.py $@ --dir $(RUN)/$@ --workers $(WORKERS)

test: deps
	$(PYTHON) tb/run_units.py --dir build/logic-units
	$(PYTHON) -m pytest -q tests

logic: deps
	$(PYTHON) benches/logic.py --dir $(RUN)/logic

# 160,000 seeded random symbols through the coupling high-pass, after training, on the committed tt characterisation
model-random: deps
	mkdir -p $(RUN)
	$(PYTHON) benches/model.py tests/cases/characterisation_tt.json random --dir $(RUN)/model-random --set random_symbols=160000 --set max_us=60 > $(RUN)/model-random.txt; status=$$?; cat $(RUN)/model-random.txt; exit $$status

logic-units:
	$(PYTHON) tb/run_units.py --dir build/logic-units

logic-lint:
	verilator --lint-only -Wall -Irtl rtl/*.sv --top-module rx_logic

logic-synth:
	mkdir -p build/logic-synth
	yosys -l build/logic-synth/yosys.log -p "read_slang rtl/*.sv --top rx_logic; synth -top rx_logic; stat"

reset:
	$(PYTHON) benches/reset.py

signoff: deps
	signoff run signoff/grips.toml

plots: deps
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
