# descant-trip: netlists, tests, sign-off

export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) \
  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'
PYTHON ?= python3
# KLayout's Python module lives in the EDA tools' own interpreter
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CELLS := trip_bias trip_vbias trip_rail trip_leak trip_buf trip_a1 trip_a2 trip_steer trip_mocd trip_core
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: plots crossings all netlists layout model rules layout-plot generated test signoff check demo clean ladder-sweep flow rtl cosim

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "$@: a symbol was not found"; rm -f $@; exit 1; }

build/xschem/trip_core.spice: xschem/trip_mocd.sch xschem/trip_mocd.sym

layout: build/layout/trip_core.gds

# the Verilog-A model of trip_top, for the model bench
model: build/model/trip.osdi

build/model/trip.osdi: model/trip.va
	@mkdir -p build/model
	openvaf $< -o $@

build/layout/trip_core.gds: layout/trip_core.tcl xschem/unit_cells.py
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/trip_core.tcl > magic.log 2>&1 \
	  || { cat magic.log; exit 1; }
	@grep '^trip_core:' build/layout/magic.log
	@test -s $@ || { echo "$@ was not written"; exit 1; }

# LU.b and wide-metal spacing, measured by our own script as well as by the kit's deck
rules: build/layout/trip_core.gds
	$(KLAYOUT_PYTHON) layout/rules.py $<

# datasheet picture, committed with its generator
layout-plot: build/layout/trip_core.gds
	$(KLAYOUT_PYTHON) layout/plot.py $< doc/plots/trip_core_layout.png

# typed-out schematics and decks must equal what their scripts write
generated:
	@rm -rf build/generated && mkdir -p build/generated
	$(PYTHON) xschem/unit_cells.py build/generated
	$(PYTHON) xschem/steer_sheet.py build/generated
	$(PYTHON) benches/dnl_deck.py > build/generated/dnl.sp
	@cmp -s build/generated/dnl.sp benches/dnl.sp || { echo "benches/dnl.sp differs from benches/dnl_deck.py's output"; exit 1; }
	@for f in trip_mocd.sch trip_mocd.sym trip_core.sch trip_core.sym trip_steer.sch trip_steer.sym; do \
	  cmp -s build/generated/$$f xschem/$$f || { echo "xschem/$$f differs from its script's output"; exit 1; }; done

# logic testbench and reset test in Icarus, as the rtl bench runs them
rtl:
	sh tb/rtl.sh

# Icarus image of trip_ctrl and its host for the cosim bench (d_cosim)
cosim: build/cosim/trip_cosim.vvp

build/cosim/trip_cosim.vvp: rtl/trip_ctrl.sv tb/trip_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -s trip_cosim -o $@ $^

test:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, and each one's output is printed when both are done.
# Whether that saves time against one after the other has not been measured.
signoff: netlists layout cosim model
	@mkdir -p build/logs && rm -f build/logs/*.rc build/logs/*.log; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  (signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc) & done; wait; \
	status=0; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.rc 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed"; status=1; }; \
	done; exit $$status

check: generated netlists test rules signoff
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

demo: netlists layout
	signoff sim signoff/trip.toml hyst --corner tt --samples 0
	$(PYTHON) measure/plot.py hysteresis build/signoff/trip.sim.hyst/spec/hyst/tt/hyst.dat build/demo/hysteresis_tt.png

# datasheet plots from a whole sign-off run (RUN is its spec folder)
RUN ?= build/signoff/trip/spec
plots:
	$(PYTHON) measure/plot.py hysteresis $(RUN)/hyst/tt/hyst.dat doc/plots/hysteresis_tt.png
	$(PYTHON) measure/plot.py ladders $(RUN)/dnl/tt/dnl.dat doc/plots/ladders_dnl_tt.png
	$(PYTHON) measure/plot.py wake $(RUN)/wake/tt/wake.dat doc/plots/wake_tt.png
	$(PYTHON) measure/plot.py map $(RUN)/model/tt/model_pairs.csv doc/plots/model_map_tt.png
	$(PYTHON) measure/plot.py moves $(RUN)/model/tt/model_moves.csv doc/plots/model_moves_tt.png

clean:
	rm -rf build

# trip_ctrl through the stock OpenROAD flow, as the signoff bench flow runs it
flow:
	flow/run.sh

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: netlists layout
	$(PYTHON) measure/crossings.py

# block sizing run of the ladder, outside CI
ladder-sweep: build/xschem/trip_mocd.spice
	@mkdir -p build/sweeps
	$(PYTHON) measure/ladder_sweep.py build/sweeps/ladder.md
