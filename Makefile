# 16-phase receive DLL
CELLS := rx bias dstage tapbuf pd flags cp pgate cmp tspc
XSCHEM := xschem
PYTHON ?= python3
SIGNOFF ?= signoff

NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all netlists test pytest signoff loop line logic synth plots swaps clean window

all: netlists

# the project's test command, run by CI
test: netlists pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# One job more than cores: the three loop corners start at once beside the six line points, and
# each planted fault that reruns a corner row gets three, so the window fault's model benches run side by side.
# The benches' own pools are sized for that load: the line bench runs one deck at a time
# (LINE_WORKERS) and the model bench at most three simulators over all its pools (MODEL_WORKERS).
# Raise them when a bench runs alone, for example `MODEL_WORKERS=6 make model`.
SIGNOFF_JOBS ?= 9

signoff: netlists
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	$(SIGNOFF) run -j $(SIGNOFF_JOBS) signoff/dll.toml
	@$(PYTHON) scripts/bench_cpu.py build/signoff/dll

# the closed loop at typical, with its figures and the lock-transient plot
loop: netlists
	$(SIGNOFF) sim signoff/dll.toml loop --corner tt

# the logic bench: dll_ctrl around the core model in Icarus, and the reset test
logic:
	$(SIGNOFF) sim signoff/dll.toml logic

# dll_ctrl through the stock OpenROAD flow: routed layout, timing at both corners, skews and power
flow:
	$(SIGNOFF) sim signoff/dll.toml flow --out build/flow

# PNG of the routed logic in doc/plots from the GDS of the last `make flow` (generated, committed)
FLOW_RUN ?= build/flow/spec/flow/tt
.PHONY: flow flow-plot
flow-plot:
	klayout -zz -r flow/layout_png.py -rd gds=$(FLOW_RUN)/results/asap7/dll_ctrl/base/6_final.gds \
	  -rd out=doc/plots/flow_layout.png

# synthesis check of dll_ctrl: no latch, no error
synth:
	yosys -q -p "read_slang rtl/*.sv; synth -top dll_ctrl; check -assert"

# the window comparators at typical: thresholds against the ladder, and their sense
window: netlists
	$(SIGNOFF) sim signoff/dll.toml window --corner tt

# the line bench at typical, for the tuning curve
line: netlists
	$(SIGNOFF) sim signoff/dll.toml line --corner tt

# line bench with the carry runs (edges in flight across band carries), at the slow and fast corners
.PHONY: carry
carry: netlists
	LINE_CARRY=1 $(SIGNOFF) sim signoff/dll.toml line --corner ss
	LINE_CARRY=1 $(SIGNOFF) sim signoff/dll.toml line --corner ff

# supply power of the whole core in lock at 1.8 GHz, with each block's share, at typical
.PHONY: power
power: netlists
	$(SIGNOFF) sim signoff/dll.toml power --corner tt

# block measurements into the model's parameters, then the model runs, at typical
.PHONY: model
model: netlists
	$(SIGNOFF) sim signoff/dll.toml model --corner tt

# supply ripple at 250 MHz on transistors against the model's open-loop prediction, at typical;
# reads the parameter file of the last model bench run at tt, so run make model first
.PHONY: ripple
ripple: netlists
	$(PYTHON) benches/ripple.py

# mismatch bench at ss, then the line alone and the tap buffers alone with 30 seeds each (outside CI)
.PHONY: mismatch
mismatch: netlists
	MISMATCH_SPLIT=1 $(SIGNOFF) sim signoff/dll.toml mismatch --corner ss

# behavioural stand-ins swapped for transistors one block at a time, at typical
swaps: netlists
	LOOP_SWAPS=1 $(SIGNOFF) sim signoff/dll.toml loop --corner tt

# pump currents of cp_tb.sp at tt, ss and ff, each at -40 and 125 C, and their table in doc/cp_currents.md
.PHONY: pump
pump: netlists
	$(PYTHON) benches/cp_corners.py --currents-only
	cp build/cp_corners/table.md doc/cp_currents.md

# the pump step over every lock point of the model bench's sets at tt, ss and ff, as built and with
# Icp or Cf shaped (doc/pump_step.md); reads a sign-off run's model folders, or those of
# `signoff sim signoff/dll.toml model --corner tt,ss,ff` with MODEL_RUN=build/signoff/dll.sim.model/spec/model
MODEL_RUN ?= build/signoff/dll/spec/model
.PHONY: pump-step
pump-step:
	$(PYTHON) benches/pump_step.py --run $(MODEL_RUN) --out build/pump_step

# PNG plots in doc/plots from the last loop and line runs at typical (generated, committed)
plots:
	$(PYTHON) scripts/plots.py

netlists: $(NETLISTS)

# xschem needs a ~/.xschem folder, and undo in memory so parallel runs do not collide
build/xschem/%.spice: cells/%.sch xschemrc $(wildcard cells/devices/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }
	@grep -q '^\.ends' $@ || { echo "netlist of $* is cut short"; exit 1; }

# vctrl's settling to each preset level at tt, ss, ff and the crossings, against the sequencer's
# wait, outside CI; the table goes to doc/preset_settling.md
.PHONY: preset
preset: netlists
	$(PYTHON) benches/preset.py --out build/preset
	cp build/preset/table.md doc/preset_settling.md

# each block's shortest bench at the crossings of the ranges, outside CI; table in build/crossings
.PHONY: crossings
crossings: netlists
	$(PYTHON) benches/crossings.py

# every bench at every corner with the wire load doubled, one run at a time (-j 1), then doc/wires.rst;
# a run whose rows fail still counts, so its exit code is kept beside it for scripts/wires.py
WIRE_BENCHES ?= line loop $(filter power mismatch model,$(shell sed -n 's/^name = "\(.*\)"$$/\1/p' signoff/dll.toml))
WIRE_CORNERS ?= tt ss ff
WIRE_LOAD := cwire=3e-16
NOMINAL ?= build/signoff/dll

.PHONY: wires wire-runs wires-doc
wires: wire-runs
	$(MAKE) wires-doc

# the document alone, from runs already made
wires-doc:
	$(PYTHON) scripts/wires.py --nominal $(NOMINAL) $(if $(NOMINAL_NAME),--nominal-name "$(NOMINAL_NAME)") \
	  --doubled build/wires --out doc/wires.rst --why doc/wires-why.txt

wire-runs: netlists
	@mkdir -p build/wires
	@for bench in $(WIRE_BENCHES); do for corner in $(WIRE_CORNERS); do \
	  echo "== $$bench $$corner $(WIRE_LOAD)"; \
	  git rev-parse --short HEAD > build/wires/$$bench-$$corner.commit; \
	  $(SIGNOFF) sim signoff/dll.toml $$bench -j 1 --corner $$corner --at $(WIRE_LOAD) --out build/wires/$$bench-$$corner; \
	  echo $$? > build/wires/$$bench-$$corner.rc; \
	done; done

clean:
	rm -rf build

# pauses of the input clock on the whole transistor core at one corner (PAUSE_CORNER), from the loop
# bench's lock point (its band run and fit run) and a kick run, three decks side by side; figures in
# doc/pause.md
PAUSE_CORNER ?= tt
.PHONY: pause
pause: netlists
	$(PYTHON) benches/pause.py --corner $(PAUSE_CORNER) --out build/pause/$(PAUSE_CORNER)

# the receiver into S0 and the line at band 256 and the middle preset, at three common modes, 1.2 and
# 1.8 GHz, every corner and crossing, two decks side by side (outside CI); figures in doc/receiver.md
.PHONY: rx
rx: netlists
	$(PYTHON) benches/rx.py --out build/rx

# window comparators with 30 seeds of threshold offsets at ss: trip points against the ladder and
# the presets (outside CI); CMP_CORNERS adds tt and ff
CMP_CORNERS ?= ss
.PHONY: cmp-mismatch
cmp-mismatch: netlists
	@status=0; for corner in $(CMP_CORNERS); do \
	  $(PYTHON) benches/cmp_mismatch.py --corner $$corner --out build/cmp_mismatch/$$corner || status=1; \
	done; exit $$status

# the window comparators' kickback into vctrl on the pump's filter, with the ladder in place, at
# tt, ss, ff and the heavy-passive crossing (outside CI)
KICK_CORNERS ?= tt ss ff ff_heavy_rc
.PHONY: kickback
kickback: netlists
	@status=0; for corner in $(KICK_CORNERS); do \
	  $(PYTHON) benches/kickback.py --corner $$corner --out build/kickback/$$corner || status=1; \
	done; exit $$status
