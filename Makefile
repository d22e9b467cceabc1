# ==============================================================================
# Makefile    lane, tests and design runs of hurdlerx
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/hurdlerx.toml
JOBS    ?= 4

.PHONY: lane test signoff headroom channel crossed clean

lane:
	signoff sim $(CONFIG) lane --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG) -j 8

headroom:
	$(PYTHON) -m hurdlerx.headroom --corner slow_cold fast

channel:
	$(PYTHON) -m hurdlerx.channel

# block benches at the crossed corners, table into doc/corners.rst
crossed:
	$(PYTHON) -m hurdlerx.crossed -j $(JOBS) --doc

clean:
	rm -rf build .pytest_cache
