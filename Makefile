# ------------------------------------------------------------------------------
# Makefile    build, tests and sign-off of the transmit PLL
# ------------------------------------------------------------------------------

PYTHON ?= python3
CONFIG := signoff/pll.toml
DRAWN  := signoff/div2_first.toml

.PHONY: all build layout test pytest signoff pending loop loop-whole kvco plots clean vco-table logic logic-synth flow crossings trim-table drift phase-noise-plot

all: build

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

include model/models.mk

build: models layout

# drawn blocks, build/gds/*.gds and their pictures in doc/plots
layout:
	$(PYTHON_EXE) layout/div2_first.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# The tests and both configurations run whole, and the run fails if any of
# them does. The tests and the drawn block's run go beside the PLL's run,
# whose spec check is bound by the CPU time of its benches, so they add
# little to it. Their logs are printed after it.
test: build
	@mkdir -p build/test
	status=0; \
	$(PYTHON) -m pytest -q tests model > build/test/pytest.log 2>&1 & tests=$$!; \
	signoff run $(DRAWN) > build/test/drawn.log 2>&1 & drawn=$$!; \
	signoff run $(CONFIG) || status=1; \
	wait $$drawn || status=1; echo "---- $(DRAWN) ----"; cat build/test/drawn.log; \
	wait $$tests || status=1; echo "---- pytest ----"; cat build/test/pytest.log; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests model

signoff: build
	signoff run $(DRAWN) && signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Main job: the transistor loop at the typical corner
# ------------------------------------------------------------------------------

loop: build
	signoff sim $(CONFIG) loop --corner typ
	mkdir -p doc/plots
	$(PYTHON) benches/plot_loop.py build/signoff/pll.sim.loop/spec/loop/typ/loop.txt doc/plots/lock_typ.png

# ------------------------------------------------------------------------------
# Whole transistor loop outside CI
# ------------------------------------------------------------------------------

# The whole loop at one corner, fast unless CORNER is given (about 35 min at
# fast), without the model's part. signoff runs it as the one bench of a
# configuration in build/ that includes signoff/pll.toml, so the run gets the
# corner's header and netlist. The log is printed whether the run passes or not.
CORNER     ?= fast
LOOP_CELLS := "bias", "vco", "coil", "out_buffer", "div2_first", "div2_hbt", "cml_to_cmos", \
              "div2_cmos", "div4_cmos", "pfd", "charge_pump", "loop_filter", "level_shift"

loop-whole: build
	@mkdir -p build/loop_whole
	printf '%s\n' 'include = "signoff/pll.toml"' '[[bench]]' 'name = "loop_whole"' \
	    'command = "python3 benches/loop.py"' 'cell = [$(LOOP_CELLS)]' 'minutes = 90' > build/loop_whole/loop_whole.toml
	@status=0; \
	signoff sim -j 1 build/loop_whole/loop_whole.toml loop_whole --corner $(CORNER) \
	    --out build/loop_whole/$(CORNER) || status=$$?; \
	cat build/loop_whole/$(CORNER)/spec/loop_whole/$(CORNER)/command.log; exit $$status

# ------------------------------------------------------------------------------
# Oscillator gain flatness outside CI
# ------------------------------------------------------------------------------

# Kvco over vctrl 0.9 to 1.5 V on one band at one corner (about 2 min), band 8
# and typ unless KVCO_BAND and KVCO_CORNER are given. The band is written into
# a copy of the deck, because signoff passes no parameter to a deck bench.
KVCO_BAND   ?= 8
KVCO_CORNER ?= typ
KVCO_DIR    := build/kvco/band$(KVCO_BAND)

kvco: layout
	@mkdir -p $(KVCO_DIR)
	sed 's/^\.param band=8$$/.param band=$(KVCO_BAND)/' benches/kvco.sp > $(KVCO_DIR)/kvco.sp
	printf '%s\n' 'include = "signoff/pll.toml"' '[[bench]]' 'name = "kvco"' \
	    'deck = "$(KVCO_DIR)/kvco.sp"' 'minutes = 20' > $(KVCO_DIR)/kvco.toml
	@status=0; \
	signoff sim -j 1 $(KVCO_DIR)/kvco.toml kvco --corner $(KVCO_CORNER) \
	    --out $(KVCO_DIR)/$(KVCO_CORNER) || status=$$?; \
	grep -h -e '^band' -e '^kvco' -e '^error' -e '_mhz\|_pct\|_ghz' $(KVCO_DIR)/$(KVCO_CORNER)/spec/kvco/$(KVCO_CORNER)/*.log; \
	exit $$status

# ------------------------------------------------------------------------------
# Control logic
# ------------------------------------------------------------------------------

# oscillator table of the logic testbench, from vco_bands at typ (about 10 min)
vco-table:
	$(PYTHON) tb/make_vco_table.py

logic:
	$(PYTHON) tb/logic_bench.py build/logic

logic-synth:
	@mkdir -p build/logic
	yosys -l build/logic/synth.log -p "read_slang rtl/*.sv; hierarchy -top pll_logic; \
	    synth -top pll_logic; check -assert; stat"

# The stock OpenROAD flow on rtl/ in build/flow (about 5 min on one core), then
# the final timing at both corners. doc/plots/logic_routed.png is generated
# here from the final GDS by flow/routed_image.py.
flow:
	$(PYTHON) flow/logic_flow.py build/flow --image doc/plots/logic_routed.png

# ------------------------------------------------------------------------------
# Crossings of the ranges, outside CI
# ------------------------------------------------------------------------------

CROSSINGS        := slow_cold fast_hot fast_slow_passives slow_fast_passives
CROSSING_BENCHES := bias level_shift div2_cmos div4_cmos cml_to_cmos vco_bands div2 \
                    pfd_cp hold phase_monitor

# One corner a call, because signoff sim stops a call of several corners
# whose vdd differ when the deck never reads {vdd} (the 1.2 V blocks). Every
# bench runs even after a miss, and the target fails at the end if any did.
crossings:
	@status=0; \
	for corner in $(CROSSINGS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        signoff sim -j 1 sweeps/crossings.toml $$bench --corner $$corner \
	            --out build/crossings/$$bench.$$corner || status=1; \
	    done; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Loop model
# ------------------------------------------------------------------------------

# pump trim table from the loop model's lock points at typ, slow and fast (about 20 min)
trim-table:
	$(PYTHON) model/trim_table.py

# bandwidth and phase margin with the band and trim of a cold start held at
# the other end of -40 to 125 C, at ff and ss (sweeps/drift.toml)
DRIFT_WORKERS ?= 2

drift: build
	DAYSTAR_WORKERS=$(DRIFT_WORKERS) signoff run sweeps/drift.toml

# ------------------------------------------------------------------------------
# Random-jitter estimate
# ------------------------------------------------------------------------------

# Phase noise by source at one corner, typ unless NOISE_CORNER is given
# (about 5 min). signoff runs the estimate as the one bench of a
# configuration in build/ that includes signoff/pll.toml, so the run gets the
# corner's header and netlist.
NOISE_CORNER ?= typ
NOISE_CELLS  := "bias", "vco", "coil", "out_buffer", "div2_first", "div2_hbt", "cml_to_cmos", \
                "div2_cmos", "div4_cmos", "pfd", "charge_pump", "loop_filter", "level_shift"

phase-noise-plot:
	@mkdir -p build/noise doc/plots
	printf '%s\n' 'include = "signoff/pll.toml"' '[[bench]]' 'name = "phase_noise"' \
	    'command = "python3 model/noise.py --plot $$SIGNOFF_DIR/phase_noise.png"' \
	    'cell = [$(NOISE_CELLS)]' > build/noise/phase_noise.toml
	signoff sim -j 1 build/noise/phase_noise.toml phase_noise --corner $(NOISE_CORNER) --out build/noise/$(NOISE_CORNER)
	cat build/noise/$(NOISE_CORNER)/spec/phase_noise/$(NOISE_CORNER)/command.log
	cp build/noise/$(NOISE_CORNER)/spec/phase_noise/$(NOISE_CORNER)/phase_noise.png doc/plots/phase_noise_$(NOISE_CORNER).png

clean:
	rm -rf build
