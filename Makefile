# ============================================================================
# Makefile    HOLIS build, characterization and checks
# ============================================================================

CONFIGS := $(filter-out %.limits.toml %.corners.toml,$(wildcard signoff/*.toml))
BENCHES := transfer ac step noise offset range loop buffer_loop power supply standby peaking model bias core_open feedback_switch
CORNER  ?= tt
PYTHON  ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
JOBS    ?= 4

CROSSING_CONFIG  := crossings/holis_crossings.toml
CROSSING_CORNERS := ss_hot_low_passives ss_cold_low_passives
CROSSING_BENCHES := transfer ac step noise range loop buffer_loop bias core_open feedback_switch supply standby peaking
SIGNOFF_CORNERS  := tt ss_hot ss_cold ff_cold ff_hot

.PHONY: all gds lef top-wiring model layout-png layout-caps characterize plots records crossings enable-toggle sense-cap transimpedance headroom offset-breakdown chop-ripple chop-crossings test check clean

all: gds model characterize

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
DRAWN   := holis_core holis_feedback holis_buffer holis_bias
MACRO   := holis_top
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
WIRING  := build/wiring/holis_top_wiring.spice

gds: $(DRAWN:%=build/gds/%.gds) build/gds/$(MACRO).gds

build/gds/%.gds: layout/%.py layout/draw.py
	$(LAYOUT_PYTHON) $< $@

build/gds/$(MACRO).gds: $(DRAWN:%=build/gds/%.gds)

# LEF abstract of the macro, never committed
lef: build/lef/$(MACRO).lef

build/lef/$(MACRO).lef: build/gds/$(MACRO).gds layout/lef.tcl
	@mkdir -p build/lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl $(MACRO) $< $@ > build/lef/$(MACRO).log 2>&1 \
	  || { cat build/lef/$(MACRO).log; exit 1; }
	@grep -q "^MACRO $(MACRO)" $@ || { cat build/lef/$(MACRO).log; echo "lef: no macro in $@" >&2; exit 1; }

# Top-level wiring: the extracted macro less its four extracted leaves.
# The committed benches/holis_top_wiring.spice is a copy of $(WIRING), and
# signoff/holis_top.toml holds the two equal.
$(WIRING): gds layout/top_wiring.py layout/net_caps.py circuits/$(MACRO).spice
	@mkdir -p build/wiring
	@for cell in $(DRAWN) $(MACRO); do \
	  signoff extract signoff/$$cell.toml $$cell > build/extract.$$cell.log 2>&1 \
	    || { cat build/extract.$$cell.log; exit 1; }; \
	done
	$(PYTHON) layout/top_wiring.py circuits/$(MACRO).spice build/extracted/$(MACRO).spice \
	  $(DRAWN:%=build/extracted/%.spice) $@

top-wiring: $(WIRING)
	cp $(WIRING) benches/holis_top_wiring.spice

# The pictures are committed, so this target is run by hand after a change.
layout-png: gds
	@for cell in $(DRAWN) $(MACRO); do \
	  $(LAYOUT_PYTHON) layout/render.py build/gds/$$cell.gds doc/$${cell}_layout.png layout/$$cell.py || exit 1; \
	done

# wiring capacitance of each extracted block and of the macro's top level
# against the plan's limits
layout-caps: $(WIRING)
	@for cell in $(DRAWN); do \
	  echo "== $$cell"; \
	  $(PYTHON) layout/net_caps.py $$cell build/extracted/$$cell.spice || exit 1; \
	done
	@echo "== $(MACRO), top-level wiring"
	@$(PYTHON) layout/top_wiring.py --report circuits/$(MACRO).spice build/extracted/$(MACRO).spice \
	  $(DRAWN:%=build/extracted/%.spice)

# ----------------------------------------------------------------------------
# Verilog-A model
# ----------------------------------------------------------------------------
model: build/holis.osdi

build/holis.osdi: model/holis.va
	@mkdir -p build
	openvaf $< -o $@

# ----------------------------------------------------------------------------
# Typical-corner characterization
# ----------------------------------------------------------------------------
# Each bench prints its figures, and the row tables of the runs are joined
# into build/characterize.md.
characterize: gds model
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
# Datasheet curves
# ----------------------------------------------------------------------------
# The pictures in doc/ are committed, so this target is run by hand after a
# change. Each run uses one core (-j 1) to leave the rest of the machine free.
# plots.py captions each curve from PLOTS_CONFIG and the cells of its run.
PLOTS_CONFIG := signoff/holis.toml

plots: gds model
	@rm -rf build/plots && mkdir -p build/plots
	@for bench in ac noise step range offset supply; do \
	  signoff sim $(PLOTS_CONFIG) $$bench --corner tt -j 1 --out build/plots/$$bench \
	    > build/plots/$$bench.log 2>&1; \
	  head -1 build/plots/$$bench.log; \
	done
	$(PYTHON) doc/plots.py build/plots doc $(PLOTS_CONFIG)

# ----------------------------------------------------------------------------
# Model records
# ----------------------------------------------------------------------------
# doc/records.rst and doc/noise_spectrum.png are committed, so this target is
# run by hand after a change to the model or its fit. The records read the
# card of this fit run alone, and records.py fails when the run leaves none.
records: gds model
	@rm -rf build/records && mkdir -p build/records
	@signoff sim signoff/holis.toml model --corner tt -j 1 --out build/records/fit \
	  > build/records/fit.log 2>&1; head -1 build/records/fit.log
	$(PYTHON) records/records.py build/records doc

# ----------------------------------------------------------------------------
# Crossing corners, outside CI
# ----------------------------------------------------------------------------
# Each run gets its own folder, so runs of one bench can go in parallel. The
# transimpedance rows hold at tt alone and read as missed here, so a run fails
# this target only when it prints no figures.
crossings: gds model
	@rm -rf build/crossings && mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; done | \
	  xargs -P $(JOBS) -n 2 sh -c 'signoff sim $(CROSSING_CONFIG) $$0 --corner $$1 --out build/signoff/crossing.$$0.$$1 \
	    > build/crossings/$$0.$$1.log 2>&1; head -1 build/crossings/$$0.$$1.log | grep -q "^$$0 $$1: [a-z_0-9]*=" \
	    || echo "$$0 $$1: no figures" >> build/crossings/failed'
	@cat build/crossings/*.log | grep -v '^Not a sign-off' | tee build/crossings/summary.txt
	@test ! -f build/crossings/failed || { cat build/crossings/failed; exit 1; }

# EN toggled at full scale in both ranges and with a range change, at the
# sign-off corners. The figures are recorded, not judged.
enable-toggle: gds model
	@rm -rf build/enable_toggle && mkdir -p build/enable_toggle
	@for corner in $(SIGNOFF_CORNERS); do echo $$corner; done | \
	  xargs -P $(JOBS) -n 1 sh -c 'signoff sim $(CROSSING_CONFIG) enable_toggle --corner $$0 \
	    --out build/signoff/toggle.$$0 > build/enable_toggle/$$0.log 2>&1; \
	    head -1 build/enable_toggle/$$0.log | grep -q "^enable_toggle $$0: [a-z_0-9]*=" \
	    || echo "enable_toggle $$0: no figures" >> build/enable_toggle/failed'
	@cat build/enable_toggle/*.log | grep '^enable_toggle' | tee build/enable_toggle/summary.txt
	@test ! -f build/enable_toggle/failed || { cat build/enable_toggle/failed; exit 1; }

# ----------------------------------------------------------------------------
# Sense-node capacitance, outside CI
# ----------------------------------------------------------------------------
# Half-scale steps over a grid of 0.5 pF to 20 pF on IIN at the sign-off
# corners, 36 transients a corner. Each corner's post prints both ends of
# the unbroken range around 3 pF in which both ranges overshoot by 10 % or
# less and settle to a ripple of 1 % of the step or less, and fails when
# 3 pF itself does not. The ends are read from each post's log, because
# signoff shortens a long line of figures. They are recorded, not judged.
# With JOBS=2 the target takes about 14 minutes.
SENSE_FIGURES := smallest_pf largest_pf smallest_high_pf largest_high_pf smallest_low_pf largest_low_pf

sense-cap: gds model
	@rm -rf build/sense_cap && mkdir -p build/sense_cap
	@for corner in $(SIGNOFF_CORNERS); do echo $$corner; done | \
	  xargs -P $(JOBS) -n 1 sh -c 'signoff sim signoff/holis.toml sense_cap --corner $$0 -j 1 \
	    --out build/signoff/sense_cap.$$0 > build/sense_cap/$$0.log 2>&1; \
	    head -1 build/sense_cap/$$0.log | grep -q "^sense_cap $$0: [a-z_0-9]*=" \
	    || { echo "sense_cap $$0: no figures"; head -3 build/sense_cap/$$0.log; } >> build/sense_cap/failed'
	@test ! -f build/sense_cap/failed || { cat build/sense_cap/failed; exit 1; }
	@for corner in $(SIGNOFF_CORNERS); do \
	  printf '%s' $$corner; \
	  for figure in $(SENSE_FIGURES); do \
	    value=$$(sed -n "s/^$$figure = //p" build/signoff/sense_cap.$$corner/spec/sense_cap/$$corner/post.log); \
	    test -n "$$value" || { echo " $$figure missing" >&2; exit 1; }; \
	    printf ' %s=%s' $$figure $$value; \
	  done; echo; \
	done > build/sense_cap/summary.txt
	@cat build/sense_cap/summary.txt
	@awk '{ for (i = 2; i <= NF; i++) { split($$i, pair, "="); value[pair[1]] = pair[2] + 0 } \
	        corner[NR] = $$1; smallest[NR] = value["smallest_pf"]; largest[NR] = value["largest_pf"]; \
	        if (NR == 1 || smallest[NR] > low) low = smallest[NR]; \
	        if (NR == 1 || largest[NR] < high) high = largest[NR] } \
	      END { if (NR != $(words $(SIGNOFF_CORNERS))) exit 1; \
	            for (i = 1; i <= NR; i++) { \
	              if (smallest[i] == low) low_at = low_at " " corner[i]; \
	              if (largest[i] == high) high_at = high_at " " corner[i] } \
	            printf "every corner, both ranges: %g pF (set at%s) to %g pF (set at%s)\n", low, low_at, high, high_at }' \
	  build/sense_cap/summary.txt > build/sense_cap/bounds.txt
	@cat build/sense_cap/bounds.txt | tee -a build/sense_cap/summary.txt

# ----------------------------------------------------------------------------
# Transimpedance at the corners and against temperature, outside CI
# ----------------------------------------------------------------------------
# The transfer bench at the sign-off corners, and at tt from -40 C to 125 C
# with --at temp, one output folder a run. The figures are recorded, not
# judged, and doc/transimpedance_temperature.png is committed. With JOBS=2
# the target takes about 10 minutes.
TEMPERATURES := -40 -20 0 27 50 75 100 125

transimpedance: gds model
	@rm -rf build/transimpedance && mkdir -p build/transimpedance/runs
	@{ for corner in $(SIGNOFF_CORNERS); do echo corner_$$corner --corner $$corner; done; \
	   for temp in $(TEMPERATURES); do echo temp_$$temp --corner tt --at temp=$$temp; done; } | \
	  xargs -P $(JOBS) -L 1 sh -c 'signoff sim signoff/holis.toml transfer "$$@" -j 1 \
	    --out build/transimpedance/runs/$$0 > build/transimpedance/$$0.log 2>&1; \
	    head -1 build/transimpedance/$$0.log | grep -q "^transfer [a-z_]*[ a-z0-9=.-]*: [a-z_0-9]*=" \
	    || { echo "transfer $$0: no figures"; head -3 build/transimpedance/$$0.log; } >> build/transimpedance/failed'
	@test ! -f build/transimpedance/failed || { cat build/transimpedance/failed; exit 1; }
	$(PYTHON) doc/transimpedance.py build/transimpedance/runs doc build/transimpedance/table.txt signoff/holis.toml

# ----------------------------------------------------------------------------
# Output-device headroom, outside CI
# ----------------------------------------------------------------------------
# Both benches read devices by name, which extraction renumbers, so they run
# on the schematics. The figures are recorded, not judged.
headroom: model
	@rm -rf build/headroom && mkdir -p build/headroom
	@for corner in $(SIGNOFF_CORNERS); do for bench in core_open buffer_headroom; do echo $$bench $$corner; done; done | \
	  xargs -P $(JOBS) -n 2 sh -c 'signoff sim signoff/holis.toml $$0 --corner $$1 --schematic \
	    --out build/signoff/headroom.$$0.$$1 > build/headroom/$$0.$$1.log 2>&1; \
	    head -1 build/headroom/$$0.$$1.log | grep -q "^$$0 $$1: [a-z_0-9]*=" \
	    || echo "$$0 $$1: no figures" >> build/headroom/failed'
	@cat build/headroom/*.log | grep -e '^core_open' -e '^buffer_headroom' | tee build/headroom/summary.txt
	@test ! -f build/headroom/failed || { cat build/headroom/failed; exit 1; }

# ----------------------------------------------------------------------------
# Offset breakdown, outside CI
# ----------------------------------------------------------------------------
# OUT's shift for a 1 mV gate offset of each matched device, weighed by the
# kit's sigma, at the sign-off corners. The bench reads devices by name, so
# it runs on the schematics. The tables are recorded, not judged.
offset-breakdown: model
	@rm -rf build/offset_breakdown && mkdir -p build/offset_breakdown
	@for corner in $(SIGNOFF_CORNERS); do echo $$corner; done | \
	  xargs -P $(JOBS) -n 1 sh -c 'signoff sim signoff/holis.toml offset_breakdown --corner $$0 --schematic -j 1 \
	    --out build/signoff/breakdown.$$0 > build/offset_breakdown/$$0.log 2>&1; \
	    head -1 build/offset_breakdown/$$0.log | grep -q "^offset_breakdown $$0: [a-z_0-9]*=" \
	    || echo "offset_breakdown $$0: no figures" >> build/offset_breakdown/failed'
	@test ! -f build/offset_breakdown/failed || { cat build/offset_breakdown/failed; exit 1; }
	@for corner in $(SIGNOFF_CORNERS); do \
	  echo "== $$corner"; cat build/signoff/breakdown.$$corner/spec/offset_breakdown/$$corner/breakdown_table.txt || exit 1; \
	done | tee build/offset_breakdown/summary.txt

# ----------------------------------------------------------------------------
# HOLIS-C crossing corners, outside CI
# ----------------------------------------------------------------------------
# The shortest bench of each new block of HOLIS-C at the four crossings.
CHOP_CROSSING_CONFIG  := crossings/holis_chop_crossings.toml
CHOP_CROSSING_CORNERS := ss_hot_low_passives ss_cold_low_passives ff_cold_high_passives ff_hot_high_passives
CHOP_CROSSING_BENCHES := chop_core_static chop_buffer_range chop_clock

chop-crossings: gds
	@rm -rf build/chop_crossings && mkdir -p build/chop_crossings
	@for corner in $(CHOP_CROSSING_CORNERS); do for bench in $(CHOP_CROSSING_BENCHES); do echo $$bench $$corner; done; done | \
	  xargs -P $(JOBS) -n 2 sh -c 'signoff sim $(CHOP_CROSSING_CONFIG) $$0 --corner $$1 -j 1 --out build/signoff/chop_crossing.$$0.$$1 \
	    > build/chop_crossings/$$0.$$1.log 2>&1; head -1 build/chop_crossings/$$0.$$1.log | grep -q "^$$0 $$1: [a-z_0-9]*=" \
	    || echo "$$0 $$1: no figures" >> build/chop_crossings/failed'
	@cat build/chop_crossings/*.log | grep -v '^Not a sign-off' | tee build/chop_crossings/summary.txt
	@test ! -f build/chop_crossings/failed || { cat build/chop_crossings/failed; exit 1; }

# ----------------------------------------------------------------------------
# HOLIS-C ripple, outside CI
# ----------------------------------------------------------------------------
# OUT over four chop periods at zero input and half scale, on the first of
# two fixed-seed mismatch samples at tt, because signoff takes no single
# sample. doc/chop_ripple.png is committed, so this target
# is run by hand after a change.
chop-ripple: gds
	@rm -rf build/chop_ripple && mkdir -p build/chop_ripple
	@signoff sim signoff/holis_chop.toml chop_ripple --corner tt --samples 2 -j 2 --out build/chop_ripple/run \
	  > build/chop_ripple/sim.log 2>&1; head -1 build/chop_ripple/sim.log
	$(PYTHON) doc/chop_ripple.py build/chop_ripple/run doc

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

check: test gds lef model $(WIRING)
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build spec
