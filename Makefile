# Design runs, tests and sign-off of the 6.4 GHz clock PLL.
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
CORNER ?= tt

.PHONY: main setup loop test signoff osc-check cost-slow-hot blocks clean

main: setup loop

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib

# closed loop on transistors at one corner, then the datasheet table
loop:
	mkdir -p build
	$(PYTHON) benches/loop.py --corner $(CORNER) | tee build/loop-$(CORNER).log
	$(PYTHON) doc/table.py build/loop-$(CORNER).log

# measurement tests, then the whole sign-off
test:
	$(PYTHON) -m pytest -q tests
	signoff run signoff/pll.toml
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

signoff:
	signoff run signoff/pll.toml

# oscillator first checks: peaks at fast_cold with K_MAX pairs, start-up at slow_hot with K_MIN pairs
osc-check:
	benches/run_deck.sh benches/vco_core_peaks.sp fast_cold
	benches/run_deck.sh benches/vco_core_start.sp slow_hot

# cost of the longest run: 20 ns of the whole deck at slow_hot
cost-slow-hot:
	$(PYTHON) benches/loop.py --corner slow_hot --cost-ns 20 --run build/run/loop_cost/slow_hot

# each block's design bench at one corner
BLOCKS = bias pfd cp vco_core div2_cml cml2cmos div16_tspc div2_clk vtune_mon
blocks:
	@for block in $(BLOCKS); do echo "== $$block"; benches/run_deck.sh benches/$$block.sp $(CORNER) || exit 1; done

clean:
	rm -rf build
