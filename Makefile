PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
LEAVES := $(basename $(notdir $(wildcard xschem/lm_*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_CELLS := lm_quad lm_mirror lm_rfstage
LAYOUTS := $(CORE_CELLS:%=$(BUILD)/layout/%.gds)
MERGED := $(CORE_CELLS:%=$(BUILD)/merged/%.spice)
BENCHES := top conv ifbw s11 wake tia_loop startup iip3 noise comp trimdac trim_loop

.PHONY: all netlists rtl layout merged pytest signoff test typical benches clean

all: netlists rtl layout merged

# LEAF NETLISTS
netlists: $(NETLISTS)

# xschem writes nothing when HOME has no .xschem folder, so make it first
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat $(@D)/$*.log; echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# TRIM LOGIC FOR D_COSIM
rtl: $(BUILD)/rtl/lm_trim.vvp

$(BUILD)/rtl/lm_trim.vvp: rtl/lm_trim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# DRAWN CORE
# One Magic script draws the three cells of lm_core; GDS stays under build/.
layout: $(LAYOUTS)

$(LAYOUTS) &: $(wildcard layout/*.tcl)
	@mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lm_core.tcl >$(BUILD)/layout/magic.log 2>&1 \
	  || { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	@for gds in $(LAYOUTS); do test -s $$gds || { tail -20 $(BUILD)/layout/magic.log; echo "no $$gds"; exit 1; }; done

# Magic's extraction writes one device a finger; the benches simulate it with the
# parallel fingers merged, every capacitor kept (signoff's own match checks the result)
merged: $(MERGED)

$(BUILD)/merged/%.spice: $(BUILD)/layout/%.gds $(BUILD)/xschem/%.spice python/launchmix/merge_fingers.py
	signoff extract layout/extract.toml $* >$(BUILD)/merged.$*.log 2>&1 || { cat $(BUILD)/merged.$*.log; exit 1; }
	PYTHONPATH=python python3 -m launchmix.merge_fingers $(BUILD)/extracted/$*.spice $@

# layout plots for the README, committed: make plots after a layout change
PYTHON_EXE ?= python3
.PHONY: plots
plots: layout
	$(PYTHON_EXE) layout/plot.py $(BUILD)/layout doc/plots

# TESTS
pytest:
	PYTHONPATH=python python3 -m pytest -q tests

# The configurations run side by side, so the short ones fill the cores that the long
# one leaves idle; each log is printed whole once all have ended.
signoff: all
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@mkdir -p $(BUILD)/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { signoff run $$config >$(BUILD)/logs/$$name.log 2>&1; echo $$? >$(BUILD)/logs/$$name.status; } & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat $(BUILD)/logs/$$name.log; \
	  test "$$(cat $(BUILD)/logs/$$name.status)" = 0 || status=1; \
	done; exit $$status

test: pytest signoff

# whole circuit at the typical corner: the top bench alone, trim sequence and mixing
typical: all
	signoff sim signoff/launchmix.toml top --corner tt

# every bench at the typical corner side by side (make -j8 benches), pdown at ff_hot
benches: $(BENCHES:%=bench-%) bench-pdown bench-offset

bench-%: all
	signoff sim signoff/launchmix.toml $* --corner tt -j 1 --out $(BUILD)/signoff/bench.$*

bench-pdown: all
	signoff sim signoff/launchmix.toml pdown --corner ff_hot -j 1 --out $(BUILD)/signoff/bench.pdown

bench-offset: all
	signoff sim signoff/launchmix.toml offset --corner tt --samples 2 -j 2 --out $(BUILD)/signoff/bench.offset

clean:
	rm -rf $(BUILD)

# CORNER CROSSINGS
# Run by hand, outside CI. A failing run is printed and skipped, so the record stays complete.
CROSSINGS := benches/crossings.toml
CROSSING_LIST = python3 -c 'import sys, tomllib; print(*(entry["name"] for entry in tomllib.load(open(sys.argv[1], "rb"))[sys.argv[2]]))' $(CROSSINGS)

.PHONY: crossings

crossings: all
	@for corner in $$($(CROSSING_LIST) corner); do \
	  for bench in $$($(CROSSING_LIST) bench); do \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner -j 2 --out $(BUILD)/work_cross/$$bench.$$corner \
	      || echo "FAILED $$bench $$corner (log in $(BUILD)/work_cross/$$bench.$$corner/spec)"; \
	  done; done
	PYTHONPATH=python python3 -m launchmix.lo_drive $(BUILD)/work_cross/conv.*/spec/values.csv

# TRIM OVER TEMPERATURE AND SUPPLY
# Each of the 20 seeds trimmed at 27 C and 1.8 V, its code written back at 27 C and 1.8 V
# and at all four temperature and supply ends. Run by hand; the table goes to doc/records.
.PHONY: trim-ends
JOBS ?= 8

trim-ends: all
	@mkdir -p doc/records
	signoff sim benches/trim_ends.toml offset --corner tt --samples 20 -j $(JOBS) --out $(BUILD)/work_trim_ends \
	  >$(BUILD)/work_trim_ends.log 2>&1; status=$$?; cat $(BUILD)/work_trim_ends.log; \
	  cp $(BUILD)/work_trim_ends/spec/table.md doc/records/trim_ends.md && exit $$status

# TRIM RESIDUAL ON THE MODEL
# The untrimmed offset swept over two DAC steps in 0.2 mV increments, each searched by
# lm_trim around lm_model (review case R4). Run by hand; the table goes to doc/records.
.PHONY: trim-residual

trim-residual:
	PYTHONPATH=python python3 -m launchmix.residual_sweep --dir $(BUILD)/work_residual --record doc/records/trim_residual.md

# MODEL RECORDS
# Power sweep and LO drive on lm_model, with the parameters the model bench extracts at
# tt, ss_cold and ff_hot, against conv on the extracted core at some of the same points.
# Run by hand; a failing point is kept in the record.
RECORDS := $(BUILD)/work_records
MODEL_LOGS = $(foreach corner,tt ss_cold ff_hot,$(RECORDS)/model/spec/model/$(corner)/command.log)
.PHONY: records

records: all
	signoff sim signoff/launchmix.toml model --corner tt,ss_cold,ff_hot -j $(JOBS) --out $(RECORDS)/model
	-signoff sim signoff/launchmix.toml conv --corner tt,ss_cold,ff_hot --at prf_dbm=-40,-30,-25,-20,-15,-10 \
	  -j $(JOBS) --out $(RECORDS)/power
	-signoff sim signoff/launchmix.toml conv --corner tt,ss_cold,ff_hot --at plo_dbm=3,0,-3,-6,-9,-12 \
	  -j $(JOBS) --out $(RECORDS)/lo
	PYTHONPATH=python python3 -m launchmix.model_records power --model $(MODEL_LOGS) \
	  --conv $(RECORDS)/power/spec/values.csv --work $(RECORDS)/power_model >doc/records/power_sweep.md
	PYTHONPATH=python python3 -m launchmix.model_records lo-drive --model $(MODEL_LOGS) \
	  --conv $(RECORDS)/lo/spec/values.csv --work $(RECORDS)/lo_model >doc/records/lo_drive.md

# DATASHEET PLOTS
# From the folder of a whole signoff run of signoff/launchmix.toml and the power-sweep
# record; committed under doc/plots. Needs matplotlib.
RUN ?= $(BUILD)/signoff/launchmix/spec
.PHONY: datasheet-plots

datasheet-plots:
	PYTHONPATH=python python3 -m launchmix.datasheet_plots $(RUN) doc/plots --record doc/records/power_sweep.md \
	  --label "$(LABEL)"
