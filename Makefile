# majclk: the project's commands. signoff is the sign-off tool (on PATH); ngspice runs the decks.
#   make sim                    the main job: the transistor loop at the typical corner
#   make sim BENCH=bands CORNER=slow
#   make test                   the project's own tests (tests/); installs its Python packages first
#   make signoff                the whole sign-off run (every bench, every corner, the faults)
#   make behav                  the behavioural reference loop (benches/behav_loop.sp)
#   make plots                  the PNGs in docs/ from the runs that make them (installs matplotlib)
BENCH  ?= loop
CORNER ?= typ
PYTHON ?= python3

.PHONY: deps sim test signoff behav plots dr8 clean

sim: deps
	signoff sim signoff/majclk.toml $(BENCH) --corner $(CORNER)

# the Python packages the project imports (PyPI): the tests, the cocotb bench and the plots
deps:
	$(PYTHON) -m pip install -q pytest cocotb numpy matplotlib

# --durations: each test's time in the log (the block benches are most of make test's time)
test: deps
	$(PYTHON) -m pytest -q --durations=12 tests

signoff: deps
	signoff run signoff/majclk.toml

behav:
	mkdir -p build/behav && cd build/behav && ngspice -b ../../benches/behav_loop.sp > behav_loop.log 2>&1 && grep -E "^(sp_ps|vint_end|dvint_mv) =" behav_loop.log

# design-review DR-8: the bands bench's wire-load sensitivity run, at typ (recorded in docs/review.md)
dr8:
	MAJCLK_DR8=1 signoff sim signoff/majclk.toml bands --corner typ

plots: deps
	$(PYTHON) tools/plots.py

clean:
	rm -rf build
