LEAVES := lna_stage1 lna_stage2 lna_switch lna_driver lna_bias
NETLISTS := build/xschem/lna_core.spice build/xschem/lvs/lna_core.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := build/venv
BENCH ?= sparam
CORNER ?= tt

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all venv netlists layout layout-image latchup sim sparam plots signoff test check results crossing \
	bypass-sweep compression touchstone clean

all: netlists venv

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# xschem needs a .xschem folder under HOME, and its own undo store when several run at once
XSCHEM := XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC)
SOURCES := xschem/lna_core.sch $(LEAVES:%=xschem/%.sch) $(LEAVES:%=xschem/%.sym)

build/xschem/lna_core.spice: $(SOURCES)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@! grep -q 'IS MISSING' $@
	@test -s $@

# the lvs netlist leaves out the estimated wire loads
build/xschem/lvs/lna_core.spice: $(SOURCES)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_ignore 1' -o $(@D) $<
	@! grep -q 'IS MISSING' $@
	@test -s $@

# the core layout, drawn with the kit's pcells. the pcell library writes its preprocessed
# modules to fixed names in the temp folder and removes them, so each tree gets its own
# folder to keep parallel builds (the planted faults' copies) apart
KLAYOUT := TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: build/layout/lna_core.gds

build/layout/lna_core.gds: layout/lna_core.py
	@mkdir -p build/tmp
	$(KLAYOUT) -r $<

# latch-up rule lu.b on every part of the core's n+activ in the substrate. signoff's drc runs the
# kit's deck, which flags a device only when no part of it is in reach of a tie (signoff/pending)
latchup: layout
	$(KLAYOUT) -r layout/latchup.py -rd gds=build/layout/lna_core.gds -rd cell=lna_core

layout-image: doc/lna_core_layout.png

doc/lna_core_layout.png: build/layout/lna_core.gds layout/snapshot.py
	@mkdir -p build/tmp
	$(KLAYOUT) -r layout/snapshot.py

sim: netlists venv layout
	signoff sim signoff/lna.toml $(BENCH) --corner $(CORNER)

sparam: netlists venv layout
	signoff sim signoff/lna.toml sparam --corner tt --samples 0
	python3 -m lna.plots sparam doc/sparam_tt.png build/signoff/lna.sim.sparam/spec/sparam/tt

# datasheet curves on the extracted core, one run folder each under build/plots. signoff sim
# exits 1 on a missed row as well as on a failed run (slow_hot misses the noise figure at
# 140 ghz), so only 2 stops the loop here, and lna.plots fails on a missing or garbled file
PLOT_RUNS := sparam:tt sparam:slow_hot noise:tt noise:slow_hot wakeup:tt wakeup:slow_cold

plots: netlists venv layout
	@rm -rf build/plots
	@for run in $(PLOT_RUNS); do \
	  bench=$${run%%:*}; corner=$${run##*:}; \
	  echo "== plots $$bench $$corner"; \
	  signoff sim signoff/lna.toml $$bench --corner $$corner --samples 0 -j 1 \
	    --out build/plots/$${bench}_$$corner; \
	  test $$? -le 1 || exit 1; \
	done
	python3 -m lna.plots sparam doc/sparam_tt.png build/plots/sparam_tt/spec/sparam/tt
	python3 -m lna.plots sparam doc/sparam_slow_hot.png build/plots/sparam_slow_hot/spec/sparam/slow_hot
	python3 -m lna.plots noise doc/nf.png build/plots/noise_tt/spec/noise/tt \
	  build/plots/noise_slow_hot/spec/noise/slow_hot
	python3 -m lna.plots wakeup doc/wakeup.png build/plots/wakeup_tt/spec/wakeup/tt \
	  build/plots/wakeup_slow_cold/spec/wakeup/slow_cold

test: venv
	python3 -m pytest -q tests

signoff: netlists venv layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff latchup
	@echo "== model against the testbenches"
	python3 -m lna.results comparison build/signoff/lna/spec/model
	@echo "== open items in signoff/pending"
	@cat signoff/pending

# after make signoff: the results table of the readme
results: venv
	python3 -m lna.results signoff/lna.toml build/signoff/lna/spec/values.csv "signoff run signoff/lna.toml" README.md

# corner crossings, outside ci. signoff sim exits 1 on a missed row as well as on a
# failed run, so only 2 (an unreadable configuration) stops the loop here, and the
# table fails when any run gave no value
CROSSING := benches/crossing/lna_crossing.toml
CROSSINGS := cross_slow_cold cross_fast_hot_low_supply cross_passives_wcs cross_passives_bcs \
	cross_mim_wcs_fast_cold cross_mim_wcs_fast_hot cross_mim_bcs_slow_cold cross_mim_bcs_slow_hot

crossing: netlists venv layout
	@rm -rf build/crossing
	@for case in $(CROSSINGS); do \
	  echo "== crossing $$case"; \
	  signoff sim $(CROSSING) sparam noise wakeup standby bases --corner $$case --samples 0 -j 2 \
	    --out build/crossing/$$case; \
	  test $$? -le 1 || exit 1; \
	done
	@echo "== crossings"
	python3 -m lna.sweeps crossing-table $(CROSSING) build/crossing $(CROSSINGS)

# cascode base bypass loop from 0 to 30 ph at fast_cold, outside ci
bypass-sweep: netlists venv layout
	signoff sim benches/sweeps/lna_sweeps.toml bypass --corner fast_cold --samples 0 -j 1 \
	  --out build/sweeps
	python3 -m lna.sweeps bypass-table build/sweeps/spec/bypass/fast_cold

# compression and the absolute maximum rf input at every corner, outside ci. each corner's
# levels start where its gain puts compression, and each level is held 12 ns, twice as long as
# in ci, because stage 2's base settles slower at fast_cold. signoff sim exits 1 on a missed
# stretch row, so the table and the figures decide: each fails on a missing or garbled record
COMPRESSION_STARTS := tt:-25 slow_cold:-22 slow_hot:-19 fast_cold:-31 fast_hot:-28
comma := ,
empty :=
space := $(empty) $(empty)
COMPRESSION_CORNERS := $(foreach run,$(COMPRESSION_STARTS),$(firstword $(subst :, ,$(run))))

compression: netlists venv layout
	@rm -rf build/compression
	@mkdir -p build/compression
	@for run in $(COMPRESSION_STARTS); do \
	  corner=$${run%%:*}; start=$${run##*:}; \
	  echo "== compression $$corner from $$start dBm"; \
	  signoff sim signoff/lna.toml p1db --corner $$corner --samples 0 -j 1 --at hold=12n \
	    --at start=$$start --out build/compression/p1db_$$corner > build/compression/p1db_$$corner.log 2>&1 & \
	done; wait
	runs=""; for corner in $(COMPRESSION_CORNERS); do \
	  runs="$$runs $$corner=$$(echo build/compression/p1db_$$corner/spec/p1db/$${corner}_*)"; \
	done; python3 -m lna.sweeps compression-table $$runs
	signoff sim signoff/lna.toml overload --corner $(subst $(space),$(comma),$(COMPRESSION_CORNERS)) \
	  --samples 0 -j 5 --out build/compression/overload; test $$? -le 1
	@for corner in $(COMPRESSION_CORNERS); do \
	  echo "== overload $$corner"; \
	  SIGNOFF_DIR=build/compression/overload/spec/overload/$$corner python3 -m lna.post overload || exit 1; \
	done

# touchstone files of the cascade model at every corner, outside ci. signoff sim exits 1
# on the missed stretch row of the model, so a corner fails only when its files are missing
TOUCHSTONE_CORNERS := tt slow_cold slow_hot fast_cold fast_hot

touchstone: netlists venv layout
	@rm -rf build/touchstone
	@for corner in $(TOUCHSTONE_CORNERS); do \
	  echo "== touchstone $$corner"; \
	  signoff sim signoff/lna.toml model --corner $$corner --samples 0 -j 1 \
	    --out build/touchstone/run/$$corner; \
	  test $$? -le 1 || exit 1; \
	  mkdir -p build/touchstone/$$corner; \
	  cp build/touchstone/run/$$corner/spec/model/$$corner/lna_low.s2p \
	    build/touchstone/run/$$corner/spec/model/$$corner/lna_high.s2p \
	    build/touchstone/$$corner/ || exit 1; \
	done

clean:
	rm -rf build
