# ----------------------------------------------------------------------------
# Makefile   naktone build, benches and tests
# ----------------------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG     := signoff/naktone.toml
BENCHES    := tone quiet startup stability offset trim idle integrators bankreturn phases views capture tgate \
              bias_ok supply_trip
CORNERS    := typ slow_cold fast_hot
JOBS       ?= $(shell nproc)

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
VVP        := build/rtl/offset_search.vvp
GATES      := build/synth/search_gates.spice

.PHONY: all netlists rtl synth typ corners crossings layout response test clean run-% cross-%

all: netlists rtl synth

# ---------------------------------------------------------------- netlists
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit $* (see $@.log)"; exit 1; }

# ---------------------------------------------------------------- logic
rtl: $(VVP)

$(VVP): rtl/offset_search.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

synth: $(GATES)

# The script reads the Liberty file from build/synth, because Yosys
# scripts do not expand environment variables.
$(GATES): rtl/offset_search.sv synth/search.ys synth/gates_spice.py
	@mkdir -p $(@D)
	ln -sf $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
	    build/synth/sg13g2_stdcell_typ.lib
	yosys -q -l build/synth/yosys.log synth/search.ys
	python3 synth/gates_spice.py build/synth/search.json $@

# ---------------------------------------------------------------- benches
# Each bench is one signoff run on one core, and make runs them side by
# side. Every run has its own folder, because signoff locks a folder.
typ: all
	@$(MAKE) --no-print-directory -O -j$(JOBS) $(addprefix run-typ-,$(BENCHES))

# Sign-off runs the long benches off typ on the timed phase view. This
# target keeps every cell at transistor level at every corner.
corners: all
	@NAKTONE_PHASES=transistor $(MAKE) --no-print-directory -O -j$(JOBS) \
	    $(foreach corner,$(CORNERS),$(addprefix run-$(corner)-,$(BENCHES))) \
	    run-slow_cold-slowbias

run-%:
	@stem=$*; corner=$$(echo $$stem | sed -E 's/^(typ|slow_cold|fast_hot)-.*/\1/'); \
	bench=$${stem#$$corner-}; \
	signoff sim $(CONFIG) $$bench --corner $$corner -j 1 --out build/signoff/sim-$*

# Each block's shortest bench once at the crossings that the corners leave
# out: fast and hot at 1.08 V, slow and hot at 1.08 V (with wcs, typical
# and bcs passives), and passives against transistors from the crossings
# configuration. Not part of CI.
CROSS_BENCHES := startup bias_ok supply_trip stability tgate phases offset trim
CROSS_CONFIG  := crossings/naktone_crossings.toml
CROSSINGS     := fast_hot+vdd~1.08 slow_cold+temp~85 slow_hot+kit slow_hot_bcs+kit \
                 slow_cold_bcs+kit fast_hot_wcs+kit

# The supply_trip bench ramps VDD itself, so a crossing at another VDD is
# its run at the corner alone and is left out.
crossings: all
	@$(MAKE) --no-print-directory -O -j$(JOBS) -k \
	    $(filter-out cross-%vdd~1.08+supply_trip, \
	    $(foreach cross,$(CROSSINGS),$(addprefix cross-$(cross)+,$(CROSS_BENCHES))))

# cross-CORNER+PARAMETER~VALUE+BENCH, or kit in place of a parameter. The
# benches whose rows are all mismatch rows take a few samples, and the
# supply detector the 20 of its own row.
CROSS_SAMPLED := bias_ok offset trim
CROSS_SAMPLES := 5

cross-%:
	@stem='$*'; corner=$${stem%%+*}; rest=$${stem#*+}; at=$${rest%%+*}; bench=$${rest#*+}; \
	[ "$$at" = kit ] && set -- || set -- --at "$${at/\~/=}"; \
	case " $(CROSS_SAMPLED) " in *" $$bench "*) samples=$(CROSS_SAMPLES);; *) samples=0;; esac; \
	[ "$$bench" = supply_trip ] && samples=20; \
	signoff sim $(CROSS_CONFIG) $$bench --corner $$corner -j 1 --samples $$samples "$$@" \
	    --out build/signoff/cross-$$corner-$${at/\~/-}-$$bench

layout:
	@echo "make layout: the drawn integrator is not built yet (listed in signoff/pending)"; exit 1

response:
	@echo "make response: the filter model is not built yet (listed in signoff/pending)"; exit 1

# ---------------------------------------------------------------- tests
test: all
	python3 -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build
