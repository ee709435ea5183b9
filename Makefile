# bobtherm: build, benches and tests.
#   make            netlists of the leaf cells, the controller's Icarus model for d_cosim, the drawn
#                   blocks (build/layout/<block>.gds) and the core's LVS schematic (build/core/ts_core.spice)
#   make layout     the drawn blocks alone: Magic from layout/<block>.tcl, then EXTBlock on rppd
#   make conv27     one whole-circuit conversion at tt, 27 C: prints count and f_slow
#   make ramp100    the supply ramp 0 -> VDD in 100 us with en high, at ss (recorded, not in CI)
#   make loop-crossings  the whole analog closed loop at the crossings of transistors and passives,
#                   from power-down and from the zero, overdriven and half-charged starts
#                   (recorded, not in CI)
#   make pulling    the pulling of RO1 and RO2 near a whole or half f1/f_slow ratio at tt, ss, ff
#                   (recorded, not in CI): build/pulling/table.md and a PNG a corner
#   make ctrl-bench the controller's Icarus bench (tests/ctrl/tb_ctrl.sv through tests/ctrl/run.py,
#                   the bench "ctrl" of the sign-off): prints fail_count, x_outputs, done_us
#   make vectors    remakes tests/ctrl/vectors.txt (the bench's expected codes) from trim/transfer.py
#   make test       installs the Python test packages, runs the Python tests, the controller's
#                   Icarus bench, then signoff run (whole)
# The production trim is a command, not a target: python3 trim/trim.py POINTS [--out FILE] (the
# trim words from the 25 and 85 C trim-window counts; see its --help).
#   make blocks     the leaf blocks' own benches (benches/blocks) at tt, ss, ff, plain ngspice,
#                   outside CI; logs in build/blocks/CORNER
#   make plots RUN="CI run of commit X"   the datasheet's curves (docs/*.png) from the last
#                   signoff run's outputs (build/signoff/bobtherm/spec), by docs/plots.py
#   make crossings  each block's shortest bench once at the crossings of the ranges, plain ngspice,
#                   outside CI; prints a table (build/crossings/table.md)
#   make states     the settled-state table benches/states.ctl (generated, outside CI)
#   make flow       the controller alone through the kit's stock OpenROAD flow (flow/run.sh, about
#                   4.5 minutes on two cores): prints slack_slow_ns, slack_fast_ns, drc_count, leakage_nw
SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ring5 ts_amp ts_bias ts_start ts_vmid ts_lshift
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PY ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)

all: netlists build/ctrl.vvp layout build/core/ts_core.spice

netlists: $(NETLISTS)

# xschem writes the top level as a commented .subckt; make it a real one so that the
# hand-written levels above (design/*.spice) can instantiate it.
build/xschem/%.spice: design/xschem/%.sch
	@mkdir -p build/xschem $${HOME:-/tmp}/.xschem
	cd build/xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o . ../../$< > $*.xschem.log 2>&1
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/; /^\.end$$/d' $@
	grep -q '^\.subckt $* ' $@

# The drawn blocks: one Magic script a block, layout/<block>.tcl, each drawing in its own folder
# build/layout/<block>/ (so that several can run at once) and writing build/layout/<block>.gds.
# Magic writes rppd without EXTBlock (111/0); layout/extblock.py adds it.
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/ts_*.tcl))
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 || \
	  { tail -n 20 build/layout/$*.log; exit 1; }
	grep -q '^$*: wrote' build/layout/$*.log
	$(KLAYOUT_PY) layout/extblock.py $@

# The core's schematic for LVS: ring5's netlist and design/ts_core.spice without its estimated
# wire loads (the C lines), which the extraction replaces.
build/core/ts_core.spice: build/xschem/ring5.spice design/ts_core.spice
	@mkdir -p build/core
	{ cat build/xschem/ring5.spice; echo; grep -v '^C' design/ts_core.spice; } > $@

# A small picture of the drawn core for the docs.
docs/ts_core_layout.png: build/layout/ts_core.gds layout/plot.py
	$(KLAYOUT_PY) layout/plot.py $< $@

# The controller for the whole-circuit run: NREF = 100 reference cycles (the product has 1000)
# after NSETTLE = 100 (2.0 us; the product has 250, the 5 us of settle_time): the run's count is
# judged against RO2's own edges in the same window, and the wake rows show the loop settled
# within 1.5 us at every corner (1.41 us at ss, -20 C), so the window opens on a settled loop 3 us
# sooner (125 cycles until the CI cost's levers of 2026-12-24).
# The port list (d_cosim vectors of benches/conv.sp) has trim_win and count_frac since the trim
# arithmetic: a .vvp of an older RTL would not match the deck, so it is rebuilt from the RTL.
# benches/conv_ctrl.sv is the controller with its counting window's gate brought out for the
# bench's post (benches/post/conv.py), which counts RO2's edges over that window.
build/ctrl.vvp: rtl/bobtherm_ctrl.sv benches/conv_ctrl.sv Makefile
	@mkdir -p build
	iverilog -g2012 -o $@ -s conv_ctrl -Pconv_ctrl.NREF=100 -Pconv_ctrl.NSETTLE=100 rtl/bobtherm_ctrl.sv benches/conv_ctrl.sv

# The controller's bench: exits non-zero when a check fails or an output was unknown.
ctrl-bench:
	@mkdir -p build/ctrl
	set -o pipefail; $(PY) tests/ctrl/run.py | tee build/ctrl/figures.txt
	grep -qx 'fail_count = 0' build/ctrl/figures.txt
	grep -qx 'x_outputs = 0' build/ctrl/figures.txt

vectors:
	$(PY) tests/ctrl/make_vectors.py

# ---- Plain ngspice runs outside signoff (blocks, crossings) ----------------------------------
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
BLOCK_TBS := ts_bias ts_amp ts_vmid
# corner: MOS, passives, supply, temperature, ib that ts_bias gives there (bias_start)
CORNER_tt := tt typ 1.2 27 1u
CORNER_ss := ss wcs 1.08 -20 0.75u
CORNER_ff := ff bcs 1.32 85 1.35u

build/spiceinit:
	@mkdir -p build
	{ echo 'set num_threads=1'; echo 'set ng_nomodcheck'; \
	  for m in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi $(OSDI)/$$m.osdi"; done; } > $@

build/blocks/%/corner.spice: $(NETLISTS) design/ts_core.spice build/spiceinit
	@mkdir -p $(@D)
	cp build/spiceinit $(@D)/.spiceinit
	set -- $(CORNER_$*); { echo "* corner $*"; \
	  echo ".lib $(MODELS)/cornerMOSlv.lib mos_$$1"; echo ".lib $(MODELS)/cornerRES.lib res_$$2"; \
	  echo ".lib $(MODELS)/cornerCAP.lib cap_$$2"; echo ".param vsup=$$3 ibias=$$5"; echo ".temp $$4"; \
	  echo ".include $(STDCELL)"; \
	  for c in $(CELLS); do echo ".include $(CURDIR)/build/xschem/$$c.spice"; done; \
	  echo ".include $(CURDIR)/design/ts_core.spice"; } > $@

blocks: $(foreach c,tt ss ff,build/blocks/$(c)/corner.spice)
	@for c in tt ss ff; do for b in $(BLOCK_TBS); do \
	  (cd build/blocks/$$c && ngspice -b $(CURDIR)/benches/blocks/$${b}_tb.sp > $${b}_tb.log 2>&1); \
	  if [ $$? -ne 0 ] || grep -qiE '^error|simulation interrupted|no such|could not' build/blocks/$$c/$${b}_tb.log; then \
	    echo "$$b at $$c: FAILED, see build/blocks/$$c/$${b}_tb.log"; exit 1; fi; \
	  echo "== $$b at $$c"; grep -E '^[A-Z_]+ |^[a-z_0-9]+ +=' build/blocks/$$c/$${b}_tb.log | grep -v '^Note'; \
	done; done

# Exits non-zero when a figure misses its budget or a run fails; the table is printed either way.
crossings: $(NETLISTS) build/spiceinit
	@mkdir -p build/crossings
	$(PY) benches/post/crossings.py --out build/crossings

# The controller through the kit's stock OpenROAD flow, alone (also the bench flow in signoff).
flow:
	flow/run.sh

plots:
	$(PY) docs/plots.py --spec build/signoff/bobtherm/spec --run "$(RUN)" --out docs

deps:
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements-test.txt

pytest: deps
	$(PY) -m pytest -q tests

conv27: all
	signoff sim signoff/bobtherm.toml conv --corner tt

# The 100 us supply ramp: benches/ramp.sp with tramp = 100 us at ss, 103.5 us of simulation (hours
# on one core), through benches/long.toml, whose patience lets it run past the bench's 30 minutes.
ramp100: all
	set -o pipefail; signoff sim benches/long.toml ramp --corner ss --at tramp=100u --out build/ramp100 \
	  2>&1 | tee build/ramp100.log

# The closed-loop crossings (outside CI; the record is in docs/design-notes.md): the whole analog
# at the crossings of transistors and passives (benches/crossings.toml: ss and ff transistors, each
# with bcs and wcs passives) at 1.08 and 1.32 V and -20 and 85 C, from power-down (wake) and from
# the overdriven start (settle, start 1), and ss with bcs passives at 1.10 V, 85 C. Every case must
# end in the correct state within 5 us (benches/post/loop_crossings.py prints the table and exits
# non-zero otherwise). 34 runs of about 4 us: about 20 minutes with LOOPX_J = 6.
LOOPX := build/loop-crossings
LOOPX_J ?= 6
LOOPX_AT := --corner ss_bcs,ss_wcs,ff_bcs,ff_wcs --at vdd=1.08,1.32 --at temp=-20,85 --samples 0 -j $(LOOPX_J)
loop-crossings: all
	@mkdir -p $(LOOPX)
	signoff sim benches/crossings.toml wake $(LOOPX_AT) --out $(LOOPX)/wake > $(LOOPX)/wake.log 2>&1 || true
	signoff sim benches/crossings.toml settle $(LOOPX_AT) --at start=0,1,2 --out $(LOOPX)/settle > $(LOOPX)/settle.log 2>&1 || true
	signoff sim benches/crossings.toml wake --corner ss_bcs --at vdd=1.1 --at temp=85 --samples 0 --out $(LOOPX)/wake110 > $(LOOPX)/wake110.log 2>&1 || true
	signoff sim benches/crossings.toml settle --corner ss_bcs --at vdd=1.1 --at temp=85 --at start=0,1,2 --samples 0 --out $(LOOPX)/settle110 > $(LOOPX)/settle110.log 2>&1 || true
	set -o pipefail; $(PY) benches/post/loop_crossings.py $(LOOPX)/wake.log $(LOOPX)/settle.log $(LOOPX)/wake110.log \
	  $(LOOPX)/settle110.log --extra ss_bcs,1.1,85 | tee $(LOOPX)/table.md

# The pulling check (benches/pulling.py with benches/pulling.sp): one corner at a time (-j 1), each
# running its points one after another; PULLING_CORNERS=tt for one corner.
PULLING_CORNERS ?= tt,ss,ff
pulling: all deps
	set -o pipefail; signoff sim benches/long.toml pulling --corner $(PULLING_CORNERS) -j 1 --out build/pulling \
	  2>&1 | tee build/pulling.log
	cat build/pulling/spec/pulling/*/table.md > build/pulling/table.md
	ls build/pulling/spec/pulling/*/pulling.png

# The settled-state table benches/states.ctl (generated; outside CI), from which tcurve's and
# supply's first point and both loop runs start in place of a wake from power-down: the bench state
# (benches/states.toml) at every key that those benches and the model's reference look up, then
# benches/post/states.py (supply's first point: the corner's supply, 5 C below its temperature, or
# 75 C where that would pass 85 C). Run it again after any change that moves the loop's settled state: the
# rows *_start_offset (start_off_mv at most 10 mV) fail on a stale table. About 11 runs of 2.8 us.
STATES := build/states
STATES_J ?= 4
STATE_RUNS := tt:1.2:-20,22,27 ss:1.2,1.08:-20 ff:1.2:-20 ff:1.32:-20,75,85 ff_wcs_cold:1.32:-20
states: all
	@rm -rf $(STATES); mkdir -p $(STATES)
	set -e; for run in $(STATE_RUNS); do IFS=: read -r c v t <<< "$$run"; \
	  signoff sim benches/states.toml state --corner $$c --at vdd=$$v --at temp=$$t --samples 0 -j $(STATES_J) \
	    --out $(STATES)/$$c-$$v > $(STATES)/$$c-$$v.log 2>&1; done
	$(PY) benches/post/states.py --write benches/states.ctl --source "the runs of $$(date -u +%F)" $(STATES)

# Each configuration in signoff/: the six drawn blocks (DRC, LVS, extraction and one short row on
# each), the macro, and the macro at the crossings where a start-up circuit failed.
# signoff/cells.toml (the cell list both macro configurations include) and the locked limits are
# included files, not configurations.
BLOCK_CONFIGS := core ts_amp ts_bias ts_start ts_vmid ts_lshift
signoff: all
	set -e; for c in $(BLOCK_CONFIGS); do signoff run signoff/$$c.toml; done
	signoff run signoff/bobtherm.toml
	signoff run signoff/crossings.toml

test: all pytest ctrl-bench signoff

clean:
	rm -rf build

.PHONY: all deps plots flow netlists layout ctrl-bench vectors pytest conv27 signoff test clean blocks crossings loop-crossings ramp100 pulling states
