# ============================================================================
# Makefile    HOLIS build, characterization and checks
# ============================================================================

CONFIGS := $(filter-out %.limits.toml %.corners.toml,$(wildcard signoff/*.toml))
BENCHES := transfer ac step noise offset range loop buffer_loop power bias core_open feedback_switch
CORNER  ?= tt
PYTHON  ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
JOBS    ?= 4

CROSSING_CONFIG  := crossings/holis_crossings.toml
CROSSING_CORNERS := ss_hot_low_passives ss_cold_low_passives
CROSSING_BENCHES := transfer ac step noise range loop buffer_loop bias core_open feedback_switch

.PHONY: all gds layout-png layout-caps characterize crossings test check clean

all: gds characterize

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
gds: build/gds/holis_core.gds

build/gds/holis_core.gds: layout/holis_core.py
	$(LAYOUT_PYTHON) layout/holis_core.py $@

# The picture is committed, so this target is run by hand after a change.
layout-png: build/gds/holis_core.gds
	$(LAYOUT_PYTHON) layout/render.py $< doc/holis_core_layout.png

# wiring capacitance of the extracted core against the plan's budget
layout-caps: build/gds/holis_core.gds
	signoff extract signoff/holis_core.toml holis_core
	$(PYTHON) layout/net_caps.py build/extracted/holis_core.spice

# ----------------------------------------------------------------------------
# Typical-corner characterization
# ----------------------------------------------------------------------------
# Each bench prints its figures, and the row tables of the runs are joined
# into build/characterize.md.
characterize: gds
	@rm -rf build/characterize && mkdir -p build/characterize
	@for bench in $(BENCHES); do \
	  signoff sim signoff/holis.toml $$bench --corner $(CORNER) --out build/characterize/$$bench \
	    | grep -v -e '^Not a sign-off' -e '^row '; \
	  test -s build/characterize/$$bench/spec/table.md || { echo "$$bench: no table" >&2; exit 1; }; \
	done
	@{ head -2 build/characterize/transfer/spec/table.md; \
	   for bench in $(BENCHES); do tail -n +3 build/characterize/$$bench/spec/table.md; done; } > build/characterize.md
	@cat build/characterize.md

# ----------------------------------------------------------------------------
# Crossing corners, outside CI
# ----------------------------------------------------------------------------
# Each run gets its own folder, so runs of one bench can go in parallel. The
# transimpedance rows hold at tt alone and read as missed here, so a run fails
# this target only when it prints no figures.
crossings: gds
	@rm -rf build/crossings && mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; done | \
	  xargs -P $(JOBS) -n 2 sh -c 'signoff sim $(CROSSING_CONFIG) $$0 --corner $$1 --out build/signoff/crossing.$$0.$$1 \
	    > build/crossings/$$0.$$1.log 2>&1; head -1 build/crossings/$$0.$$1.log | grep -q "^$$0 $$1: [a-z_0-9]*=" \
	    || echo "$$0 $$1: no figures" >> build/crossings/failed'
	@cat build/crossings/*.log | grep -v '^Not a sign-off' | tee build/crossings/summary.txt
	@test ! -f build/crossings/failed || { cat build/crossings/failed; exit 1; }

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

check: test gds
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build spec
