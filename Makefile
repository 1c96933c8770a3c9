# blue-tank

PYTHON ?= python3
CONFIGS := signoff/pll.toml signoff/crossings.toml signoff/qdiv.toml
LAYOUT := build/layout/qdiv.gds

.PHONY: all setup tools layout layout-plot main test unit signoff pending cpu rtl-test crossings divider-start loop-corners floor flow clean

all: main

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

tools:
	@for tool in ngspice iverilog vvp signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "missing kit: PDK_ROOT/ihp-sg13g2"; exit 1; }

# Draw the quadrature divider, extract it with Magic, and merge each device's fingers into one
# instance for the loop and crossing configurations, which simulate that netlist
layout: setup tools
	$(PYTHON) layout/qdiv.py --out $(LAYOUT)
	signoff extract signoff/qdiv.toml qdiv
	$(PYTHON) layout/merge_fingers.py build/extracted/qdiv.spice build/layout/qdiv_merged.spice

layout-plot: layout
	$(PYTHON) layout/plot.py $(LAYOUT) doc/plots/qdiv_layout.png

# Lock the whole loop on transistors at tt and plot the lock transient
main: setup tools layout
	$(PYTHON) -m bluetank.loop_tt --plot doc/plots/lock_tt.png

unit: tools
	@start=$$(date +%s); status=0; $(PYTHON) -m pytest -q tests || status=$$?; \
	  echo "unit tests: $$(( $$(date +%s) - start )) s of wall time"; exit $$status

# Sign-off of the loop, the crossing corners and the drawn divider, then the CPU time of every
# bench run whatever the verdicts
signoff: tools layout
	@echo "cores: $$(nproc)"
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); signoff run $$config || status=1; \
	  echo "sign-off of $$config: $$(( $$(date +%s) - start )) s of wall time"; \
	done; \
	$(PYTHON) -m bluetank.cpu_report build/signoff/pll build/signoff/crossings build/signoff/qdiv --faults build/signoff/pll || status=1; \
	exit $$status

cpu:
	$(PYTHON) -m bluetank.cpu_report build/signoff/pll build/signoff/crossings build/signoff/qdiv --faults build/signoff/pll

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Unit tests first, then the whole sign-off; the pending list is printed either way
test: setup unit
	@$(MAKE) --no-print-directory pending
	@$(MAKE) --no-print-directory signoff

# Each block's shortest bench at the passive crossings, outside CI, recorded in doc/crossings.md.
# The slow-cold and fast-hot crossings run in CI from signoff/crossings.toml.
crossings: setup tools layout
	$(PYTHON) -m bluetank.crossings

# The divider's start from balance just beyond the target +-1% of each band, at every corner and
# crossing, outside CI, recorded in doc/divider_start.md
divider-start: setup tools layout
	$(PYTHON) -m bluetank.divider_start --jobs $$(nproc)

# The corner loop bench at every corner and mode, as sign-off runs it; logs go to build/loop_corners.
# Every corner and mode runs, and the target fails at the end if any of them failed.
loop-corners: setup tools layout
	@mkdir -p build/loop_corners
	@failed=""; for corner in tt ss ff; do for ndiv in 32 24; do \
	  echo "loop bench at $$corner, ndiv $$ndiv"; \
	  if $(PYTHON) -m bluetank.corner loop --corner $$corner --ndiv $$ndiv \
	    --workdir build/loop_corners/$${corner}_$$ndiv > build/loop_corners/$${corner}_$$ndiv.log 2>&1; \
	  then echo "  done"; else echo "  failed, see build/loop_corners/$${corner}_$$ndiv.log"; \
	    failed="$$failed $${corner}_$$ndiv"; fi; \
	done; done; \
	if [ -n "$$failed" ]; then echo "loop bench failed at$$failed"; exit 1; fi

# Numerical frequency floor of the loop deck with the codes held
floor: tools layout
	$(PYTHON) -m bluetank.loop_tt --floor

rtl-test: tools
	$(PYTHON) -m pytest -q tests/test_rtl.py

# The control logic through the stock OpenROAD flow on NUM_CORES threads (4 unless set), with its
# figures at each corner, in build/flow
flow:
	flow/run.sh

clean:
	rm -rf build
