# ilitrace: netlists, logic builds, benches and the check.
# `make check` is the test command that the README and .ci/run give.

SHELL    := /bin/bash
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(patsubst %,build/cells/%.spice,$(CELLS))
CORNER   ?= typ

.PHONY: all netlists logic tests check loop model-plot dco-plot pdk clean layout

all: netlists logic

pdk:
	@test -n "$(PDK_ROOT)" && test -d "$(PDK_ROOT)/ihp-sg13g2" || \
	  { echo "error: PDK_ROOT is not set, or holds no ihp-sg13g2" >&2; exit 1; }

# xschem leaf cells to SPICE subcircuits (generated; not committed).
netlists: pdk $(NETLISTS)

build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym) | build/cells
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o $(CURDIR)/build/cells -N $*.spice $< > build/cells/$*.xschem.log 2>&1 || \
	  { echo "error: xschem failed on $<; see build/cells/$*.xschem.log" >&2; exit 1; }
	@grep -qi "^\.subckt $* " $@ || { echo "error: $@ has no .subckt $*" >&2; exit 1; }

build/cells:
	mkdir -p $@

# The logic: elaborated and synthesised by Yosys (read_slang), so that a break in rtl/ stops the
# check at once. The benches compile it again, for d_cosim, in their own run folders.
logic: | build/logic
	yosys -q -l build/logic/synth.log -p "read_slang rtl/*.sv; synth -top ilitrace_logic; stat" > /dev/null || \
	  { echo "error: yosys failed on rtl/; see build/logic/synth.log" >&2; exit 1; }

build/logic:
	mkdir -p $@

# The measurement code's own tests (known answers, swapped inputs, garbled files).
tests:
	$(PYTHON) -m pytest -q tests

# The test command: the tests, every check of the sign-off (the drawn DCO core's first, then the
# whole part's), then the list of what is not met yet. Either run's failure fails the check.
check: tests netlists logic layout
	signoff run signoff/dco_core.toml; core=$$?; \
	signoff run signoff/ilitrace.toml; status=$$?; \
	echo "== signoff/pending =="; cat signoff/pending; \
	if [ $$core -ne 0 ]; then exit $$core; fi; exit $$status

# The loop at one corner (CORNER=typ by default): the settle bench from reset and the transistor
# deck started in lock, each on its own runs, and the lock-transient plot of both.
loop: netlists logic
	signoff sim signoff/ilitrace.toml settle loop --corner $(CORNER) --samples 0 --out build/loop-$(CORNER)
	$(PYTHON) benches/plot_loop.py build/loop-$(CORNER) doc/lock_transient.png

# The model at one corner (CORNER=typ by default) and its phase-noise plot by source.
model-plot: netlists
	ILITRACE_PLOT=$(CURDIR)/doc/phase_noise.png signoff sim signoff/ilitrace.toml model --corner $(CORNER) --out build/model-$(CORNER)

# The DCO's tuning bands at the three corners (the dco bench's own code tables) and their plot.
dco-plot: netlists
	for c in slow typ fast; do signoff sim signoff/ilitrace.toml dco --corner $$c --samples 0 --out build/dco-$$c || exit 1; done
	$(PYTHON) benches/plot_dco.py doc/dco_tuning.png build/dco-slow build/dco-typ build/dco-fast --run "signoff sim dco on commit $$(git rev-parse --short HEAD)"

# The DCO core's layout: Magic runs layout/dco_core.tcl in build/layout/ and writes dco_core.gds
# there (never committed); EXTBlock goes over the rppd bodies after it (layout/extblock.py, with
# the klayout module of $PYTHON_EXE). Checked by `signoff run signoff/dco_core.toml`.
layout: pdk
	@mkdir -p build/layout && rm -f build/layout/*.mag build/layout/*.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  $(CURDIR)/layout/dco_core.tcl > magic.log 2>&1 < /dev/null
	@test -s build/layout/dco_core.gds || { echo "error: Magic wrote no GDS; see build/layout/magic.log" >&2; exit 1; }
	$${PYTHON_EXE:-python3} layout/extblock.py build/layout/dco_core.gds dco_core
	@grep -E "^(AREA|TRUNK)" build/layout/magic.log

clean:
	rm -rf build
