# Foyl: quadrature clock PLL for a DDR PHY on SKY130.
# make loop [CORNER=tt] [RATE=400] [VIEW=tran|behav]   the whole loop (main job); sets itself up
# make test                                          what CI runs; sets itself up
# make setup                                         Python packages and $HOME/.xschem alone
# make plots [RUN='...']                             docs/plots/ from a finished run
# make datasheet [RUN='...']                         docs/datasheet.md from a finished run
# make layout                                       the divider drawn, extracted and checked
# make flow [FLOW_CORES=1]                          the logic through OpenROAD, with LVS; its rows
# make wake [CORNER=tt]                             I and Q back from standby (outside CI)
SHELL := /bin/bash
CORNER ?= tt
RATE ?= 400
VIEW ?= tran
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := bias pfd cp lpf reg ring tap ilfd cml2cmos psdiv obuf
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: setup netlists xschem-setup point loop ilfd cal layout layout-draw layout-plot model plots datasheet flow crossings drift wake test clean

netlists: $(NETLISTS) build/netlist/ring_drive.spice

# The ring opened before its last stage (benches/ilfd.py's ring_open; the divider and iq benches
# cut their own at run time) less its second stage, which nothing reads once the ring is opened
# (benches/ilfd.py --ring-drive): the tap bench's drivers, the ring's last stage with its load.
build/netlist/ring_drive.spice: build/netlist/ring.spice benches/ilfd.py | $(PIP_STAMP)
	@$(PYTHON) benches/ilfd.py --ring-drive $< $@ && echo "netlist $@"

# The set-up a fresh machine needs, done by the targets that need it: the Python packages of
# requirements.txt (once; the stamp in build/ is remade when the list changes) and xschem's state
# folder $HOME/.xschem (make netlists checks the kit and xschem themselves, xschem-setup).
PIP_STAMP := build/requirements.stamp
$(PIP_STAMP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

setup: $(PIP_STAMP)
	@[ -n "$(HOME)" ] || { echo "make setup: HOME is not set (xschem keeps its state in \$$HOME/.xschem)"; exit 1; }
	@mkdir -p "$(HOME)/.xschem"

# One leaf a schematic; 'set undo_type memory' keeps parallel xschem runs from clashing. xschem
# says little when it fails: the kit, its xschemrc and $HOME/.xschem are checked first, and its
# own output is kept in build/netlist/NAME.xschem.log and shown when no netlist comes out.
build/netlist/%.spice: xschem/%.sch | xschem-setup
	@mkdir -p build/netlist
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $< \
	  > build/netlist/$*.xschem.log 2>&1; rc=$$?; \
	  if [ $$rc -ne 0 ] || [ ! -s $@ ]; then \
	    echo "xschem wrote no netlist for $< (exit $$rc); its output (build/netlist/$*.xschem.log):"; \
	    tail -n 20 build/netlist/$*.xschem.log; rm -f $@; exit 1; fi; \
	  echo "netlist $@"

xschem-setup:
	@[ -n "$(PDK_ROOT)" ] || { echo "make netlists: PDK_ROOT is not set (the SKY130 kit's folder, holding sky130A/)"; exit 1; }
	@[ -d "$(PDK_ROOT)/sky130A" ] || { echo "make netlists: no sky130A kit under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@[ -f "$(XSCHEMRC)" ] || { echo "make netlists: the kit's xschemrc is missing: $(XSCHEMRC)"; exit 1; }
	@command -v xschem >/dev/null || { echo "make netlists: xschem is not installed (not on PATH)"; exit 1; }
	@[ -n "$(HOME)" ] || { echo "make netlists: HOME is not set (xschem keeps its state in \$$HOME/.xschem)"; exit 1; }
	@mkdir -p "$(HOME)/.xschem" 2>/dev/null || { echo "make netlists: cannot make $(HOME)/.xschem, which xschem needs (HOME not writable?)"; exit 1; }

# A corner and rate the specification names, else a stop at once with the valid list.
point: $(PIP_STAMP)
	@$(PYTHON) benches/foyl.py point --corner $(CORNER) --rate $(RATE)

# VIEW=behav needs no netlists: the behavioural views alone, no kit. The transistor loop
# simulates the leaves' netlists with the divider as drawn (build/extracted/ilfd_merged.spice,
# make layout), as CI's sign-off run does.
loop: setup point $(if $(filter behav,$(VIEW)),,netlists layout)
	$(PYTHON) benches/foyl.py loop --corner $(CORNER) --rate $(RATE) --view $(VIEW)

# The divider bench at one corner and rate; MC=1 runs the iq bench's fixed-seed mismatch run
# instead: seeds 1-30, CORES at a time (one ngspice a seed, R36), in build/work/iq/CORNER_RATE/,
# and prints the worst. LAYOUT=1: the drawn divider (build/extracted/ilfd_merged.spice, make layout).
MC ?= 0
ilfd: point netlists
ifneq ($(MC),0)
	$(PYTHON) benches/iq.py --mc 30 --parallel $(CORES) --corner $(CORNER) --rate $(RATE)
else
	@w=build/work/ilfd/$(CORNER)_$(RATE)$(if $(filter 1,$(LAYOUT)),_extracted); mkdir -p $$w; set -o pipefail; \
	  echo "$(PYTHON) benches/ilfd.py --corner $(CORNER) --rate $(RATE) $(if $(filter 1,$(LAYOUT)),--extracted) --work $$w"; \
	  $(PYTHON) benches/ilfd.py --corner $(CORNER) --rate $(RATE) $(if $(filter 1,$(LAYOUT)),--extracted) --work $$w \
	    | tee $$w/figures.txt || exit 1; \
	  $(PYTHON) benches/ilfd.py --rows-of $$w/figures.txt --corner $(CORNER) --rate $(RATE) $(if $(filter 1,$(LAYOUT)),--extracted)
endif

# The loop model at one corner and rate: block figures on transistors, bandwidth, margin,
# lock time, the jitter table by source, and the tuning-curve and phase-noise plots, all in
# build/model/CORNER_RATE/ (make plots redraws the committed ones from there).
model: point netlists
	$(PYTHON) benches/foyl.py model --corner $(CORNER) --rate $(RATE) --noise \
	  --plots build/model/$(CORNER)_$(RATE)

# The committed plots (docs/plots/), redrawn from what a finished run left in build/: the loop,
# spur and model benches of `signoff run signoff/foyl.toml` (by CI: .ci/run names it in
# build/ci_run.txt; else RUN='...' names it), and, run here on this tree, the ring's tuning
# curves at ss 400 (make model, which the sign-off run leaves them out of) and the cal bench's
# start-up trace. Each caption names its run; the tree's name is read before anything is
# written (a name read after would carry -dirty).
# PLOTS_FROM: the run's spec/ folders (signoff sim's build/signoff/foyl.sim.BENCH/spec too).
RUN ?= $(shell cat build/ci_run.txt 2>/dev/null)
PLOTS_FROM ?= build/signoff/foyl/spec
plots: netlists
	@at=$$(git describe --always --dirty 2>/dev/null || echo 'a tree outside git'); st=0; \
	  mkdir -p build/cal; rm -f build/cal/trace_rate_400.csv; \
	  CAL_TRACE=1 CAL_CASE='test_rate_400$$' $(PYTHON) tb/cal.py > build/cal_trace.txt 2>&1 \
	    || { echo "the cal bench's trace run failed: see build/cal_trace.txt"; st=1; }; \
	  $(PYTHON) benches/foyl.py model --corner ss --rate 400 --noise --plots build/model/ss_400 \
	    > build/model_ss_400.txt 2>&1 \
	    || { echo "make model at ss 400 (the tuning curves) failed: see build/model_ss_400.txt"; st=1; }; \
	  $(PYTHON) docs/plots.py --run "$(RUN)" $(PLOTS_FROM:%=--spec %) --tuning build/model/ss_400 \
	    --cal-trace build/cal/trace_rate_400.csv --cal-run "make plots on $$at" || st=1; \
	  exit $$st

# The cocotb bench of the logic around the plant model (Icarus): every case, then failures
# and lock_us; known-answer tests of its figures first.
cal: $(PIP_STAMP)
	$(PYTHON) -m pytest -q tests/test_cal_report.py
	$(PYTHON) tb/cal.py

# The analog top's wake from standby at one corner, 400 MHz, with the codes the sequencer keeps:
# pd falls and preset rises as the sequencer leaves STANDBY, and the run goes on through the bias
# and preset waits (2 us). It prints wake_us, from pd's fall to I and Q inside 50 +- 2 % duty and
# 3 deg of quadrature at the converters' outputs, and exits non-zero past the wait. About 30
# CPU-minutes at tt (docs/design/standby.md), so outside CI.
wake: setup netlists
	@w=build/work/wake/$(CORNER); mkdir -p $$w; set -o pipefail; \
	  $(PYTHON) benches/wake.py --corner $(CORNER) --rate 400 --work $$w | tee $$w/figures.txt

# The divider drawn: Magic runs layout/ilfd.tcl (the kit's device generators, wired by hand) and
# writes build/layout/ilfd.gds; then signoff extracts it (build/extracted/ilfd.spice), its parallel
# fingers and units are merged into one instance each (build/extracted/ilfd_merged.spice, the
# netlist that every bench holding the divider simulates: the cells' `extracted` key), and the
# drawn checks of foyl_ilfd run (DRC, LVS, parasitics). A failed step stops the target and is
# named, with its log's tail.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
layout: $(PIP_STAMP) netlists layout-draw
	@echo "== make layout: extract (signoff extract signoff/foyl_ilfd.toml ilfd)"; \
	  signoff extract -D ilfd_extracted= signoff/foyl_ilfd.toml ilfd > build/layout/extract.log 2>&1 \
	    && [ -s build/extracted/ilfd.spice ] \
	    || { tail -n 30 build/layout/extract.log; echo "make layout: step extract failed (build/layout/extract.log)"; exit 1; }
	@echo "== make layout: merge parallel devices (layout/merge_parallel.py)"; \
	  $(PYTHON) layout/merge_parallel.py build/extracted/ilfd.spice build/extracted/ilfd_merged.spice \
	    > build/layout/merge.log 2>&1 && [ -s build/extracted/ilfd_merged.spice ] \
	    || { cat build/layout/merge.log; echo "make layout: step merge failed (build/layout/merge.log)"; exit 1; }
	@echo "== make layout: drawn checks (signoff run signoff/foyl_ilfd.toml --only drc,lvs,pex)"; \
	  signoff run signoff/foyl_ilfd.toml --only drc,lvs,pex > build/layout/checks.log 2>&1; rc=$$?; \
	  tail -n 12 build/layout/checks.log; \
	  [ $$rc -eq 0 ] || echo "make layout: step drawn checks failed (exit $$rc, build/layout/checks.log)"; \
	  $(PYTHON) benches/ilfd.py --checks-of build/layout/checks.log && [ $$rc -eq 0 ]

layout-draw:
	@[ -f "$(MAGICRC)" ] || { echo "make layout: step draw: the kit's magicrc is missing: $(MAGICRC)"; exit 1; }
	@command -v magic >/dev/null || { echo "make layout: step draw: Magic is not installed (not on PATH)"; exit 1; }
	@mkdir -p build/layout; rm -f build/layout/ilfd.gds
	@echo "== make layout: draw (magic layout/ilfd.tcl)"; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/ilfd.tcl < /dev/null > build/layout/draw.log 2>&1; rc=$$?; \
	  if [ $$rc -ne 0 ] || [ ! -s build/layout/ilfd.gds ]; then tail -n 30 build/layout/draw.log; \
	    echo "make layout: step draw failed (Magic exit $$rc, build/layout/draw.log)"; exit 1; fi; \
	  echo "build/layout/ilfd.gds"

# docs/plots/ilfd_layout.png from the drawn GDS (KLayout's Python module, the kit's layer colours).
layout-plot: layout-draw
	@$(KLAYOUT_PY) layout/plot_layout.py build/layout/ilfd.gds docs/plots/ilfd_layout.png --width 520 \
	  --caption "ilfd as drawn by layout/ilfd.tcl (make layout-plot on $$(git describe --always --dirty 2>/dev/null || echo 'a tree outside git'))"

# The logic (rtl/) through the kit's OpenROAD flow on sky130hd, Magic's DRC and extraction and
# Netgen's LVS, in build/flow/ (emptied first); prints the flow bench's rows.
FLOW_CORES ?= 1
flow:
	FLOW_CORES=$(FLOW_CORES) tclsh flow/flow.tcl

# docs/datasheet.md from the last sign-off run in build/ (make test or .ci/run: both reports,
# values.csv, the run folders, the model bench's figures) and the sources (ports, registers, rows);
# RUN names the run in its header (default build/ci_run.txt). With no run it fails, naming what is missing.
datasheet:
	@$(PYTHON) docs/datasheet.py $(if $(RUN),--run "$(RUN)")

# The crossings of the specification's ranges (benches/crossings.toml, never CI): each block's
# bench once at each of the five crossing corners at that corner's own temperature (the ring's
# and regulator's rows would sweep -40 and 125 C), the divider at 400 MHz alone. One signoff sim
# a bench and corner, CROSS_CORES at a time, longest first; logs in build/crossings/, and the
# table docs/design/crossings.md is rewritten from them (benches/crossings.py).
CROSS_CORES ?= 3
CROSS_BENCHES ?= ilfd ring pfd tap tap_ring reg cp obuf psdiv
CROSS_CORNERS ?= ss_cold:-40 ss_zero:0 ff_hot_lowv:125 ss_rc_low:125 ff_rc_high:-40
crossings: netlists layout
	@mkdir -p build/crossings
	@echo "make crossings (signoff sim benches/crossings.toml BENCH --corner CROSSING --at temp=T [--at rate=400] -j 1) on $$(git describe --always --dirty), started $$(date -u '+%Y-%m-%d %H:%M UTC')" > build/crossings/run.txt
	@for b in $(CROSS_BENCHES); do for c in $(CROSS_CORNERS); do echo "$$b $${c%%:*} $${c##*:}"; done; done \
	  | xargs -P $(CROSS_CORES) -L 1 sh -c 'at="--at temp=$$2"; [ "$$0" = ilfd ] && at="$$at --at rate=400"; \
	      echo "== $$0 $$1 started $$(date -u +%H:%M:%S)"; \
	      /usr/bin/time -f "cpu_s = %U %S" -o build/crossings/$$0.$$1.time \
	        signoff sim benches/crossings.toml $$0 --corner $$1 $$at -j 1 --out build/crossings/$$0.$$1 \
	        > build/crossings/$$0.$$1.log 2>&1; echo "== $$0 $$1 exit $$? $$(date -u +%H:%M:%S)"'
	$(PYTHON) benches/crossings.py build/crossings docs/design/crossings.md

# The drift bench (R10, benches/drift.py, never CI): band and trim code picked by the sequencer's
# rules at -40 C and run at 125 C, and back, at each corner of DRIFT_CORNERS, on the drawn divider;
# DRIFT_CORES ngspice runs at once. Output and a JSON of every point in build/drift/.
DRIFT_CORNERS ?= ss,tt,ff
DRIFT_CORES ?= 3
drift: netlists layout
	@mkdir -p build/drift
	@echo "make drift (benches/drift.py --corners $(DRIFT_CORNERS) --rate 400) on $$(git describe --always --dirty), started $$(date -u '+%Y-%m-%d %H:%M UTC')" | tee build/drift/run.txt
	$(PYTHON) benches/drift.py --corners $(DRIFT_CORNERS) --rate 400 --jobs $(DRIFT_CORES) \
	  --json build/drift/drift.json | tee build/drift/drift.txt; exit $${PIPESTATUS[0]}

# What CI runs. The set-up first (make setup), then the leaves' netlists and the divider's layout,
# drawn from source and checked (make layout), since both configurations simulate its extraction.
# Then every sign-off configuration starts at once, and beside them the known-answer tests and the
# behavioural loop at each rate. Then the pending list, each run's output, the CPU-minutes by
# bench and each configuration's verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means all
# that fails is on signoff/pending.
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
CORES ?= $(shell nproc)
# signoff's -j: 56 runs in flight, or fewer where inotify's instances a user are fewer than 128
# (signoff watches with two instances a run in flight). Every sign-off run's ngspice takes one of
# SLOTS (the cores) for its work (benches/slots.py): a command bench's for each command, a deck
# bench's for its life (signoff/foyl.toml, [spice] init, by FOYL_SLOT_HOLD). Waiters are served by
# rank (the loop's whole run, then its points, benches/foyl.py), then in the order their process
# first asked, so that a begun run finishes before the next begins and no more ngspice runs than
# cores work at once (more in flight than cores raised each run's CPU time: kit notes, Machine).
# signoff starts runs in the order of the locked rows, the whole loop run 65th, so it is in
# flight once 9 runs have ended. The flow (nice -8), the known-answer tests and the behavioural
# loop run beside the slots. Every ngspice run is one thread; each bench's time-out (minutes)
# allows for the waiting. The used memory is sampled each minute.
JOBS ?= $(shell l=$$(cat /proc/sys/fs/inotify/max_user_instances 2>/dev/null || echo 128); \
	j=$$(( (l - 16) / 2 )); echo $$(( j < 56 ? j : 56 )))
SLOTS ?= $(CORES)
# SIGNOFF_FLAGS=--release: the release check, every configuration with the release bars, where an
# open item fails (so the run ends in SIGNOFF FAIL while anything stands on signoff/pending).
SIGNOFF_FLAGS ?=
test: setup netlists layout
	@mkdir -p build
	@rm -f build/signoff_run_*.txt build/signoff_run_*.rc build/test_*.txt build/loop_behav_*.txt
	@rm -rf build/slots; pids=; for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	    echo "== signoff run $$c $(SIGNOFF_FLAGS) -j $(JOBS) ($(SLOTS) slots), started $$(date -u +%H:%M:%S)"; \
	    { FOYL_SLOTS=$(SLOTS) FOYL_SLOT_DIR=$(CURDIR)/build/slots FOYL_SLOT_HOLD=$(CURDIR)/benches/slots.py \
	        signoff run $$c $(SIGNOFF_FLAGS) -j $(JOBS) > build/signoff_run_$$n.txt 2>&1; \
	      echo $$? > build/signoff_run_$$n.rc; } & pids="$$pids $$!"; done; \
	  { while sleep 60; do echo "$$(date -u +%H:%M) used $$(free -m | awk '/^Mem:/ { print $$3 }') MB"; done; } \
	    > build/ci_memory.txt & mem=$$!; \
	  st=0; \
	  echo "== known-answer tests"; $(PYTHON) -m pytest -q tests > build/test_pytest.txt 2>&1 || st=1; \
	  tail -n 3 build/test_pytest.txt; [ $$st -eq 0 ] || { cat build/test_pytest.txt; echo "known-answer tests failed"; }; \
	  for r in 320 360 400; do echo "== behavioural loop at $$r MHz"; \
	    $(PYTHON) benches/foyl.py loop --view behav --rate $$r > build/loop_behav_$$r.txt 2>&1 || st=1; \
	    grep -E '^(locked|f_i_mhz|quad_err_deg) =' build/loop_behav_$$r.txt; \
	    grep -q '^locked = 1$$' build/loop_behav_$$r.txt \
	      || { cat build/loop_behav_$$r.txt; echo "behavioural loop did not lock at $$r MHz"; st=1; }; done; \
	  echo "== pending list (signoff/pending): what is not met or not built yet"; \
	  grep -v '^#' signoff/pending | grep -v '^$$'; \
	  echo "== waiting for the signoff runs ($$(date -u +%H:%M:%S))"; wait $$pids; kill $$mem; \
	  echo "== memory in use, most of any minute: $$(sort -k3 -n build/ci_memory.txt | tail -n 1) (build/ci_memory.txt)"; \
	  for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	    echo "== signoff run $$c, ended $$(date -u -r build/signoff_run_$$n.rc +%H:%M:%S)"; \
	    cat build/signoff_run_$$n.txt; \
	    [ "$$(cat build/signoff_run_$$n.rc 2>/dev/null)" = 0 ] || st=1; done; \
	  echo "== CPU-minutes by bench, from each run's own accounting (R19, R25, R31)"; \
	  $(PYTHON) benches/core_minutes.py || st=1; \
	  for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "$$c: $$(tail -n 1 build/signoff_run_$$n.txt)"; done; \
	  exit $$st

clean:
	rm -rf build
