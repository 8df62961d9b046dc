# ---------------------------------------------------------------------------
# Makefile  builds, tests and signs off holdphase
# ---------------------------------------------------------------------------

SHELL  := /bin/bash
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim layout extract unit rtl-test logic test signoff ring start loop loop-full capture model agree zero spurstep spurwindow lockrange mismatch calibrate dacsteps r9 polrun phbuf balance pushing drift ringil cells pending clean

all: cosim

# ---------------------------------------------------------------------------
# build
# ---------------------------------------------------------------------------

cosim: build/cosim/hp_loop_logic.so build/cosim/hp_cal_logic.so build/cosim/hp_ringil_logic.so build/cosim/hp_ringil_cal.so

build/cosim/hp_loop_logic.so: $(wildcard rtl/*.sv) bench/cosim/build.sh bench/cosim/hp_loop_logic.sv
	bench/cosim/build.sh build/cosim

# the detectors' offset search alone, for the calibration benches
build/cosim/hp_cal_logic.so: rtl/hp_cal.sv bench/cosim/build.sh bench/cosim/hp_cal_logic.sv
	bench/cosim/build.sh build/cosim hp_cal_logic

# the ringil bench's logic and its one-vote calibration
build/cosim/hp_ringil_logic.so: $(wildcard rtl/*.sv) bench/cosim/build.sh bench/cosim/hp_ringil_logic.sv
	bench/cosim/build.sh build/cosim hp_ringil_logic

build/cosim/hp_ringil_cal.so: rtl/hp_cal.sv bench/cosim/build.sh bench/cosim/hp_ringil_cal.sv
	bench/cosim/build.sh build/cosim hp_ringil_cal

# hp_osc drawn from the kit's generators into build/layout
layout:
	@mkdir -p build/layout
	rm -f build/layout/hp_osc.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    layout/hp_osc.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s build/layout/hp_osc.gds

# the drawn core's extracted netlist, and the same with its fingers joined,
# which signoff/holdphase.toml and the benches run outside signoff take
extract: layout
	signoff extract signoff/hp_osc.toml hp_osc
	tclsh layout/fingers.tcl build/extracted/hp_osc.spice build/extracted/hp_osc_fingers.spice

# ---------------------------------------------------------------------------
# tests and sign-off
# ---------------------------------------------------------------------------

unit:
	tclsh tests/run.tcl

rtl-test:
	tests/rtl/run.sh

logic:
	bench/logic/run.sh build/logic

signoff: cosim extract
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "---- signoff/pending: open rows, cells and faults ----"
	@cat signoff/pending

test: unit rtl-test signoff

# ---------------------------------------------------------------------------
# single benches, outside sign-off
# ---------------------------------------------------------------------------

ring:
	tclsh bench/ring.tcl --corner $(CORNER) --dir build/ring/$(CORNER)

# all six ring start cases (CI runs the kicked one only)
start:
	tclsh bench/start.tcl --corner $(CORNER) --dir build/start/$(CORNER)

loop: cosim
	tclsh bench/loop.tcl --corner $(CORNER) --dir build/loop/$(CORNER)

# the closed loop on transistors from a 0.4 T start error until it locks
loop-full: cosim
	tclsh bench/loop.tcl --corner $(CORNER) --dir build/loop-full/$(CORNER) --full 1 \
	    --plot build/loop-full/$(CORNER)/lock.png

# hp_ctrl captures on the transistors from two start phases half a period apart
capture: cosim
	/usr/bin/time -f "capture: %U s user, %S s system, %e s wall" \
	    tclsh bench/capture.tcl --corner $(CORNER) --dir build/capture/$(CORNER)

# the behavioural loop fitted at the corner, driven by the bring-up code
model:
	tclsh bench/model.tcl --corner $(CORNER) --dir build/model/$(CORNER)

# the fitted model against the analog top on a 50 ps reference step
agree:
	tclsh bench/agree.tcl --corner $(CORNER) --dir build/agree/$(CORNER)

# detector zero against the injection null at 400 and 800 MHz
zero:
	tclsh bench/zero.tcl --corner $(CORNER) --dir build/zero/$(CORNER)

# held spur at 50 and 200 steps a cycle
spurstep:
	tclsh bench/spurstep.tcl --corner $(CORNER) --dir build/spurstep/$(CORNER)

# held spur over 32 reference periods and its 8-period blocks
spurwindow:
	tclsh bench/spurwindow.tcl --corner $(CORNER) --dir build/spurwindow/$(CORNER)

# lock range of the injected ring at 800 MHz
lockrange:
	tclsh bench/lockrange.tcl --corner $(CORNER) --dir build/lockrange/$(CORNER)

# detector offset over 30 seeded mismatch samples, split by device group
mismatch:
	tclsh bench/mismatch.tcl --corner $(CORNER) --samples 30 --window 60 --split 1 --dir build/mismatch/$(CORNER)

# detector offset over 20 seeds before and after the logic's calibration, four runs at a time
calibrate: cosim
	tclsh bench/mismatch.tcl --corner $(CORNER) --samples 20 --window 60 --calibrate 1 --jobs 4 \
	    --dir build/calibrate/$(CORNER)

# FINE DAC steps at every code over 20 mismatch seeds, two runs at a time
dacsteps:
	tclsh bench/dacsteps.tcl --corner $(CORNER) --dir build/dacsteps/$(CORNER)

# null run with a kit capacitor on the detector clock (review finding R9)
r9:
	tclsh bench/r9.tcl --corner $(CORNER) --dir build/r9/$(CORNER)

# POL on the free-running analog top with injection off, ring 1.5 % slow
polrun:
	tclsh bench/polrun.tcl --corner $(CORNER) --dir build/polrun/$(CORNER)

# the injection-locked ring over mismatch samples at tt, calibrated and
# tracked per sample, RINGIL_JOBS at a time with one ngspice thread each
RINGIL_SEEDS   ?= 1-20
RINGIL_JOBS    ?= 3
RINGIL_NETLIST ?= default
ringil: cosim
	tclsh bench/ringil.tcl --seeds $(RINGIL_SEEDS) --jobs $(RINGIL_JOBS) --netlist $(RINGIL_NETLIST) --dir build/ringil

# phase buffer driven by the ring's own waveform, 20 seeds at both presets
# (PHBUF_SPREAD=1: the free-running core with its eight buffers, seeds 1 to 7)
PHBUF_SPREAD ?= 0
phbuf:
	tclsh bench/phbuf.tcl --corner $(CORNER) --spread $(PHBUF_SPREAD) --dir build/phbuf/$(CORNER)

# spacing of the nominal analog top's free-running phases (BALANCE_SEEDS=1-7 adds samples)
BALANCE_SEEDS ?=
balance:
	tclsh bench/balance.tcl --corner $(CORNER) --dir build/balance/$(CORNER) $(if $(BALANCE_SEEDS),--seeds $(BALANCE_SEEDS))

# supply pushing of the drawn core, band 0 and band 31 at mid FINE
pushing:
	tclsh bench/pushing.tcl --corner $(CORNER) --dir build/pushing/$(CORNER)

# ring frequency at fixed codes over temperature and supply, every process
drift:
	tclsh bench/drift.tcl --dir build/drift

clean:
	rm -rf build

# every cell's own short bench at one corner, side by side
CELL_DECKS := $(wildcard bench/cell/*.sp)
cells:
	@mkdir -p build/cells/$(CORNER)
	@for deck in $(CELL_DECKS); do \
	    name=$$(basename $$deck .sp); \
	    ( tclsh bench/cell.tcl $$deck $(CORNER) build/cells/$(CORNER)/$$name \
	        > build/cells/$(CORNER)/$$name.txt 2>&1 || echo "FAILED" >> build/cells/$(CORNER)/$$name.txt ) & \
	done; wait; \
	for deck in $(CELL_DECKS); do name=$$(basename $$deck .sp); echo "== $$name"; cat build/cells/$(CORNER)/$$name.txt; done
