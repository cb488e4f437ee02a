# ------------------------------------------------------------------------------
# Makefile    build, tests and sign-off of the transmit PLL
# ------------------------------------------------------------------------------

PYTHON ?= python3
CONFIG := signoff/pll.toml

.PHONY: all build test pytest signoff pending loop plots clean

all: build

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

include models/models.mk

build: models

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: build pytest
	signoff run $(CONFIG); status=$$?; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests models

signoff: build
	signoff run $(CONFIG)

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

clean:
	rm -rf build
