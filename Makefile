PYTHON ?= python3
CONFIGS := primitives stimulator variants

.PHONY: all install layouts fit check check-layout check-sizing test signoff pending clean

all: layouts fit

# the package, klayout and pytest are installed on first use; -I keeps the
# project's root off the path, so only an installed package is found
install:
	@$(PYTHON) -I -c "import bazaarcells, klayout.db, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore --no-cache-dir -e ".[test]"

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
	$(PYTHON) -m bazaarcells.checks.charge
	$(PYTHON) -m bazaarcells.checks.stack

check-layout: layouts
	@status=0; \
	$(PYTHON) -m bazaarcells.checks.layout build/gds/mirror.gds build/gds/variants/mirror_*.gds || status=1; \
	$(PYTHON) -m bazaarcells.checks.layout build/gds/diff_pair.gds build/gds/variants/diff_pair_*.gds || status=1; \
	$(PYTHON) -m bazaarcells.checks.layout --ring-only build/gds/guard_ring.gds build/gds/variants/guard_ring_*.gds || status=1; \
	$(PYTHON) -m bazaarcells.checks.layout --array build/gds/binary_array.gds build/gds/variants/binary_array_*.gds || status=1; \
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
