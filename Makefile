# hoopring

PYTHON ?= python3
CONFIG := signoff/hoopring.toml
CORNER ?= tt

.PHONY: all deps cosim unit loop sim signoff pending test clean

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

# Run the whole loop on transistors at one corner
loop: deps cosim
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Run any bench at one corner: make sim BENCH=integ1_step CORNER=ss_cold
sim: deps cosim
	@test -n "$(BENCH)" || { echo "make sim: set BENCH"; exit 2; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Sign off every configuration
signoff: deps cosim
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml|signoff/scratch_*) continue ;; esac; \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: cosim unit signoff pending

clean:
	rm -rf build
