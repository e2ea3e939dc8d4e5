PYTHON ?= python3
CELLS := guard_ring mirror
CONFIGS := primitives stimulator

.PHONY: all layouts check check-layout test signoff pending clean

all: layouts

# every layout is drawn again on each call, because a fault patch in a copied
# tree can leave its sources older than the layouts built before it
layouts:
	$(PYTHON) -m bazaarcells.build $(CELLS)

check-layout: layouts
	$(PYTHON) -m bazaarcells.checks.layout build/gds/mirror.gds
	$(PYTHON) -m bazaarcells.checks.layout --ring-only build/gds/guard_ring.gds

test: layouts
	$(PYTHON) -m pytest -q

signoff: layouts
	@status=0; for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

pending:
	@echo "open items (signoff/pending):"; cat signoff/pending

check: layouts
	@status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory check-layout || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
