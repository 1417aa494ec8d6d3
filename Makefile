# Design runs, tests and sign-off of the 6.4 GHz clock PLL.
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
CORNER ?= tt
CORNERS = tt slow_hot fast_cold

.PHONY: main setup loop test signoff gds extracted blocks pump logic select flow firmware band-map plots osc-check drift merge-shift core core-drift decks crossings cost-slow-hot clean

main: setup extracted loop

# the project's own Python, pinned; every recipe and sign-off's benches find it first on PATH
VENV = build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

setup: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# closed loop on transistors at one corner, then the datasheet table
loop:
	mkdir -p build
	$(PYTHON) benches/loop.py --path two-run --corner $(CORNER) --run build/run/loop/$(CORNER) | tee build/loop-$(CORNER).log
	$(PYTHON) doc/table.py build/loop-$(CORNER).log

# measurement and model tests, then the whole sign-off; the drawn core's own run is short and
# goes beside the loop's
test: setup extracted
	$(PYTHON) -m pytest -q tests
	signoff run signoff/vco_core.toml > build/signoff-vco_core.log 2>&1 & job=$$!; \
	pll=0; signoff run signoff/pll.toml || pll=$$?; \
	core=0; wait $$job || core=$$?; \
	cat build/signoff-vco_core.log; \
	echo "pending items (signoff/pending):"; cat signoff/pending; \
	test $$pll -eq 0 -a $$core -eq 0

signoff: extracted
	signoff run signoff/vco_core.toml
	signoff run signoff/pll.toml

# the drawn oscillator core, from the Magic script; Magic leaves out the rppd marker
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
gds: build/gds/vco_core.gds

build/gds/vco_core.gds: layout/vco_core.tcl
	rm -rf build/gds && mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/vco_core.tcl > magic.log 2>&1
	test -s $@
	$(PYTHON_EXE) layout/extblock.py $@

# Magic's extraction, matched to the schematic, with each device's fingers joined for simulation and the
# resistor bodies' capacitance moved to their segments' ends
extracted: gds
	rm -f build/extracted/vco_core_sim.spice
	signoff extract -D simulated= signoff/vco_core.toml vco_core
	$(PYTHON) layout/merge_fingers.py build/extracted/vco_core.spice build/extracted/vco_core_sim.spice

# band 0 and band 15 at tt and fast_cold on Magic's netlist with its fingers joined against the merged one
merge-shift: extracted
	$(PYTHON) layout/merge_shift.py build/extracted/vco_core.spice --run build/run/merge

# the sign-off benches as design runs at one corner
blocks:
	$(PYTHON) benches/blocks.py --corner $(CORNER) --run build/run/blocks/$(CORNER) | tee build/run/blocks-$(CORNER).log

pump:
	$(PYTHON) benches/pump.py --corner $(CORNER) --run build/run/pump/$(CORNER) | tee build/run/pump-$(CORNER).log

core: extracted
	$(PYTHON) benches/cover.py --corner $(CORNER) --run build/run/core/$(CORNER) | tee build/run/core-$(CORNER).log

# control logic in Icarus with the plant and the C bring-up
logic:
	$(PYTHON) benches/logic.py --run build/run/logic | tee build/run/logic.log

# the mask search of production test at tt, ten mismatch seeds
select: extracted
	mkdir -p build/run
	$(PYTHON) benches/select_masks.py --corner tt --run build/run/select --jobs 6 | tee build/run/select.log

# the logic through the stock OpenROAD flow, and doc/flow_layout.png of the routed block
flow:
	mkdir -p build
	bash flow/run.sh --png | tee build/flow.log

firmware:
	mkdir -p build/fw
	gcc -std=c99 -O2 -Wall -Wextra -Werror -shared -fPIC -o build/fw/libpll_bringup.so fw/pll_bringup.c

# the logic bench's band map, from the blocks design run at tt
band-map:
	$(PYTHON) model/band_map.py build/run/blocks-tt.log --out model/band_map_tt.json

# the logic bench's drift and pushing of a fixed code, from the core design run at tt
core-drift:
	$(PYTHON) model/core_drift.py build/run/core-tt.log --corner tt --out model/core_drift.json

# tuning curves and phase noise by source from the blocks runs of the three corners, and the core's layout
plots: gds
	$(PYTHON) doc/plot_blocks.py $(addprefix build/run/blocks/,$(CORNERS))
	$(PYTHON) doc/plot_lock.py doc/lock_transient.png build/run/loop/tt tt
	$(PYTHON_EXE) doc/plot_layout.py build/gds/vco_core.gds doc/layout.png

# oscillator checks on the extracted core: peaks at fast_cold over every code and vtune, the start-up
# loop gain at slow_hot in every band with vtune held at vmid, as during the band search, and the
# start-up time from vco_en at fast_cold and slow_hot, and the supply current at tt
EXTRACTED_CORE = sed -e 's/^\.param first_code=0 extracted=0/.param first_code=0 extracted=1/' \
	-e 's|^\.include cells/vco_core\.sp$$|.include $(CURDIR)/build/extracted/vco_core_sim.spice|' benches/vco_core.sp
BANDS = 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
osc-check: extracted
	rm -rf build/run/osc && mkdir -p build/run/osc
	$(EXTRACTED_CORE) | sed 's/^\.param freq=.*/.param freq=1 table=1 kvco=0 gain=0 startup=0 push=0/' > build/run/osc/table.sp
	benches/run_deck.sh build/run/osc/table.sp fast_cold build/run/osc/fast_cold | grep -E '^(vpk|amp_b0_)'
	for band in $(BANDS); do \
	  $(EXTRACTED_CORE) | sed -e "s/^\.param band=7 vtune=0.6/.param band=$$band vtune=0.57/" \
	    -e 's/^\.param freq=.*/.param freq=0 table=0 kvco=0 gain=1 startup=0 push=0/' > build/run/osc/gain_$$band.sp; \
	  printf 'band %2d: ' $$band; benches/run_deck.sh build/run/osc/gain_$$band.sp slow_hot build/run/osc/slow_hot_$$band | \
	    grep -E '^(loop_gain|f_small_ghz)' | tr '\n' ' '; echo; \
	done | tee build/run/osc/gain.log
	for corner in fast_cold slow_hot; do \
	  $(EXTRACTED_CORE) | sed -e 's/^\.param band=7 vtune=0.6/.param band=0 vtune=0.6/' \
	    -e 's/^\.param freq=.*/.param freq=0 table=0 kvco=0 gain=0 startup=1 push=0/' > build/run/osc/start_$$corner.sp; \
	  printf '%s: ' $$corner; benches/run_deck.sh build/run/osc/start_$$corner.sp $$corner build/run/osc/start_$$corner | \
	    grep -E '^(t_start_ns|amp_start_v|i_start_ma)' | tr '\n' ' '; echo; \
	done | tee build/run/osc/start.log
	$(EXTRACTED_CORE) | sed -e 's/^\.param band=7 vtune=0.6/.param band=6 vtune=0.6/' \
	  -e 's/^\.param freq=.*/.param freq=1 table=0 kvco=0 gain=0 startup=0 push=0/' > build/run/osc/power.sp
	benches/run_deck.sh build/run/osc/power.sp tt build/run/osc/power_tt | grep -E '^(f_b6|amp_b6|i_b6)' | tee build/run/osc/power.log

# drift of a fixed code from -40 to 105 C, on the extracted core
drift: extracted
	mkdir -p build
	$(PYTHON) benches/drift.py --band 8 | tee build/drift.log

# each block's own design deck at one corner
DECKS = bias pfd cp lpf vco_core div2_cml cml2cmos div16_tspc div2_clk vtune_mon
decks:
	@for deck in $(DECKS); do echo "== $$deck"; benches/run_deck.sh benches/$$deck.sp $(CORNER) || exit 1; done

# each block's deck at the two crossings, run by hand outside CI, two decks at once with make -j2;
# a deck that fails to run is recorded in its folder's status and the others go on
# ngspice carries on through the control section after an aborted analysis, so an abort in the log
# fails the deck as well
CROSSINGS = slow_cold fast_hot
CROSSING_RUNS = $(foreach corner,$(CROSSINGS),$(addprefix crossings/$(corner)/,$(DECKS)))
.PHONY: $(CROSSING_RUNS)

crossings: $(CROSSING_RUNS)
	@failed=0; for run in $(CROSSING_RUNS); do \
	  status=$$(cat build/run/$$run/status 2>/dev/null || echo missing); \
	  printf '%-34s exit %-7s cpu %s s\n' $$run $$status "$$(cat build/run/$$run/cpu_s 2>/dev/null)"; \
	  test "$$status" = 0 || failed=1; \
	done; test $$failed -eq 0

$(CROSSING_RUNS): crossings/%:
	@run=$(CURDIR)/build/run/crossings/$*; rm -rf $$run; mkdir -p $$run; status=0; \
	/usr/bin/time -f '%U %S' -o $$run/time.txt benches/run_deck.sh benches/$(*F).sp $(*D) $$run \
	  > $$run/figures.log 2> $$run/errors.log || status=$$?; \
	if [ $$status = 0 ] && grep -qE 'simulation\(s\) aborted|[Tt]imestep too small' $$run/run.log; then status=aborted; fi; \
	echo $$status > $$run/status; \
	awk 'END { print $$1 + $$2 }' $$run/time.txt > $$run/cpu_s; \
	echo "$(*D) $(*F): exit $$status, $$(grep -c ' = ' $$run/figures.log || true) figures"

# cost of the longest run: 20 ns of the whole deck at slow_hot
cost-slow-hot:
	$(PYTHON) benches/loop.py --path two-run --corner slow_hot --cost-ns 20 --run build/run/loop_cost/slow_hot

clean:
	rm -rf build
