# ==============================================================================
# Makefile  build, simulate and sign off the NUTASK channel
# ==============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3
BLOCKS   := limiter rectifier bias hpf follower_pair comparator testmux
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists demo test clean

all: netlists

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

# ------------------------------------------------------------------------------
# Demo and tests
# ------------------------------------------------------------------------------

# The 25 mV burst at the typical corner, with its figures and a plot.
demo: netlists
	signoff sim signoff/nutask.toml frame25 --corner tt_1v80_27C
	$(PYTHON) -m nutask.plot build/signoff/nutask.sim.frame25/spec/frame25/tt_1v80_27C build/demo/frame25_tt.png

test: netlists
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
