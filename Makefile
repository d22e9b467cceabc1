# ==============================================================================
# Makefile    lane, tests and design runs of hurdlerx
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/hurdlerx.toml
JOBS    ?= 4

.PHONY: lane test signoff headroom channel crossed estimate layout layout-png flow flow-png clean

# signoff keeps a bench's output in its log, so the log is followed on the
# terminal while the lane runs, for its progress lines
LANE_LOG := build/signoff/hurdlerx.sim.lane/spec/lane/tt/command.log

lane: layout
	@rm -f $(LANE_LOG)
	@signoff sim $(CONFIG) lane --corner tt & job=$$!; \
	  tail --pid=$$job -n +1 -F $(LANE_LOG) 2>/dev/null & follower=$$!; \
	  wait $$job; status=$$?; wait $$follower; \
	  echo "lane: figures and logs in $(dir $(LANE_LOG)), signoff sim exited with $$status"; \
	  exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(CONFIG) -j $(shell nproc)

headroom:
	$(PYTHON) -m hurdlerx.headroom --corner slow_cold fast

channel:
	$(PYTHON) -m hurdlerx.channel

# block benches at the crossed corners, table into doc/corners.rst
crossed:
	$(PYTHON) -m hurdlerx.crossed -j $(JOBS) --doc

# small-signal eye of every CTLE code from the characterisation's AC runs
CORNER ?= slow
estimate:
	$(PYTHON) -m hurdlerx.ctle_estimate --corner $(CORNER)

# drawn HF stage: Magic writes the GDS (and .mag) into build/layout only
MAGICRC        := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout: build/layout/ctle_hf.gds

# The folder is emptied first, because Magic would load an old ctle_hf.mag.
# Magic leaves nSD and EXTBlock out of rhigh, so KLayout adds them after it.
build/layout/ctle_hf.gds: layout/ctle_hf.tcl layout/rhigh_layers.py
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ctle_hf.tcl </dev/null >magic.log 2>&1
	test -s $@ || { tail -n 20 build/layout/magic.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/rhigh_layers.py $@ || { rm -f $@; exit 1; }

layout-png: build/layout/ctle_hf.gds
	$(KLAYOUT_PYTHON) layout/plot_layout.py $< doc/ctle_hf_layout.png

# training logic through the ORFS flow into build/flow, figures on the terminal;
# the plot shows Metal4, Metal5, TopMetal1 and TopMetal2 (GDS 50, 67, 126, 134)
FLOW_GDS := build/flow/results/ihp-sg13g2/hurdlerx_logic/base/6_final.gds

flow:
	bash flow/run.sh

flow-png:
	test -f $(FLOW_GDS) || { echo "run make flow first"; exit 1; }
	$(KLAYOUT_PYTHON) layout/plot_layout.py $(FLOW_GDS) doc/logic_routed.png --routed \
		--width 640 --height 680 --layers 50 67 126 134 --size-limit 150000

clean:
	rm -rf build .pytest_cache
