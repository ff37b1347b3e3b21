# ==============================================================================
# Makefile  build, simulate and sign off the NUTASK channel
# ==============================================================================

export PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON   ?= python3
PYTHON_EXE ?= $(PYTHON)
BLOCKS   := limiter rectifier bias hpf follower_pair comparator testmux release
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
CORE     := hpf follower_pair comparator
LEAVES   := limiter
DRAWN    := $(CORE) $(LEAVES)
LAYOUTS  := $(DRAWN:%=build/layout/%.gds)

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Python packages of requirements.txt. The environment lives outside the clone,
# because signoff copies the clone with build/ for every planted fault.
VENV       ?= $(or $(XDG_CACHE_HOME),$(HOME)/.cache)/nutask/venv
VENV_STAMP := $(VENV)/requirements.txt
WITH_VENV  := PATH="$(VENV)/bin:$$PATH"

.PHONY: all netlists layout plot venv demo trip-plot test crossings clean

all: netlists layout model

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

# One Magic run draws the three cells of CORE, and one more each leaf block.
# Magic exits 0 after a script error, so every GDS is removed first and must
# exist afterwards.
CORE_GDS := $(CORE:%=build/layout/%.gds)

$(CORE_GDS) &: layout/core.tcl layout/draw.tcl
	@mkdir -p build/layout
	rm -f $(CORE_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null
	@for gds in $(CORE_GDS); do test -s $$gds || { echo "missing $$gds"; exit 1; }; done

$(LEAVES:%=build/layout/%.gds): build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "missing $@"; exit 1; }

# Picture of the drawn core for the documents
plot: doc/core_layout.png

doc/core_layout.png: layout/plot.py $(CORE_GDS)
	$(PYTHON_EXE) layout/plot.py $@ $(CORE_GDS)

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

venv: $(VENV_STAMP)

# Debian's python3 refuses pip installs, so the packages go into a virtual
# environment, put first on PATH wherever signoff's post scripts or Python run.
# It is made again only when requirements.txt changes its content, and under a
# lock, because every clone on the machine shares it.
$(VENV_STAMP): requirements.txt
	@mkdir -p $(dir $(VENV))
	flock $(VENV).lock sh -c 'cmp -s requirements.txt $@ && exit 0; \
	    rm -rf $(VENV) && $(PYTHON) -m venv $(VENV) && \
	    $(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r requirements.txt && \
	    cp requirements.txt $@'
	@touch $@

# ------------------------------------------------------------------------------
# Demo and tests
# ------------------------------------------------------------------------------

# The 25 mV burst at the typical corner, from a settled filter, with its
# figures and a plot of the burst.
DEMO ?= build/demo

demo: netlists layout venv
	$(WITH_VENV) signoff sim signoff/nutask.toml demo --corner tt_1v80_27C --out $(DEMO)/signoff
	$(WITH_VENV) python3 -m nutask.plot $(DEMO)/signoff/spec/demo/tt_1v80_27C $(DEMO)/frame25_tt.png \
	    --start 140e-6 --stop 440e-6

# The trip over corners and samples, from the values of the last channel run
TRIP_VALUES ?= build/signoff/nutask/spec/values.csv

trip-plot: venv
	$(WITH_VENV) python3 -m nutask.plot_trip $(TRIP_VALUES) doc/trip_spread.png

test: netlists layout model venv
	$(WITH_VENV) python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do $(WITH_VENV) signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# Each block's shortest bench at the four crossing corners, outside CI. Every
# bench runs to the end, and the target fails if any row is missed.
CROSSINGS        := ss_1v98_m20C,ff_1v62_85C,ss_1v62_m20C_rc_low,ff_1v98_85C_rc_high
CROSSING_BENCHES := trip delay testmux limiter_dc clamp power frame50 release
CROSSING_JOBS    ?= 2

crossings: netlists layout venv
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
	    $(WITH_VENV) signoff sim crossings/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 \
	        -j $(CROSSING_JOBS) --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 \
	        || status=1; \
	    cat build/crossings/$$bench.log; \
	done; exit $$status

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Self-test counter flow
# ------------------------------------------------------------------------------

# The stock ORFS flow on sky130hd in build/flow, on two threads, then the
# routed counter's slacks at the slow and fast corners and the routing count.
SELFTEST_GDS := build/flow/results/sky130hd/selftest/base/6_final.gds

.PHONY: flow plot-selftest

flow:
	bash flow/run_flow.sh

# Picture of the routed counter for the documents
plot-selftest:
	@test -s $(SELFTEST_GDS) || { echo "missing $(SELFTEST_GDS): run make flow first"; exit 1; }
	$(PYTHON_EXE) flow/plot_layout.py doc/selftest_layout.png $(SELFTEST_GDS)

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

OSDI := build/model/nutask.osdi

.PHONY: model

model: $(OSDI)

$(OSDI): model/nutask.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Model sweep
# ------------------------------------------------------------------------------

# Depth, carrier and corner over whole reader frames, outside CI. The block runs
# at each corner come first, through the model bench. The page and plot are
# written with the failures too, and the target then fails if any case did.
SWEEP_JOBS ?= 3

.PHONY: sweep

sweep: netlists layout model venv
	@mkdir -p build/sweep && rm -f build/sweep/results.json
	@status=0; $(WITH_VENV) python3 -m nutask.sweep --jobs $(SWEEP_JOBS) --out build/sweep || status=$$?; \
	test -s build/sweep/results.json || exit 1; \
	$(WITH_VENV) python3 -m nutask.sweep_report build/sweep/results.json doc/model_sweep.rst doc/model_sweep.png \
	    || exit 1; exit $$status
