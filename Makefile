PYTHON ?= python3
CONFIGS := primitives stimulator variants reference

# every target runs the project's own virtual environment in .venv, made from
# PYTHON. An install into PYTHON itself would let a make in a second clone
# re-point that interpreter's bazaarcells at the second clone.
override BASE_PYTHON := $(PYTHON)
override PYTHON := .venv/bin/python

.PHONY: all install layouts fit check check-layout check-sizing test signoff pending clean

all: layouts fit

# the package and its dependencies are installed when klayout, psutil or
# pytest is missing. The package itself is not looked for, because every target
# runs it with -m from this tree. Sign-off plants each fault in a copy of the
# tree and gives the copy its own hard-linked .venv, whose editable install it
# points at the copy, so a copy installs nothing.
install: .venv/bin/python
	@$(PYTHON) -I -c "import klayout.db, psutil, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore --no-cache-dir -e ".[test]"

# a half-made environment (venv stops after its links when ensurepip is
# missing) is removed, so that the next call starts it afresh
.venv/bin/python:
	rm -rf .venv
	$(BASE_PYTHON) -m venv .venv || { rm -rf .venv; exit 1; }

# every layout is drawn again on each call, because a fault patch in a copied
# tree can leave its sources older than the layouts built before it
layouts: install
	$(PYTHON) -m bazaarcells.build
	$(PYTHON) -m bazaarcells.build --variants

# the subthreshold fit of sg13_hv_nmos at every corner, written to the
# committed table that the sizing code reads
fit: install
	$(PYTHON) -m bazaarcells.fit

check-sizing: fit
	$(PYTHON) -m bazaarcells.sizing
	$(PYTHON) -m bazaarcells.checks.charge
	$(PYTHON) -m bazaarcells.checks.stack

check-layout: layouts
	@status=0; \
	$(PYTHON) -m bazaarcells.checks.layout build/gds/mirror*.gds build/gds/variants/mirror_*.gds || status=1; \
	$(PYTHON) -m bazaarcells.checks.layout build/gds/diff_pair.gds build/gds/variants/diff_pair_*.gds || status=1; \
	$(PYTHON) -m bazaarcells.checks.layout --ring-only build/gds/guard_ring.gds build/gds/variants/guard_ring_*.gds || status=1; \
	$(PYTHON) -m bazaarcells.checks.layout --array build/gds/binary_array.gds build/gds/variants/binary_array_*.gds || status=1; \
	$(PYTHON) -m bazaarcells.checks.layout --caps build/gds/cap_array.gds build/gds/cap_ramp.gds build/gds/variants/cap_array_*.gds || status=1; \
	$(PYTHON) -m bazaarcells.checks.layout --ring-only build/gds/device_*.gds build/gds/variants/device_*.gds || status=1; \
	$(PYTHON) -m bazaarcells.checks.layout --resistor build/gds/resistor_*.gds build/gds/variants/resistor_*.gds || status=1; \
	$(PYTHON) -m bazaarcells.checks.layout --ring-only build/gds/reference.gds || status=1; \
	exit $$status

test: layouts fit
	$(PYTHON) -m pytest -q

signoff: layouts
	@status=0; for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

pending:
	@echo "open items (signoff/pending):"; cat signoff/pending

check: layouts fit
	@status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory check-layout || status=1; \
	$(MAKE) --no-print-directory check-sizing || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
