# MODISC build and checks

CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/modisc_cmfb.mag build/layout/modisc_caparray.mag build/layout/modisc_ota.mag

.PHONY: all step bench netlists layout measure-test trim-test test results crossings noise-check clean

all: netlists layout

netlists: circuits/modisc_caparray.spice

circuits/modisc_caparray.spice: scripts/caparray.tcl
	tclsh scripts/caparray.tcl

layout: $(LAYOUTS)

# Magic stops sourcing at the first error and still exits 0, so the rule checks that the cell was written.
build/layout/%.mag: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1 || (cat build/layout/$*.log; exit 1)
	@test -s $@ || (tail -20 build/layout/$*.log; echo "$< wrote no $@"; exit 1)

# the array takes its unit size, roles and counts from the schematic
build/layout/modisc_caparray.mag: circuits/modisc_caparray.spice

# whole filter's step response at one corner
step: netlists
	signoff sim signoff/modisc.toml step --corner $(CORNER)

# any bench at one corner, for example make bench BENCH=stb_phi2 CORNER=ss_cold
bench: netlists
	signoff sim signoff/modisc.toml $(BENCH) --corner $(CORNER)

measure-test:
	tclsh tests/all.tcl

trim-test:
	python3 -m unittest discover -s tests -p 'test_*.py'

test: netlists layout measure-test trim-test
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build spec

# crossings between the specification's corners, outside CI; doc/crossings.rst records the run
crossings: netlists layout
	signoff run signoff/crossings/modisc_crossings.toml

# sampled-noise weights against the clocked filter at tt, outside CI; doc/failures.rst records the run
noise-check: netlists
	signoff sim signoff/checks/noise_weights.toml weights --corner tt

# README results table from the last whole run
results:
	tclsh scripts/results.tcl
