# MODISC build and checks

CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/modisc_cmfb.mag build/layout/modisc_caparray.mag build/layout/modisc_ota.mag

.PHONY: all step bench netlists layout measure-test trim-test model-test test results crossings modes noise-check clean plots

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
step: netlists layout
	signoff sim signoff/modisc.toml step --corner $(CORNER)

# any bench at one corner, for example make bench BENCH=stb_phi2 CORNER=ss_cold
bench: netlists layout
	signoff sim signoff/modisc.toml $(BENCH) --corner $(CORNER)

measure-test:
	tclsh tests/all.tcl

trim-test:
	python3 -m unittest discover -s tests -p 'test_*.py'

# real-number model: its testbenches, two command bench runs, and arguments it must refuse with
# the name after the colon in its message
MODEL_REFUSED := \
	+params=tests/cases/model_absent.params:model_absent.params \
	+params=tests/cases/model_garbled.params:cint \
	+params=tests/cases/model_trailing.params:settling_error \
	+params=tests/cases/model_unknown.params:cfb \
	+params=tests/cases/model_repeated.params:ckeep \
	+params=tests/cases/model_missing_name.params:vx_cube \
	+params=tests/cases/model_wrong_unit.params:offset \
	+params=tests/cases/model_out_of_range.params:state_noise \
	+params=tests/cases/model_extra_word.params:cd \
	+cycles=10x:cycles +step=0.4V:step
MODEL_RUN := vvp -n build/model/bench.vvp
# the first of two equal plusargs wins, so a case's argument goes ahead of these
MODEL_RUN_DEFAULTS := +params=tests/cases/model_typical.params +seed=3 +out=build/model/run.txt

model-test:
	mkdir -p build/model
	iverilog -g2012 -o build/model/bench.vvp model/modisc_model.sv model/modisc_model_bench.sv
	@status=0; \
	for bench in tests/model/*.sv; do \
		name=$$(basename $$bench .sv); \
		if { iverilog -g2012 -I tests/model -o build/model/$$name.vvp model/modisc_model.sv $$bench && \
			vvp -n build/model/$$name.vvp; } >build/model/$$name.log 2>&1; \
		then grep -E '^(PASS|FAIL)' build/model/$$name.log; \
		else cat build/model/$$name.log; echo "FAIL $$name"; status=1; fi; \
	done; \
	if $(MODEL_RUN) $(MODEL_RUN_DEFAULTS) +cycles=131072 +step=0.4 +step_cycle=100 \
		>build/model/run.log 2>&1 && \
		grep -q '^a = ' build/model/run.log && head -1 build/model/run.txt | grep -qx 'cycle vout' && \
		[ $$(wc -l <build/model/run.txt) -eq 131073 ]; \
	then echo "PASS command bench step run"; else echo "FAIL command bench step run"; status=1; fi; \
	if $(MODEL_RUN) $(MODEL_RUN_DEFAULTS) +cycles=100 +sine_amplitude=0.25 +sine_hz=200 +dc=0.1 \
		>build/model/run.log 2>&1; \
	then echo "PASS command bench sine run"; else echo "FAIL command bench sine run"; status=1; fi; \
	for case in $(MODEL_REFUSED); do \
		argument=$${case%:*}; name=$${case##*:}; \
		if $(MODEL_RUN) $$argument $(MODEL_RUN_DEFAULTS) +cycles=10 +step=0 +step_cycle=0 \
			>build/model/refused.log 2>&1; \
		then echo "FAIL $$argument was accepted"; status=1; \
		elif grep -qw "$$name" build/model/refused.log; \
		then echo "PASS refused $$argument: $$(grep FATAL build/model/refused.log)"; \
		else cat build/model/refused.log; echo "FAIL $$argument refused without naming $$name"; status=1; fi; \
	done; \
	exit $$status

# The configurations run side by side, since the filter's planted faults leave most cores idle; each one's output
# is printed once all have ended.
test: netlists layout measure-test trim-test model-test
	@mkdir -p build/test; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); rm -f build/test/$$name.status; \
		{ signoff run $$config >build/test/$$name.log 2>&1; echo $$? >build/test/$$name.status; } & \
	done; wait; status=0; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); cat build/test/$$name.log; \
		if [ "$$(cat build/test/$$name.status 2>/dev/null)" != 0 ]; then echo "make test: $$config failed"; status=1; fi; \
	done; exit $$status

clean:
	rm -rf build spec

# crossings between the specification's corners, outside CI; doc/crossings.rst records the run
crossings: netlists layout
	signoff run signoff/crossings/modisc_crossings.toml

# start-up and mode changes on mismatch samples 1 to 7, sample 7 having the largest offset of the 8 that CI's
# startup_mismatch row runs, outside CI; doc/crossings.rst records the run
modes: netlists layout
	signoff run signoff/crossings/modisc_modes.toml

# sampled-noise weights against the clocked filter at tt, outside CI; doc/failures.rst records the run
noise-check: netlists
	signoff sim signoff/checks/noise_weights.toml weights --corner tt

# datasheet plots from the last whole run and the drawn layouts
plots:
	tclsh scripts/plots.tcl

# README and datasheet tables from the last whole run, named by RUN, for example
# make results RUN="the clean-clone .ci/run of commit abc1234"
results:
	tclsh scripts/results.tcl "$(RUN)"
