# calmbandpass: testbenches, tests and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := ac tone thd noise supply step stability

.PHONY: typical test pytest layout signoff crossings lock pending clean

# run the filter at the typical corner and print its main figures
typical:
	@for bench in $(BENCHES); do \
	  signoff sim signoff/calmbandpass.toml $$bench --corner tt --samples 0 | grep -E "^$$bench tt:" || exit 1; \
	done

# measurement tests, the layouts, then every sign-off configuration
test: pytest layout signoff

# draw each cell from its Magic script into build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@echo "== magic layout/$*.tcl"
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null > $*.log 2>&1 || (cat $*.log; exit 1)
	@test -s $@ || (cat build/layout/$*.log; echo "layout/$*.tcl wrote no $@"; exit 1)

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# run the corners that sign-off leaves out, once by hand
CROSSINGS := ss_hot ff_cold_low ff_hot_low ss_cap_low ff_cap_high
crossings:
	@for corner in $(CROSSINGS); do \
	  for bench in ac tone thd supply stability; do \
	    signoff sim crossings/calmbandpass.toml $$bench --corner $$corner --samples 0 | grep -E "^$$bench $$corner:" || exit 1; \
	  done; \
	done

# copy the locked limits from the shared folder beside the checkout
lock:
	rsync -rl --exclude pending ../shared/lock/ .

pending:
	@cat signoff/pending

clean:
	rm -rf build
