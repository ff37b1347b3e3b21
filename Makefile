# ==============================================================================
# Makefile  build, simulate and sign off the NUTASK channel
# ==============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON   ?= python3
PYTHON_EXE ?= $(PYTHON)
BLOCKS   := limiter rectifier bias hpf follower_pair comparator testmux
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
DRAWN    := hpf follower_pair comparator
LAYOUTS  := $(DRAWN:%=build/layout/%.gds)

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists layout plot demo test clean

all: netlists layout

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
# Layout
# ------------------------------------------------------------------------------

layout: $(LAYOUTS)

# One Magic run draws the three cells of CORE. Magic exits 0 after a script
# error, so every GDS is removed first and must exist afterwards.
$(LAYOUTS) &: layout/core.tcl
	@mkdir -p build/layout
	rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null
	@for gds in $(LAYOUTS); do test -s $$gds || { echo "missing $$gds"; exit 1; }; done

# Picture of the drawn core for the documents
plot: doc/core_layout.png

doc/core_layout.png: layout/plot.py $(LAYOUTS)
	$(PYTHON_EXE) layout/plot.py $@ $(LAYOUTS)

# ------------------------------------------------------------------------------
# Demo and tests
# ------------------------------------------------------------------------------

# The 25 mV burst at the typical corner, with its figures and a plot.
demo: netlists
	signoff sim signoff/nutask.toml frame25 --corner tt_1v80_27C
	$(PYTHON) -m nutask.plot build/signoff/nutask.sim.frame25/spec/frame25/tt_1v80_27C build/demo/frame25_tt.png

test: netlists layout
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
