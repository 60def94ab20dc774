# calmbandpass: testbenches, tests and sign-off

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := ac tone thd noise supply step stability model

.PHONY: typical test pytest layout pictures signoff crossings junction-corners table plots behaviour budget lock pending clean

# run the filter at the typical corner and print its main figures
typical:
	@for bench in $(BENCHES); do \
	  signoff sim signoff/calmbandpass.toml $$bench --corner tt --samples 0 | grep -E "^$$bench tt:" || exit 1; \
	done

# measurement tests, the layouts, then every sign-off configuration
test: pytest layout signoff

# draw each cell from its Magic script into build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# conveyor_procs.tcl holds the drawing steps that both conveyors source, and cap_c1 sources cap_c2
LAYOUTS := $(filter-out conveyor_procs,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)))
POCKET_CELLS := cccii cccii_q
layout: $(LAYOUTS:%=build/layout/%.gds) $(POCKET_CELLS:%=build/junction/%.spice)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@echo "== magic layout/$*.tcl"
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null > $*.log 2>&1 || (cat $*.log; exit 1)
	@test -s $@ || (cat build/layout/$*.log; echo "layout/$*.tcl wrote no $@"; exit 1)

build/layout/cccii.gds build/layout/cccii_q.gds: layout/conveyor_procs.tcl
build/layout/cap_c1.gds: layout/cap_c2.tcl

# extract a pocket cell plainly, then put its pocket junctions at the PDK's value
build/junction/%.spice: build/layout/%.gds layout/junctions.py
	@mkdir -p build/junction
	@echo "== junctions of $*"
	signoff extract -D pockets= signoff/$*.toml $*
	$(PYTHON) layout/junctions.py $* build/extracted/$*.spice build/layout/$*.pockets $@

# the locked rows' benches (but noise) at ss_cold and ff_hot with the pocket junctions at those corners'
# values, standing in where signoff takes one extracted netlist for every corner
JUNCTION_BENCHES := ac step thd supply tone stability
junction-corners: layout
	@for pair in ss:ss_cold ff:ff_hot; do \
	  process=$${pair%%:*}; corner=$${pair#*:}; \
	  mkdir -p build/junction/$$process; \
	  for cell in $(POCKET_CELLS); do \
	    $(PYTHON) layout/junctions.py $$cell build/extracted/$$cell.spice build/layout/$$cell.pockets \
	      build/junction/$$process/$$cell.spice $$process || exit 1; \
	  done; \
	  signoff sim signoff/calmbandpass.toml $(JUNCTION_BENCHES) --corner $$corner --samples 0 \
	    -D junctions=build/junction/$$process --out build/junction/$$process/sim \
	    > build/junction/$$process/sim.txt || { cat build/junction/$$process/sim.txt; exit 1; }; \
	  cat build/junction/$$process/sim.txt; \
	done

# draw a picture of each cell for the datasheet, committed in doc/layout
pictures: $(LAYOUTS:%=doc/layout/%.png)

doc/layout/%.png: build/layout/%.gds layout/png.py
	@mkdir -p doc/layout
	$(PYTHON_EXE) layout/png.py $< $@

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# run the corners that sign-off leaves out, once by hand
CROSSINGS := ss_hot ff_cold_low ff_hot_low ss_cap_low ff_cap_high
BLOCK_BENCHES := conveyor_dc vref compliance dac_codes ac overload ripple code_change thd comparator
COLD_CROSSINGS := tt_cold_low tt_cold_high ss_cold_high ff_cold_low
SEED2_CORNERS := ss_cold tt ff_hot $(COLD_CROSSINGS)
crossings: $(CROSSINGS:%=build/crossings/out/%.txt) build/crossings/out/q_mismatch_cold.txt \
  build/crossings/out/q_mismatch_seed2.txt

# one crossing: the locked rows' benches on the drawn core, the project's rows on the schematic
# signoff sim exits nonzero when a row misses, which a crossing may, so a run fails here only
# when its bench prints no figures or prints a failure
build/crossings/out/%.txt: layout
	@mkdir -p build/crossings/out
	@rm -f $@.part
	@for run in $(BENCHES:%=calmbandpass:%) $(BLOCK_BENCHES:%=blocks:%); do \
	  config=$${run%%:*}; bench=$${run#*:}; log=build/crossings/$*/$$config.$$bench.txt; \
	  mkdir -p build/crossings/$*; \
	  signoff sim crossings/$$config.toml $$bench --corner $* --samples 0 -j 1 --out build/crossings/$*/$$config.$$bench \
	    > $$log 2>&1; \
	  grep -qE "^$$bench $*[ :].*=" $$log || { cat $$log; echo "no figures from $$bench at $*"; exit 1; }; \
	  if grep -E "^$$bench $*[ :]" $$log | grep -qv "="; then cat $$log; echo "$$bench failed at $*"; exit 1; fi; \
	  grep -E "^$$bench $*[ :]|^row" $$log >> $@.part; \
	done
	@mv $@.part $@
	@cat $@

# run the ac testbench with mismatch samples at each of some corners on the drawn core, and
# collect one row's verdict a corner: corners, run name, sample options, row
define q_mismatch_run
	@mkdir -p build/crossings/out
	@rm -f $@.part
	@for corner in $(1); do \
	  log=build/crossings/$$corner.$(2).txt; \
	  echo "== $(4), $(3), at $$corner"; \
	  signoff sim crossings/calmbandpass.toml ac --corner $$corner $(3) --out build/crossings/$$corner.$(2) \
	    > $$log 2>&1; \
	  grep -E "^row $(4), (met|missed)" $$log >> $@.part || { cat $$log; echo "no $(4) figure at $$corner"; exit 1; }; \
	done
	@mv $@.part $@
	@cat $@
endef

# Q over 100 mismatch samples at each cold crossing
build/crossings/out/q_mismatch_cold.txt: layout
	$(call q_mismatch_run,$(COLD_CROSSINGS),q_mismatch,--samples 100,q_mismatch_cold)

# Q over a second draw of 300 mismatch samples (seed 2) at the sign-off corners and the
# cold crossings
build/crossings/out/q_mismatch_seed2.txt: layout
	$(call q_mismatch_run,$(SEED2_CORNERS),q_mismatch_seed2,--samples 300 --seed 2,q_mismatch)

# run the model at every code and corner, and check it against the transistors at six codes
table: layout
	$(PYTHON) -m model.table

# draw the datasheet curves at tt from simulations, committed in doc/plots
plots: layout
	$(PYTHON) plots/curves.py

# run the testbenches behind the datasheet's behaviour section on the drawn core, once by hand
BEHAVIOUR_CORNERS := tt_cold tt tt_hot
BEHAVIOUR_BENCHES := ac iref_tracking switch_on
BURST_LEVEL := 5
behaviour: layout
	@mkdir -p build/datasheet
	@rm -f build/datasheet/out.txt build/datasheet/out.txt.part
	@for corner in $(BEHAVIOUR_CORNERS); do \
	  for bench in $(BEHAVIOUR_BENCHES) overload; do \
	    at=; test $$bench = overload && at="--at overload_level=$(BURST_LEVEL)"; \
	    run=build/datasheet/$$corner.$$bench; \
	    echo "== $$bench at $$corner"; \
	    signoff sim datasheet/calmbandpass.toml $$bench --corner $$corner --samples 0 -j 1 $$at --out $$run \
	      > $$run.txt 2>&1 || { cat $$run.txt; exit 1; }; \
	    grep -E "^$$bench $$corner[ :]" $$run.txt | grep -v ": the " >> build/datasheet/out.txt.part \
	      || { cat $$run.txt; echo "no figures from $$bench at $$corner"; exit 1; }; \
	  done; \
	done
	$(PYTHON) datasheet/tempco.py build/datasheet/out.txt.part > build/datasheet/tempco.txt
	@cat build/datasheet/tempco.txt >> build/datasheet/out.txt.part
	@mv build/datasheet/out.txt.part build/datasheet/out.txt
	@cat build/datasheet/out.txt

# break the output noise down by block and device group at tt and the worst corner, into build/budget/CORNER.md
BUDGET_CORNERS := tt ff_hot
budget: layout
	@mkdir -p build/budget
	@for corner in $(BUDGET_CORNERS); do \
	  run=build/budget/$$corner; \
	  rm -rf $$run $$run.md; \
	  echo "== noise_budget at $$corner"; \
	  signoff sim datasheet/budget.toml noise_budget --corner $$corner --samples 0 -j 1 --out $$run \
	    > $$run.txt 2>&1 || { cat $$run.txt; exit 1; }; \
	  grep -qE "^noise_budget $$corner: total_pa=" $$run.txt || { cat $$run.txt; echo "no figures from noise_budget at $$corner"; exit 1; }; \
	  cp $$run/spec/noise_budget/$$corner/budget.md build/budget/$$corner.md || exit 1; \
	  grep -E "^noise_budget $$corner:" $$run.txt; \
	done

# copy the locked limits from the shared folder beside the checkout
lock:
	rsync -rl --exclude pending ../shared/lock/ .

pending:
	@cat signoff/pending

clean:
	rm -rf build
