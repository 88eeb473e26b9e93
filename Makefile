# woodstack

export PDK = ihp-sg13g2
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM = xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set top_is_subckt 1; set undo_type memory'
SHELL = /bin/bash
.SHELLFLAGS = -o pipefail -c
CONFIG = signoff/woodstack.toml
CROSSINGS = crossings/crossings.toml
# cores for the long runs outside CI
JOBS ?= 2
TYP = build/signoff/woodstack.sim.enc/spec/enc/tt_cf_1_k_8

CELLS = $(basename $(notdir $(wildcard cells/*.sch)))

.PHONY: netlist schematic schem plots corners crossings datasheet-runs test layout model sweep clean
.DELETE_ON_ERROR:

netlist: $(CELLS:%=build/netlist/%.spice) build/netlist/slice_array.spice

# rewrite rfb's schematic and symbol after editing their script
schematic:
	python3 cells/rfb_sch.py

# xschem can exit 1 without a netlist when ~/.xschem is missing, and it exits 0
# when a symbol is missing, so the output is checked as well.
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(HOME)/.xschem $(@D)
	@rm -f $@
	$(XSCHEM) -o $(@D) $< </dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@: missing symbol"; exit 1; }

# the array with its slice, for LVS against the drawn array
build/netlist/slice_array.spice: build/netlist/slice.spice spice/slice_array.spice
	cat $^ > $@

# typical pulse and noise of the whole channel, k = 8, CF = 1 pF
schem: netlist
	signoff sim $(CONFIG) pulse --corner tt
	signoff sim $(CONFIG) enc --corner tt --samples 0
	@mkdir -p runs/typ
	cp $(TYP)/noise.raw $(TYP)/run.sp $(TYP)/run.log runs/typ/
	python3 -m woodstack.enc runs/typ/noise.raw
	python3 -m woodstack.enc runs/typ/noise.raw --peak 1u

# datasheet plots from the typical run and the sweep, needs matplotlib. The
# supply curve at CF = 8 pF misses the row's limit, which is judged at 1 pF.
plots: schem sweep
	signoff sim $(CONFIG) psrr --corner tt --samples 0 --at k=8 --at cf=1,8 -j 2 --out build/psrr_curve || true
	test -s build/psrr_curve/spec/psrr/tt_cf_1.0_k_8.0/psrr_curve.txt
	test -s build/psrr_curve/spec/psrr/tt_cf_8.0_k_8.0/psrr_curve.txt
	python3 doc/plots.py

# every row at every corner, with the fixed-seed mismatch runs, then the
# slice order under a width gradient
corners: netlist layout
	@mkdir -p runs
	signoff run $(CONFIG) --only spec -v | tee runs/corners.log
	cp build/signoff/woodstack/spec/table.md build/signoff/woodstack/spec/values.csv runs/
	signoff sim $(CONFIG) gradient --corner tt --out build/signoff/gradient | tee runs/gradient.log

# every row at the crossings of the specification's ranges, outside CI
crossings: netlist
	@mkdir -p runs
	signoff run $(CROSSINGS) --only spec -v -j $(JOBS) | tee runs/crossings.log
	cp build/signoff/crossings/spec/table.md runs/crossings.md
	cp build/signoff/crossings/spec/values.csv runs/crossings.csv
	python3 crossings/table.py $(CROSSINGS) runs/crossings.csv > runs/crossings_by_corner.md

# datasheet figures of the feedback chain, recovery, power-up and setting
# changes, at the sign-off corners and the two crossings where the chain is
# weakest, outside CI. A run that fails leaves its figures out of the log, and
# the table marks them failed and stops the target.
RUNS = datasheet/runs.toml
RUNS_BENCHES = reset rate recovery powerup change
RUNS_CORNERS = tt,slow_cold,fast_hot,ff_126_cold,fs_126_cold

datasheet-runs: netlist layout
	@mkdir -p runs
	signoff sim $(RUNS) $(RUNS_BENCHES) --corner $(RUNS_CORNERS) -j $(JOBS) \
		--out build/signoff/runs | tee runs/datasheet_runs.log || true
	python3 datasheet/runs_table.py runs/datasheet_runs.log $(RUNS_CORNERS) > doc/datasheet_runs.md
	@cat doc/datasheet_runs.md

# ngspice falls back to a transient op silently when the operating point
# fails, so every run log of the sign-off is searched for it.
test: netlist layout
	python3 -m pytest -q tests
	signoff run $(CONFIG)
	signoff run signoff/slice_array.toml
	@echo "checking that every operating point converged"
	@logs=$$(ls build/signoff/woodstack/spec/*/*/run.log build/signoff/slice_array/spec/*/*/run.log) && \
	! grep -l 'Transient op started' $$logs

# slice array layout from the kit's Magic generators, then its extraction with
# the fingers of each device merged, which simulates about four times faster
MAGIC = magic -dnull -noconsole \
	-rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: netlist
	@mkdir -p build/layout
	@rm -f build/layout/slice_array.gds
	$(MAGIC) layout/slice_array.tcl </dev/null > build/layout/magic.log 2>&1
	@grep '^slice pitch' build/layout/magic.log
	@test -s build/layout/slice_array.gds || { echo "no GDS, see build/layout/magic.log"; exit 1; }
	signoff extract signoff/slice_array.toml slice_array -D merged=
	python3 layout/merge_fingers.py build/extracted/slice_array.spice build/layout/slice_array.extracted.spice

# model parameters from block runs at the sign-off corners, each printed with
# the run it came from
MODEL_CORNERS = tt slow_cold fast_hot
MODEL_FILE = spec/model/$$corner/model_parameters.json

model: netlist layout
	@mkdir -p runs
	@for corner in $(MODEL_CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner -j 1 --out build/model/$$corner || exit 1; \
	    python3 -m woodstack.model show build/model/$$corner/$(MODEL_FILE) || exit 1; \
	done | tee runs/model.log

# every (k, CF) setting on the model at tt, with transistor spot checks of ENC
# and of the gain change at every CF code on the extracted array beside it.
# The spot checks miss the rows' limits at most settings, so signoff sim exits
# non-zero; each is checked for its full count of values instead.
sweep: netlist layout
	@mkdir -p runs
	signoff sim $(CONFIG) model --corner tt -j 1 --out build/model/tt
	signoff sim $(CONFIG) enc --corner tt --samples 0 --at k=1,4,8 --at cf=1,4,8 -j 3 --out build/sweep || true
	test $$(grep -c '^enc,' build/sweep/spec/values.csv) -eq 9
	signoff sim $(CONFIG) gain --corner tt --samples 0 --at cf=1,2,3,4,5,6,7,8 --at charge=0.1p -j 3 \
	    --out build/sweep_gain || true
	test $$(grep -c '^gain_change_all,' build/sweep_gain/spec/values.csv) -eq 8
	python3 -m woodstack.model sweep build/model/tt/spec/model/tt/model_parameters.json \
	    --spot build/sweep/spec/values.csv --gain-spot build/sweep_gain/spec/values.csv > doc/sweep.md
	tail -n 3 doc/sweep.md

clean:
	rm -rf build runs
