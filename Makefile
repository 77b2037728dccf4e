# ----------------------------------------------------------------------
# Makefile  Design runs and checks of mestau
# ----------------------------------------------------------------------

PYTHON  ?= python3
STATE   ?= 2
MODEL   ?= benches/model.py
TRIM    ?= 3
CORNER  ?= tt
JOBS    ?= 2
RUNSPICE = $(PYTHON) tools/runspice.py
SIGNOFF  = signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
DRC_DECK = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
CORE_GDS = build/gds/ttd_core.gds
CORE_NETLIST = build/extracted/ttd_core.spice

# design runs simulate the extracted core, as sign-off does
EXTRACTED = MESTAU_EXTRACTED=1

state0 = $(shell echo $$(( $(STATE) & 1 )))
state1 = $(shell echo $$(( ($(STATE) >> 1) & 1 )))

.PHONY: typ testmode testmode-model ring-start corners mc check test signoff ring-law review crossings clean \
        layout extract layout-png datasheet-plots counter-flow trim-record crossing-rings

# ----------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------

typ: extract
	$(EXTRACTED) $(RUNSPICE) benches/typ.sp --corner $(CORNER) --folder build/typ-$(STATE) \
	  --param state0v=$(state0) --param state1v=$(state1)
	$(PYTHON) benches/typ_post.py build/typ-$(STATE) $(STATE)

testmode: extract
	$(RUNSPICE) --corner $(CORNER) --header build/testmode/header.sp
	echo ".include $(CURDIR)/build/extracted/ttd_core.spice" > build/testmode/netlist.sp
	SIGNOFF_HEADER=$(CURDIR)/build/testmode/header.sp \
	SIGNOFF_NETLIST=$(CURDIR)/build/testmode/netlist.sp \
	SIGNOFF_DIR=$(CURDIR)/build/testmode \
	SPICE_USERINIT_DIR=$(CURDIR)/build/testmode \
	  $(PYTHON) benches/trimmed.py --testmode $(TRIM)

# ring frequency and time to full swing at every code and state, on transistors
ring-start: extract
	$(PYTHON) tools/ring_start.py --jobs 3

# counter words on the model through d_cosim, every corner, code and state
testmode-model: extract
	$(PYTHON) tools/testmode_model.py --model $(MODEL)

corners:
	$(SIGNOFF) sim signoff/mestau.toml tone
	$(SIGNOFF) sim signoff/mestau.toml p1db
	$(SIGNOFF) sim signoff/mestau.toml trimmed --samples 0

mc:
	$(SIGNOFF) sim signoff/mestau.toml trimmed --corner tt

ring-law: extract
	$(EXTRACTED) $(PYTHON) tools/ring_law.py --jobs 3

# shortest block benches and the whole trimmed bench at the range
# crossings, once, outside sign-off
crossings: extract
	$(PYTHON) tools/crossings.py --jobs 3

# test ring at the passive crossings, outside sign-off
crossing-rings: extract
	$(PYTHON) tools/crossings.py --rings --jobs 3

# the trimmed bench at every end of the supply and temperature ranges
# and at sixteen mismatch samples that sign-off does not judge, and the
# code of a 1.2 V, 27 C search held at each end
trim-record: extract
	$(PYTHON) tools/trim_record.py --jobs 3 --commit "commit $$(git rev-parse --short HEAD)"

# cell response, trim sweep and headroom for the design review
REVIEW_CORNERS = tt slow fast slow_hot slow_cold_high fast_hot_low fast_cold \
                 slow_passive_bcs fast_passive_wcs
REVIEW_POINTS  = $(foreach corner,$(REVIEW_CORNERS),$(foreach code,0 1 2 3 4 5 6 7,$(corner)-$(code)))

review: extract
	rm -rf build/review
	$(EXTRACTED) $(MAKE) -j$(JOBS) $(REVIEW_POINTS:%=build/review/%.txt)
	$(PYTHON) tools/review_table.py build/review

# one review point, named CORNER-CODE
build/review/%.txt:
	@mkdir -p $(@D)
	corner=$(word 1,$(subst -, ,$*)); code=$(word 2,$(subst -, ,$*)); \
	$(RUNSPICE) benches/cell_ac.sp --corner $$corner --folder build/review/$* \
	  --param trim0v=$$(( code & 1 )) --param trim1v=$$(( (code >> 1) & 1 )) \
	  --param trim2v=$$(( (code >> 2) & 1 )) > $@.part && \
	$(PYTHON) benches/cell_ac_post.py build/review/$* >> $@.part && mv $@.part $@

# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

layout:
	$(KLAYOUT_PYTHON) layout/ttd_core.py $(CORE_GDS)

# The design runs take the drawn core only when its sources change,
# because a redrawn GDS stops every run that is using the old netlist.
$(CORE_GDS): layout/ttd_core.py
	$(KLAYOUT_PYTHON) layout/ttd_core.py $(CORE_GDS)

# kit DRC on one thread, then the quick LVS match and extraction
extract: $(CORE_NETLIST)

$(CORE_NETLIST): $(CORE_GDS) $(wildcard circuit/ttd_*.sp) signoff/core.toml
	rm -rf build/drc
	$(KLAYOUT_PYTHON) $(DRC_DECK) --path=$(CORE_GDS) --topcell=ttd_core \
	  --run_dir=build/drc --mp=1 --no_density
	$(SIGNOFF) extract signoff/core.toml ttd_core

layout-png: layout
	$(KLAYOUT_PYTHON) layout/plot.py $(CORE_GDS) doc/ttd_core_layout.png 450

# datasheet curves from the last whole sign-off run and the review runs
# at tt (needs the packages of doc/requirements.txt)
datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py build/signoff/mestau build/review doc

# ----------------------------------------------------------------------
# Counter flow
# ----------------------------------------------------------------------

# ORFS from synthesis to the routed counter, then OpenSTA at slow and fast
counter-flow:
	bash flow/counter.sh

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

check: test layout signoff

test:
	$(PYTHON) -m pytest tests -q

signoff:
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
