# MODISC build and checks

CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all step bench netlists measure-test trim-test test results clean

all: netlists

netlists: circuits/modisc_caparray.spice

circuits/modisc_caparray.spice: scripts/caparray.tcl
	tclsh scripts/caparray.tcl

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

test: netlists measure-test trim-test
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build spec

# README results table from the last whole run
results:
	tclsh scripts/results.tcl
