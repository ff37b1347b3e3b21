# ==============================================================================
# Makefile  build, simulate and sign off the NUTASK channel
# ==============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3
BLOCKS   := limiter rectifier bias hpf follower_pair comparator testmux
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)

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

clean:
	rm -rf build
