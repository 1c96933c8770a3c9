# blue-tank

PYTHON ?= python3
CONFIG := signoff/pll.toml

.PHONY: all setup tools main test unit signoff pending cpu rtl-test crossings clean

all: main

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

tools:
	@for tool in ngspice iverilog vvp signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "missing kit: PDK_ROOT/ihp-sg13g2"; exit 1; }

# Lock the whole loop on transistors at tt and plot the lock transient
main: setup tools
	$(PYTHON) -m bluetank.loop_tt --plot doc/plots/lock_tt.png

unit: tools
	$(PYTHON) -m pytest -q tests

# Sign-off, then the CPU time of every bench run whatever the verdict
signoff: tools
	@echo "cores: $$(nproc)"
	@status=0; signoff run $(CONFIG) || status=$$?; \
	  $(PYTHON) -m bluetank.cpu_report build/signoff/pll || status=1; \
	  exit $$status

cpu:
	$(PYTHON) -m bluetank.cpu_report build/signoff/pll

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Unit tests first, then the whole sign-off; the pending list is printed either way
test: setup unit
	@$(MAKE) --no-print-directory pending
	@$(MAKE) --no-print-directory signoff

# Each block's shortest bench at the crossing corners, outside CI; results go to doc/crossings.md
crossings: setup tools
	$(PYTHON) -m bluetank.crossings

rtl-test: tools
	$(PYTHON) -m pytest -q tests/test_rtl.py

clean:
	rm -rf build
