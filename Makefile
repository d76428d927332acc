# Foyl: quadrature clock PLL for a DDR PHY on SKY130.
# make loop [CORNER=tt] [RATE=400] [VIEW=tran|behav]   the whole loop (main job)
# make test                                          what CI runs
SHELL := /bin/bash
CORNER ?= tt
RATE ?= 400
VIEW ?= tran
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := bias pfd cp lpf reg ring tap ilfd cml2cmos psdiv obuf
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: netlists loop ilfd cal layout model datasheet test clean

netlists: $(NETLISTS)

# One leaf a schematic; 'set undo_type memory' keeps parallel xschem runs from clashing.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

loop: netlists
	$(PYTHON) model/foyl.py loop --corner $(CORNER) --rate $(RATE) --view $(VIEW)

# The divider bench at one corner and rate; MC=1 runs the iq bench's fixed-seed mismatch run
# instead: seeds 1-30, two at a time, in build/work/iq/CORNER_RATE/, and prints the worst.
MC ?= 0
ilfd: netlists
ifneq ($(MC),0)
	$(PYTHON) benches/iq.py --mc 30 --parallel 2 --corner $(CORNER) --rate $(RATE)
else
	$(PYTHON) benches/ilfd.py --corner $(CORNER) --rate $(RATE)
endif

# The loop model at one corner and rate: block figures on transistors, bandwidth, margin,
# lock time, the jitter table by source, and the tuning-curve and phase-noise plots.
model: netlists
	$(PYTHON) model/foyl.py model --corner $(CORNER) --rate $(RATE) --noise --plots docs/plots

# The cocotb bench of the logic around the plant model (Icarus): every case, then failures
# and lock_us; known-answer tests of its figures first.
cal:
	$(PYTHON) -m pytest -q tests/test_cal_report.py
	$(PYTHON) tb/cal.py

# Parts of the specification not built yet: each says so and fails (signoff/pending).
layout datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

# What CI runs: the netlists, the known-answer tests, the behavioural loop at each rate, the
# pending list, then signoff run on each configuration in signoff/ and the CPU-minutes by bench.
# Only SIGNOFF PASS is signed off; SIGNOFF OPEN means all that fails is on signoff/pending.
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
test: netlists
	@mkdir -p build
	$(PYTHON) -m pytest -q tests
	@for r in 320 360 400; do echo "== behavioural loop at $$r MHz"; \
	  $(PYTHON) model/foyl.py loop --view behav --rate $$r > build/loop_behav_$$r.txt || exit 1; \
	  grep -E '^(locked|f_i_mhz|quad_err_deg)' build/loop_behav_$$r.txt; \
	  grep -q '^locked = 1' build/loop_behav_$$r.txt \
	    || { echo "behavioural loop did not lock at $$r MHz"; exit 1; }; done
	@echo "== pending list (signoff/pending): what is not met or not built yet"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	@st=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; \
	  signoff run $$c > build/signoff_run_$$n.txt 2>&1; rc=$$?; cat build/signoff_run_$$n.txt; \
	  [ $$rc -eq 0 ] || st=1; done; \
	  echo "== CPU-minutes by bench (R19, R25)"; $(PYTHON) benches/core_minutes.py || st=1; \
	  for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "$$c: $$(tail -n 1 build/signoff_run_$$n.txt)"; done; \
	  exit $$st

clean:
	rm -rf build
