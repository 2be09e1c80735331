# Inskew: make targets. Each bench target runs one bench at one corner (CORNER=tt|ss|ff).
SHELL := /bin/bash
CORNER ?= tt
CFG    := signoff/inskew.toml
PY     ?= python3

.PHONY: all loop blocks spread noise quad model logic flow lint test-model check deps deps-sim wireload pending clean time-top datasheet

all: loop

# The whole loop on transistors at N = 16, started near lock with a phase error: prints
# frequency error, static phase error, reference spur and power; keeps the lock plot.
loop: deps-sim
	signoff sim $(CFG) loop --corner $(CORNER)
	@png=build/signoff/inskew.sim.loop/spec/loop/$(CORNER)/lock_transient.png; \
	  if [ -f $$png ]; then cp $$png docs/lock_$(CORNER).png; echo "plot: docs/lock_$(CORNER).png"; fi

# Every leaf loaded by its next stage: KVCO per band, pump current and match, Gm, the
# filter's per-update transfer, the divider's range.
blocks: deps-sim
	signoff sim $(CFG) blocks --corner $(CORNER)
	@png=build/signoff/inskew.sim.blocks/spec/blocks/$(CORNER)/tuning.png; \
	  if [ -f $$png ]; then cp $$png docs/tuning_$(CORNER).png; echo "plot: docs/tuning_$(CORNER).png"; fi

# The gain path over dies (design review R3-1): bias, gm and cp over 16 fixed mismatch seeds,
# each die's pump current, k1 and a through the model with the code the logic picks at
# N = 12..18: the worst seed's bandwidth and peaking, the spread of Icp x R_eff, the static
# phase error over the seeds, lock from reset with the worst die.
spread: deps-sim
	signoff sim $(CFG) spread --corner $(CORNER)
# The loop's jitter at N = 16, an estimate: the ring's ISF from charge kicks, each source's noise
# (.noise at the ring's points of its cycle, the filter, pump, gm, PFD and divider) through the
# hybrid model; prints jitter_ps, each source's share and L(1 MHz) free-running and in loop;
# keeps the phase-noise plot.
# The plot is kept when a row misses too (signoff sim then exits 1, and so does this target).
noise: deps-sim
	@status=0; signoff sim $(CFG) noise --corner $(CORNER) || status=$$?; \
	  png=build/signoff/inskew.sim.noise/spec/noise/$(CORNER)/phase_noise.png; \
	  if [ -f $$png ]; then cp $$png docs/phase_noise_$(CORNER).png; echo "plot: docs/phase_noise_$(CORNER).png"; fi; \
	  exit $$status

# The loop model fitted to this corner's block runs: bandwidth, peaking, k1, f_z and lock
# time for each N (the logic with the model), then the comparison with the transistor loop;
# writes the fit to tests/cases/fit_$(CORNER).json (the logic bench reads fit_tt and fit_ss).
model: deps-sim
	$(PY) bench/inskew_bench.py model --corner $(CORNER) --dir build/model/$(CORNER)

# The ring and the quadrature generator at 4 GHz, nominal and over 32 fixed mismatch dies
# (delvtrand, sigma 10 mV, on every device of vco and quad), no trim: quadrature spacing
# error and each phase's duty cycle.
quad: deps-sim
	signoff sim $(CFG) quad --corner $(CORNER)

# The logic bench: ctrl in Icarus (cocotb) with the loop model in the loop.
logic: deps-sim
	$(PY) tests/logic/logic_bench.py

# The control logic through OpenROAD-flow-scripts on asap7 (flow/config.mk, flow/ctrl.sdc),
# from scratch, at the slow and fast Liberty corners: prints the routed design's worst setup
# and hold slack, detailed route's DRC count and the slew, capacitance and fanout violators;
# keeps the layout plot.
flow: deps-sim
	signoff sim $(CFG) flow
	@png=build/signoff/inskew.sim.flow/spec/flow/tt/ctrl_routed.png; \
	  if [ -f $$png ]; then cp $$png docs/ctrl_routed.png; echo "plot: docs/ctrl_routed.png"; fi

# The logic: its trim table against its generator, Verilator's lint (every warning), Yosys
# (read_slang, synth, no latch, no loop) and the directed Icarus smoke test (rtl/check.sh).
lint: deps
	rtl/check.sh

# The model's own tests (step response against the closed form, its limits).
test-model: deps-sim
	$(PY) -m unittest discover -s tests/model

# The whole sign-off: every bench at every corner and every planted fault. Only a last line
# of SIGNOFF PASS is signed off; SIGNOFF OPEN means all that failed is on signoff/pending.
# The model's tests and the logic's lint run first. build/check.info names the run (commit,
# whether the tree had uncommitted changes, start time) for make datasheet.
check: deps test-model lint
	@echo "== open items (signoff/pending) =="; cat signoff/pending; echo "=="
	@mkdir -p build
	@commit=$$(git rev-parse HEAD) && porcelain=$$(git status --porcelain) && \
	  { echo "commit = $$commit"; \
	    if [ -z "$$porcelain" ]; then echo "tree = clean"; else echo "tree = modified"; fi; \
	    echo "date = $$(date -u '+%F %T UTC')"; \
	    echo "command = make check"; } > build/check.info
	signoff run $(CFG) 2>&1 | tee build/check.log; status=$${PIPESTATUS[0]}; \
	  tail -n 1 build/check.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; exit $$status

# The datasheet, docs/datasheet.md, from the last sign-off run in build/ (make check) and
# docs/wireload.md (make wireload); copies the run's plots into docs/. It fails, and writes
# nothing, when a file is missing, a line does not parse or a row lacks a figure that is not
# on signoff/pending.
datasheet:
	$(PY) bench/datasheet.py --build build

# The tools named in $(1) that are missing, installed from apt (as root), or else named with
# the command that installs them.
apt_need = need=""; for t in $(1); do command -v $$t >/dev/null || need="$$need $$t"; done; \
  if [ -n "$$need" ]; then \
    if command -v apt-get >/dev/null && [ "$$(id -u)" = 0 ]; then \
      apt-get update -qq && apt-get install -y -qq $$need; \
    else echo "missing:$$need (apt-get install$$need)"; exit 1; fi; fi

# What the simulation targets use, installed on a fresh machine: the system tools from apt
# where they are missing (as root, or the target says what to install), the Python packages
# from pip. ngspice (45, with OSDI) and signoff, the project's sign-off tool, are checked, not
# installed: apt's ngspice is older than the one the kit's models need.
deps-sim:
	@command -v ngspice >/dev/null || { echo "ngspice is missing (version 45 with OSDI)"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing: the project's sign-off tool"; exit 1; }
	@$(call apt_need,patch git iverilog)
	$(PY) -c "import numpy, matplotlib, cocotb" 2>/dev/null || $(PY) -m pip install --quiet --no-cache-dir numpy matplotlib cocotb==2.0.1

# What make check uses besides: the logic's lint (Verilator, from apt where missing) and
# Yosys with read_slang built in (checked: apt's Yosys lacks it).
deps: deps-sim
	@$(call apt_need,verilator)
	@command -v yosys >/dev/null || { echo "yosys is missing (with read_slang built in)"; exit 1; }

# The layout stand-in (not part of make check: it doubles the benches' runs): blocks, loop,
# noise, quad and spread at wire = 1 and wire = 2 at each corner named (CORNER="tt ss ff" for
# all three), every row's figure and margin at both into docs/wireload.md (generated by
# bench/wireload.py). About 15 minutes of wall time a corner on 8 cores.
wireload: deps-sim
	$(PY) bench/wireload.py --corner "$(CORNER)"

# A 20 ns run of the whole top deck, timed (design review DR9: what sets the loop's length).
time-top: deps-sim
	$(PY) bench/time_top.py --corner $(CORNER)

pending:
	@cat signoff/pending

clean:
	rm -rf build
