# majclk: the project's commands. signoff is the sign-off tool (on PATH); ngspice runs the decks.
#   make sim                    the main job: the transistor loop at the typical corner
#   make sim BENCH=bands CORNER=slow
#   make test                   the project's own tests (tests/); installs its Python packages first
#   make signoff                the whole sign-off run: the drawn ring core alone, then the PLL (every
#                               bench, every corner, the faults)
#   make layout                 the ring core's GDS (layout/ring_core.py, $PYTHON_EXE with the kit's
#                               KLayout module and gdstk) into build/layout/; never committed
#   make dr8                    design review DR-8: the ring bench on the schematic and on the drawn ring
#   make behav                  the behavioural reference loop (benches/behav_loop.sp)
#   make plots                  the PNGs in docs/ from the runs that make them (installs matplotlib)
BENCH  ?= loop
CORNER ?= typ
PYTHON ?= python3

LAYOUT  = build/layout/ring_core.gds
CORNERS = typ slow slow_cold fast fast_hot

.PHONY: deps layout-deps layout sim test signoff behav plots dr8 clean

sim: deps layout
	signoff sim signoff/majclk.toml $(BENCH) --corner $(CORNER)

# the Python packages the project imports (PyPI): the tests, the cocotb bench and the plots
deps:
	$(PYTHON) -m pip install -q pytest cocotb numpy matplotlib

# the layout script runs in the Python that has the kit's KLayout module ($PYTHON_EXE); gdstk from PyPI
layout-deps:
	@test -n "$(PYTHON_EXE)" || { echo "make: PYTHON_EXE (the Python with the klayout module) is not set"; exit 1; }
	$(PYTHON_EXE) -m pip install -q gdstk

# rebuilt every time: the script is the source, and it runs in seconds
layout: layout-deps
	$(PYTHON_EXE) layout/ring_core.py $(LAYOUT)

# --durations: each test's time in the log (the block benches are most of make test's time)
test: deps layout
	$(PYTHON) -m pytest -q --durations=12 tests

signoff: deps layout
	signoff run signoff/ring_core.toml
	signoff run signoff/majclk.toml

behav:
	mkdir -p build/behav && cd build/behav && ngspice -b ../../benches/behav_loop.sp > behav_loop.log 2>&1 && grep -E "^(sp_ps|vint_end|dvint_mv) =" behav_loop.log

# design-review DR-8: the drawn ring against its schematic at the same tail current (the ring bench,
# every corner; the ratio goes in docs/review.md), then the bands bench's iunit window on the drawn ring
dr8: deps layout
	for c in $(CORNERS); do \
	  signoff sim signoff/ring_core.toml ring --corner $$c --schematic --out build/dr8/schematic_$$c || exit 1; \
	  signoff sim signoff/ring_core.toml ring --corner $$c --out build/dr8/drawn_$$c || exit 1; \
	  MAJCLK_DR8=1 signoff sim signoff/majclk.toml bands --corner $$c --out build/dr8/bands_$$c || exit 1; \
	done

plots: deps
	$(PYTHON) tools/plots.py

clean:
	rm -rf build
