# Paildo digital LDO
#   make sim  [BENCH=ripple] [CORNER=tt] [TEMP=27] [VIN=0.80] [ILOAD=200u]
#   make mc   [CORNER=tt] [SAMPLES=30]
#   make test
#   make model-compare [CORNER=tt]
#   make model-load-sweep | model-spectrum | model-load-steps [CORNER=tt]

CONFIG  := signoff/ldo.toml
CORNERS := tt slow fast
BENCHES := ripple regulation quiescent supply_step load_step startup offset kick unit_iv comparator_noise path controller flow
TAKES_ILOAD := ripple regulation quiescent startup
BENCH   ?= ripple
CORNER  ?= tt
SAMPLES ?= 30
PYTHON  ?= python3

COSIM := build/cosim/ldo_controller_cosim.so
PACKAGES := build/packages.stamp
GDS   := build/gds/ldo_array.gds
MERGED := build/extracted/ldo_array_merged.spice
COMPARATOR_GDS    := build/gds/ldo_comparator.gds
COMPARATOR_MERGED := build/extracted/ldo_comparator_merged.spice
DECAP_GDS         := build/gds/ldo_decap.gds
DECAP_EXTRACTED   := build/extracted/ldo_decap.spice
EXTRACTED := $(MERGED) $(COMPARATOR_MERGED) $(DECAP_EXTRACTED)

# ARGUMENTS
number     := ^-?[0-9]+([.][0-9]+)?$$
with_unit  := ^[0-9]+([.][0-9]+)?[munp]?$$
check_word  = $(if $(filter $(1),$(2)),,$(error $(3)=$(1) is not accepted; use one of: $(2)))
check_match = $(if $(1),$(if $(shell echo '$(1)' | grep -E '$(2)'),,$(error $(3)=$(1) is malformed; $(4))))

# RANGES
# VIN from VREF, below which the array has no headroom, to the 1.32 V top of the kit's lv cell
# corners; TEMP over the kit's -40 to 125 C; ILOAD up to 1 mA, about the array's full-on current
# at typical. A slip such as ILOAD=5 (amperes) would otherwise start a whole-circuit run.
VIN_RANGE   := 0.70 1.32
TEMP_RANGE  := -40 125
ILOAD_RANGE := 1e-6 1e-3
amperes     = $(shell echo '$(1)' | sed -e 's/m$$/e-3/' -e 's/u$$/e-6/' -e 's/n$$/e-9/' -e 's/p$$/e-12/')
in_range    = $(shell awk 'BEGIN { exit !($(1) >= $(word 1,$(2)) && $(1) <= $(word 2,$(2))) }' && echo yes)
check_range = $(if $(1),$(if $(call in_range,$(2),$(3)),,$(error $(4)=$(1) is out of range; $(5))))

AT := $(if $(TEMP),--at temp=$(TEMP)) $(if $(VIN),--at vdd=$(VIN)) $(if $(ILOAD),--at iload=$(ILOAD))

.DELETE_ON_ERROR:

.PHONY: all sim mc test cosim flow arguments layout extract layout-png rules crossings comparator-schematic \
        model-compare model-fit limit-cycle \
        model-load-sweep model-spectrum model-load-steps datasheet clean

all: cosim extract

arguments:
	$(call check_word,$(CORNER),$(CORNERS),CORNER)
	$(call check_word,$(BENCH),$(BENCHES),BENCH)
	$(call check_match,$(TEMP),$(number),TEMP,give degrees Celsius as a plain number such as 27 or -10)
	$(call check_match,$(VIN),$(number),VIN,give volts as a plain number such as 0.80)
	$(call check_match,$(ILOAD),$(with_unit),ILOAD,give amperes as a number with an optional m u n or p such as 200u)
	$(call check_range,$(TEMP),$(TEMP),$(TEMP_RANGE),TEMP,give -40 to 125 degrees Celsius)
	$(call check_range,$(VIN),$(VIN),$(VIN_RANGE),VIN,give 0.70 to 1.32 volts)
	$(call check_range,$(ILOAD),$(call amperes,$(ILOAD)),$(ILOAD_RANGE),ILOAD,give 1u to 1m amperes)
	$(if $(ILOAD),$(if $(filter $(BENCH),$(TAKES_ILOAD)),,$(error BENCH=$(BENCH) takes no ILOAD; the benches that do are: $(TAKES_ILOAD))))
	$(call check_match,$(SAMPLES),^[0-9]+$$,SAMPLES,give a whole number such as 30)
	@true

# BUILD
# The Python packages that the measurements and tests import (requirements.txt).
$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install -q --root-user-action=ignore -r requirements.txt
	mkdir -p $(@D) && touch $@

cosim: $(COSIM)

$(COSIM): rtl/ldo_controller.sv sim/ldo_controller_cosim.v sim/sg13g2_lgcp_1.v sim/build_cosim.sh
	bash sim/build_cosim.sh build/cosim

# The controller through the stock OpenROAD flow, with its netlists, SPEF and reports in build/flow/final.
FLOWED := build/flow/final/ldo_controller.v

flow: $(FLOWED)

$(FLOWED): rtl/ldo_controller.sv $(wildcard flow/*)
	NUM_CORES=2 bash flow/run.sh build/flow

design/array.spice: design/array.py
	$(PYTHON) design/array.py > $@

# LAYOUT
# The kit's PCell library preprocesses into /tmp as it loads, so two scripts that draw with it run
# one at a time, from any checkout on the machine.
PCELLS := flock /tmp/paildo_pcells.lock $(PYTHON)

layout: $(GDS) $(COMPARATOR_GDS) $(DECAP_GDS)

$(GDS): layout/array.py
	$(PCELLS) layout/array.py

$(COMPARATOR_GDS): layout/comparator.py
	$(PCELLS) layout/comparator.py

$(DECAP_GDS): layout/decap.py
	$(PCELLS) layout/decap.py

# Magic's extraction, and the copy with each multi-finger transistor as one device that the
# whole-circuit benches simulate (signoff/ldo.toml).
extract: $(MERGED) $(COMPARATOR_MERGED) $(DECAP_EXTRACTED)

$(MERGED): $(GDS) layout/merge_fingers.py
	signoff extract signoff/ldo_array.toml
	$(PYTHON) layout/merge_fingers.py build/extracted/ldo_array.spice $@

$(COMPARATOR_MERGED): $(COMPARATOR_GDS) design/comparator.spice layout/merge_fingers.py
	signoff extract signoff/ldo_comparator.toml
	$(PYTHON) layout/merge_fingers.py build/extracted/ldo_comparator.spice $@

# The bank has no transistor, so its extraction needs no merge.
$(DECAP_EXTRACTED): $(DECAP_GDS) design/decap.spice
	signoff extract signoff/ldo_decap.toml

layout-png: $(GDS) $(COMPARATOR_GDS) $(DECAP_GDS)
	$(PYTHON) layout/plot.py $(GDS) doc/ldo_array.png
	$(PYTHON) layout/plot.py $(COMPARATOR_GDS) doc/ldo_comparator.png
	$(PYTHON) layout/plot.py $(DECAP_GDS) doc/ldo_decap.png

rules: $(GDS) $(COMPARATOR_GDS) $(DECAP_GDS)
	$(PYTHON) layout/rules.py $(GDS) --top ldo_array
	$(PYTHON) layout/rules.py $(COMPARATOR_GDS) --top ldo_comparator
	$(PYTHON) layout/rules.py $(DECAP_GDS) --top ldo_decap

# CROSSINGS
# Once, outside CI: writes doc/crossings.md.
crossings: $(PACKAGES) $(COSIM) $(EXTRACTED)
	$(PYTHON) bench/crossings.py

# SIMULATION
# Each bench builds only what it simulates: the whole circuit needs the controller library and the
# extracted array and comparator, the comparator's own benches its extraction, and the power
# replay, the path bench and the reset test the routed controller.
WHOLE := $(COSIM) $(EXTRACTED)
NEEDS_ripple           := $(WHOLE)
NEEDS_regulation       := $(WHOLE)
NEEDS_supply_step      := $(WHOLE)
NEEDS_load_step        := $(WHOLE)
NEEDS_startup          := $(WHOLE)
NEEDS_quiescent        := $(WHOLE) $(FLOWED)
NEEDS_offset           := $(COMPARATOR_MERGED)
NEEDS_kick             := $(COMPARATOR_MERGED)
NEEDS_comparator_noise := $(COMPARATOR_MERGED)
NEEDS_path             := $(FLOWED) $(COMPARATOR_MERGED)
NEEDS_controller       := $(FLOWED)
WAVE_BENCHES := ripple regulation quiescent supply_step load_step startup
SIM_OUT = build/sim/$(BENCH)_$(CORNER)

sim: arguments $(PACKAGES) $(NEEDS_$(BENCH))
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(AT) --out $(SIM_OUT)
	$(if $(filter $(BENCH),$(WAVE_BENCHES)),$(PYTHON) -m paildo.waveplot $(SIM_OUT) $(SIM_OUT)/vout.png)

mc: BENCH = offset
mc: arguments $(PACKAGES) $(COSIM) $(EXTRACTED)
	signoff sim $(CONFIG) offset --corner $(CORNER) --samples $(SAMPLES) $(AT)

# TESTS
test: $(PACKAGES) $(COSIM) $(EXTRACTED) $(FLOWED)
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory rules
	set -e; for config in $$(ls signoff/*.toml | grep -v '[.]limits[.]toml$$'); do \
	  signoff run $$config; \
	done

# COMPARATOR SCHEMATIC
# The whole-circuit benches and the offset row simulate the extracted comparator. At each change of
# the comparator its schematic is run too, over the same 30 samples, with the kick bench beside it
# (about 20 CPU minutes in all). Outside CI.
SCHEMATIC_OUT ?= build/sim/comparator_schematic

comparator-schematic: $(PACKAGES)
	set -e; for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) offset --schematic --samples 30 --corner $$corner --out $(SCHEMATIC_OUT)/offset_$$corner; \
	  signoff sim $(CONFIG) kick --schematic --corner $$corner --out $(SCHEMATIC_OUT)/kick_$$corner; \
	done

# DATASHEET
# From the folders of a finished sign-off run (make test, or .ci/run) and of make
# comparator-schematic; simulates nothing.
RUN            ?= build/signoff/ldo
ARRAY_RUN      ?= build/signoff/ldo_array
COMPARATOR_RUN ?= build/signoff/ldo_comparator
DECAP_RUN      ?= build/signoff/ldo_decap

datasheet: $(PACKAGES)
	$(PYTHON) -m paildo.datasheet --run $(RUN) --array-run $(ARRAY_RUN) --comparator-run $(COMPARATOR_RUN) --decap-run $(DECAP_RUN) \
	  --schematic $(SCHEMATIC_OUT) --out doc/datasheet.md --plots doc/plots

# MODEL
# The ripple bench at one corner: transistors and model side by side (about 7 minutes).
MODEL_OUT = build/model/$(CORNER)
MODEL_RUN = $(MODEL_OUT)/fit/spec/ripple/$(CORNER)

model-compare: arguments $(PACKAGES) $(COSIM) $(EXTRACTED)
	signoff sim $(CONFIG) ripple --corner $(CORNER) --out $(MODEL_OUT)/compare
	$(PYTHON) -m paildo.model_compare $(MODEL_OUT)/compare/spec/ripple/$(CORNER)/command.log --corner $(CORNER)

# The loop's half-clock difference equation over the load's place between two unit steps, for
# the proportional cell's weight and the comparator's decision feedback (a second, outside CI).
limit-cycle:
	$(PYTHON) -m model.limit_cycle

# Records too long for CI, from the model fitted at CORNER by the ripple bench without its
# whole-circuit run. Each prints a Markdown table for doc/model_records.md.
# signoff reports the ripple rows as unmeasured without the whole-circuit run and exits 1, so the
# fit is judged by the bench's own last model figure instead.
model-fit: arguments $(PACKAGES) $(EXTRACTED)
	-PAILDO_MODEL_ONLY=1 signoff sim $(CONFIG) ripple --corner $(CORNER) --out $(MODEL_OUT)/fit
	grep -q '^model_fit_pcell_ratio_60mv = ' $(MODEL_RUN)/command.log

model-load-sweep: model-fit
	$(PYTHON) -m paildo.model_records load-sweep $(MODEL_RUN)

model-spectrum: model-fit
	$(PYTHON) -m paildo.model_records spectrum $(MODEL_RUN)

model-load-steps: model-fit
	$(PYTHON) -m paildo.model_records load-steps $(MODEL_RUN)

clean:
	rm -rf build
