# hoopring

PYTHON ?= python3
CONFIG := signoff/hoopring.toml
CORNER ?= tt
VIN ?= 0.4

.PHONY: all deps cosim unit loop sim signoff pending test clean layout png plots loss_table grid crossed

all: cosim

# Install the Python packages that the measurements import
deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

cosim: build/rtl/hoopring_ctrl_cosim.vvp

# Build the co-simulation image
build/rtl/hoopring_ctrl_cosim.vvp: rtl/hoopring_ctrl_cosim.sv rtl/hoopring_ctrl.sv
	@mkdir -p $(@D)
	@echo "iverilog: building $@"
	iverilog -g2012 -Wall -o $@ $^

# Run the measurement unit tests
unit: deps
	$(PYTHON) -m pytest -v tests

# Run the whole loop on transistors and the model beside it at one corner and DC input
# A run takes about an hour, so follow the samples that the controller reports in the bench's log.
loop: deps cosim
	@rm -rf build/loop
	@signoff sim --out build/loop $(CONFIG) loop --corner $(CORNER) --at vin_fs=$(VIN) & pid=$$!; \
	while kill -0 $$pid 2>/dev/null && ! ls build/loop/spec/loop/*/command.log >/dev/null 2>&1; do \
	    sleep 2; \
	done; \
	log=$$(ls build/loop/spec/loop/*/command.log 2>/dev/null | head -n 1); \
	if [ -n "$$log" ]; then \
	    tail -n +1 -F --pid=$$pid "$$log" 2>/dev/null \
	        | grep --line-buffered -o "hoopring_ctrl: sample [0-9]* at [0-9]* ns"; \
	fi; \
	wait $$pid

# Run any bench at one corner: make sim BENCH=integ1_step CORNER=ss_cold
sim: deps cosim
	@test -n "$(BENCH)" || { echo "make sim: set BENCH"; exit 2; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Write the integrators' loss tables for the datasheet: make loss_table CORNER=ss_cold
# A run takes about 20 minutes of one core with the extracted first integrator.
loss_table: deps
	signoff sim --out build/loss_table_$(CORNER) $(CONFIG) loss_table --corner $(CORNER)
	@cat build/loss_table_$(CORNER)/spec/loss_table/*/loss_table.md

# Run the step and loop benches at the twelve points of the grid: tt, ss and ff at 1.62 and
# 1.98 V and -40 and 85 C, with both ring amplifiers' operating points. Outside CI: 72 runs of
# under 3 minutes, one simulation a core.
# Narrow it with GRID_POINTS=ff_1.98V_85C,ss_1.62V_85C and GRID_BENCHES="integ1_step".
GRID_JOBS ?= $(shell nproc)
GRID_POINTS ?=
GRID_BENCHES ?=
grid: deps cosim layout
	$(PYTHON) benches/grid.py --set grid --out build/grid -j $(GRID_JOBS) \
	    --points "$(GRID_POINTS)" --benches "$(GRID_BENCHES)"

# Run the short benches at crossings of process, supply, temperature and passives that no
# locked corner runs. Outside CI: 49 runs of 1 to 5 minutes.
crossed: deps cosim layout
	$(PYTHON) benches/grid.py --set crossed --out build/crossed -j $(GRID_JOBS) \
	    --points "$(GRID_POINTS)" --benches "$(GRID_BENCHES)"

# Sign off every configuration
# The others run beside the modulator's, whose five loop runs set the time, and their logs are
# printed when it ends.
signoff: deps cosim layout
	@mkdir -p build/logs
	@pids=""; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml|signoff/scratch_*|$(CONFIG)) continue ;; esac; \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config (beside, log in build/logs/$$name.log)"; \
	    signoff run $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	echo "signoff run $(CONFIG)"; \
	signoff run $(CONFIG); status=$$?; \
	for entry in $$pids; do \
	    pid=$${entry%%:*}; name=$${entry#*:}; \
	    wait $$pid; result=$$?; \
	    echo "signoff run signoff/$$name.toml"; \
	    cat build/logs/$$name.log; \
	    [ $$result -eq 0 ] || status=$$result; \
	done; \
	exit $$status

# Draw the first integrator
layout: build/layout/integ1.gds

build/layout/integ1.gds: layout/integ1.tcl
	@mkdir -p $(@D)
	@rm -f $@
	@echo "magic: drawing $@"
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/integ1.tcl </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# Plot the layout for the docs
png: doc/integ1_layout.png

doc/integ1_layout.png: build/layout/integ1.gds layout/png.py
	$(PYTHON_EXE) layout/png.py build/layout/integ1.gds $@

# Simulate and draw the datasheet plots
# The three extracted step runs take 10 to 15 minutes each, and two simulations run at once.
PLOTS ?=
plots: deps png
	$(PYTHON) doc/plots.py $(PLOTS)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: cosim unit signoff pending

clean:
	rm -rf build
