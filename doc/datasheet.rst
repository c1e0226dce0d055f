MODISC datasheet
================

MODISC is a fully differential first-order switched-capacitor low-pass filter on SKY130. It averages a
rail's current-sense voltage ahead of a telemetry ADC, with a 2.0 kHz corner from a 1 MHz clock and unity
DC gain. It runs from 1.62 V to 1.98 V and from 0 C to 100 C, and takes 40 uA at the typical corner.

The integrator uses the split-integrating-capacitor technique (K. Nagaraj, "A parasitic-insensitive
area-efficient approach for realizing very large time constants in switched-capacitor circuits", IEEE
Transactions on Circuits and Systems, 1989). A time constant of 80 clock periods would need an integrating
capacitor 80 times the damping capacitor in a plain integrator. Here the feedback capacitor is split so that
only an eighth of each cycle's charge reaches the integrating capacitor, and an integrating capacitor ten
times the damping capacitor does the job.

Design
------

Each half of the filter holds five capacitors, all counts of one 8 um cap_mim_m3_1 unit (132.8 fF at the
typical corner), so every ratio holds at the kit's capacitor corners. The split and the unit come from the
sweep under "Split and unit".

.. csv-table::
   :header: "Capacitor", "Units", "Connection"

   "Cin", "4", "samples the input in phase 2, gives it up to S in phase 1"
   "Cd", "4", "samples the opposite output in phase 2, the damping branch"
   "Cdump", "7", "S to a free plate on the output in phase 1, on VCM in phase 2"
   "Ckeep", "1", "X to a free plate on the output in phase 1, on VCM in phase 2"
   "Cint", "40", "Y to the output, joined to X in phase 2"

In phase 1, S joins the OTA's virtual ground X and the charge of Cin and Cd divides between Cdump and Ckeep.
In phase 2, Cdump is emptied to VCM while Ckeep hands its share to Cint through the Y-to-X switch. The held
output then follows

    V[n+1] = (1 - a)·V[n] + a·(Cin/Cd)·Vin[n],   a = Cd·Ckeep / (Cint·(Ckeep + Cdump)) = 1/80

which is a time constant of 79.5 periods and a 2.00 kHz corner. Cd is fed from the opposite output, so the
damping is negative feedback and the DC gain is Cin/Cd = 1. The 112 units make 14.9 pF, and the OTA adds
2 × 0.98 pF of Miller capacitors.

The OTA is a two-stage Miller amplifier with a 40 um by 2 um NMOS input pair. A switched-capacitor CMFB of
its own holds the first stage at the gate voltage of a replica of the second-stage drivers, and a second one
holds the outputs at VCM. A cascoded mirror biases everything from the 2 uA at IBIAS. A transistor clock
generator makes the early and delayed phases of both phases and the ADC's sampling phase SMP. A 5-bit current
DAC steers 32 units of about 11.4 nA between the first-stage outputs to trim the offset.

Ports
-----

.. csv-table::
   :header: "Port", "Direction", "Description"

   "VDD, VSS", "supply", "1.62 V to 1.98 V"
   "INP, INN", "input", "differential input, common mode 0.9 V, fed through at most 1 kOhm a side"
   "OUTP, OUTN", "output", "differential output, common mode 0.9 V, valid in phase 2, for an ADC that samples it through one switch like modisc_tgate onto at most 1 pF a side, the load of every figure. Twice that capacitance leaves the phase-2 margin below the specification's 55 degrees at ff"
   "VCM", "input", "0.9 V common-mode reference"
   "IBIAS", "input", "2 uA into the pin"
   "CLK", "input", "1 MHz, 50% duty, high for phase 1"
   "PD", "input", "power-down, high active, CMOS levels"
   "TRIM4 to TRIM0", "input", "static trim code, offset binary (code 16 is the centre), CMOS levels"
   "SMP, SMPB", "output", "ADC sampling phase and its complement, high in phase 2, for two transmission gates (7 um LVT NMOS and 5 um PMOS each)"

Absolute maximum ratings
------------------------

Stresses beyond these can damage the macro or power the supply through its junctions. Every device is a
1.8 V device of the kit, and every PMOS that touches an analog pin (the switches, the output drivers) has its
n-well on VDD, so no pin may rise more than a diode drop short of forward bias above VDD.

.. csv-table::
   :header: "Pin", "Minimum", "Maximum"

   "VDD to VSS", "-0.3 V", "1.98 V"
   "INP, INN, OUTP, OUTN, VCM, IBIAS", "VSS - 0.3 V", "VDD + 0.3 V"
   "CLK, PD, TRIM4 to TRIM0, SMP, SMPB", "VSS - 0.3 V", "VDD + 0.3 V"

The supply's maximum is the specification's highest, since nothing was run above it, and the temperature
range is the specification's 0 C to 100 C.

A VCM that is up before VDD breaks the VCM row. Twelve switches in the core have a terminal on VCM, and
their PMOS halves put p+ on VCM in the n-well on VDD, so with VDD at 0 and VCM at 0.9 V about 17 um2 of
junction is forward-biased, and their gates at 0 V turn those PMOS halves on as well. A start with VCM
through 10 kOhm, up 19 us before the supply ramps, at ff and 100 C (``signoff sim
signoff/crossings/modisc_modes.toml vcm_first --corner ff_hot --samples 0`` on commit bc20741) drew up to
62.4 uA from VCM into the macro between VCM's rise and the end of the supply's ramp, which pulled the VCM pin
down to 0.28 V, and the filter then settled 30 us after the supply started, as after an ordinary ramp
(28 us at ff_hot in the startup row). A VCM source must therefore either
follow VDD or be limited to about 100 uA until VDD is up.

Operation and timing
--------------------

CLK high is phase 1. The clock generator opens the early switch of a phase (the ones at X, S and Y) before
its delayed switches, and a latch fed from the delayed phases' own outputs holds the next phase off until the
last one has opened at its load. The state updates at the start of phase 2, and the output settles within
the phase: in the model bench's phase-2 step, at most 1.1e-5 of the swing is left after 470 ns.

The ADC samples the output in phase 2. SMP is a copy of phase 2's early gate that falls ahead of it, so the
ADC's sampling switch opens before any switch of the filter moves. From SMP falling below 20% of VDD to the
first switch of phase 1 passing 20%, the lead is 9.1 ns at ff_hot and 17.9 ns at ss_cold against the
specification's 2 ns (row adc_sample_lead). After SMP falls the output moves towards its phase-1 value, which
the ADC must ignore.

.. csv-table::
   :header: "Item", "Value"

   "Clock", "1 MHz, 50% duty"
   "Input sampled", "end of phase 2 (CLK rising)"
   "Output updated", "start of phase 2 (CLK falling), held to the end of phase 2"
   "ADC sample", "on SMP falling, at least 2 ns before phase 1"
   "Start-up hold", "PARK until about 20 us after the supply starts, then HOLD for about 4 us"
   "Settled after a supply ramp", "28 us at worst (rows startup and startup_mismatch, limit 50 us)"
   "Power-down current", "3.38 nA at tt with CLK running (row pd_supply, limit 100 nA); 1.80 nA at ss_cold and 543 nA at ff_hot, where the limit does not apply"
   "Wake-up from PD falling", "16 to 22 us (row pd_wake, limit 50 us)"

Start-up hold
~~~~~~~~~~~~~

X has no DC path, so its common mode is set by charge alone, and the filter's state is the charge on Cint.
At power-up a timer in the bias block holds the filter in two steps, and the clock generator takes each step
only in phase 2, so that phase 1 always starts at its own edge. The timer is a 1 pF capacitor charged by
about 70 nA from the VBPL replica, so it starts only once the bias works.

In PARK both early phases are on, so X, S and Y sit on VCM while the outputs come up. In HOLD the S-to-X
switch opens and Y is tied to its output, so the OTA settles in unity feedback through the phase-2 switches
and Cint is emptied. The delayed phases keep running through both steps, because the CMFB refreshes from
them. At the release the state is the OTA's own offset. The filter's settled offset is about 3.75 times that,
because S brings the OTA's offset to the state every cycle through Cin, Cd and Cdump, so an untrimmed part
creeps by the difference with the filter's 80 us time constant. A trimmed part starts within about a
millivolt of its final output.

The timer is emptied, and the hold starts again, by PD, by a clock that stands still at either level for
about 4 us, and by the brown-out detector's supply-bad output. The detector compares a tap near half of VDD
with 9/11 of VCM, both from poly dividers, so its trips are ratios of VDD to VCM and don't move with the
transistors' thresholds. While the supply is bad a switch shortens the VDD divider by 2.6%, which gives the
hysteresis. With VCM at 0.9 V it trips at the supplies below (benches/brownout.sp, a ramp of 0.5 mV/us through
the trips, on the schematic, in the CI run that the results name).

.. csv-table::
   :header: "Figure", "Limit", "tt", "ss_cold", "ff_hot"

   "falling trip (V)", "1.42 to 1.52", "1.483 (1.477 to 1.490)", "1.484 (1.478 to 1.491)", "1.478 (1.472 to 1.486)"
   "rising trip (V)", "at most 1.58", "1.517 to 1.531", "1.519 to 1.533", "1.511 to 1.526"
   "supply bad held down to (V)", "at most 0.8", "0.7", "0.7", "0.7"

The falling trip's first figure is the nominal sample's, from the supply_floor bench, and the ranges are those
of the 8 mismatch samples.

A replica of one OTA input device on a VBN tail of its own, under two driver fingers, sits beside the
comparator. Its current is compared with three quarters of the tail's, and supply bad is asserted as well
while it falls short. That covers a ramp or a dip in which VCM follows VDD, where the ratio alone stays good.
With VCM at half the supply on the same bench (``--at vcm_follow=1``, run on the tree of commit d0965a6 when the bench
still ramped at 5.5 mV/us) supply bad was asserted below 1.43 V at ss and 0 C, 1.36 V at tt and 1.23 V at ff and
100 C, and released 6 mV higher. The replica's load is a
low-threshold PMOS like the OTA's drivers and VREF1 replica, and its device type is set in one line.

Every supply disturbance either re-arms the hold or leaves the held output within 2 mV of its value before the
disturbance. A brown-out, a dip below the falling trip, restarts the filter as from a supply ramp: supply bad
empties the timer, which asserts PARK at once. Once the supply is back above the rising trip the timer runs
again, PARK for about 15 us and then HOLD for about 4 us, in which the output goes to zero (the OTA's own
offset). The output then follows the input with the filter's own 80 us time constant. Above the trip the
filter keeps its gain and holds its state. The supply_floor rows dip VDD for 10 us to 20 mV above each
corner's own falling trip, with the filter settled at a 0.25 V differential input, and compare the held output
with the same run undisturbed (``benches/disturb.tcl``):

.. csv-table::
   :header: "Corner", "Falling trip (V)", "Dip to (V)", "Held output's largest shift after the dip (mV)", "PARK or HOLD, highest (V)"

   "tt", "1.483", "1.503", "0.13", "0.0002"
   "ss_cold", "1.484", "1.504", "0.09", "0.0001"
   "ff_hot", "1.478", "1.498", "0.51", "0.0004"

The limits are 2 mV either way and 0.5 V, the latter well below the supply that a re-arm drives PARK and HOLD
to. The same holds for a supply step within the specification's range, 1.98 V to 1.62 V in 1 us and back
20 us later, and for the dip on mismatch samples 1 to 7 (doc/crossings.rst).

Power-down
~~~~~~~~~~

PD high gates CLK at the clock generator's input, so the phases park in phase 2 and SMP stays high. It
shunts IBIAS to VSS, which turns every mirror off, ties OUTP and OUTN to VCM through a switch each, and turns
the drivers, the first-stage loads and the output sinks off at their gates. The timer is emptied, so the
filter sits in PARK with X, S, Y and the outputs on VCM and no charge on X or Cint. IBIAS may stay driven.
When PD falls the filter restarts as from a supply ramp.

A planted fault (``tests/faults/pd_no_shunt.patch``) ties the shunt's gate to VSS, so IBIAS keeps every mirror
biased in power-down. In a ``signoff sim`` run of the pd bench at tt on a copy with the patch applied, the
power-down current read 11.4 uA against the row's 100 nA; sign-off's fault check plants it in every CI run.

PD and TRIM4 to TRIM0 drive CMOS gates and have no pull resistor. They must be driven or tied, because a
floating pin leaves the mode or the code undefined and can draw crossing current in its input gate.

Figures
-------

Every row of the specification and the project's own rows, at each corner. The filter's rows come from the
whole filter with the OTA, the CMFB and the capacitor array extracted from their layouts and the bias block,
the clock generator, the switches and the trim DAC as schematics, with the wiring between the blocks
estimated. Sign-off calls that "on the schematic" because not every block is drawn. The block rows come from
each drawn block alone, extracted, and the schematic row from the filter with every block on its schematic.
Where a row runs mismatch samples, the table gives their range at that corner, or their sigma. A dash marks
a corner that the row does not run at. offset_untrimmed has a value at tt alone: at ss_cold and ff_hot the
trim bench runs the 4 samples of offset_drift, and sign-off gave the 8-sample sigma at tt only. The noise row
is an estimate from .noise in each frozen phase plus the sampled kT/C, because ngspice has no periodic noise
analysis.

The table is typed out by ``scripts/results.tcl`` from the run named under Results at the end.

.. figures: typed out by scripts/results.tcl from the last signoff run of each configuration

.. csv-table::
   :header: "Row", "Limit", "tt", "ss_cold", "ff_hot", "Unit", "Source"

   "corner_hz", "1800 to 2200", "2025.3", "2024.5", "2026.3", "Hz", "transistors, OTA, CMFB and array extracted"
   "tau_match", "-2 to 2", "-1.1511", "—", "—", "%", "transistors, OTA, CMFB and array extracted"
   "gain", "0.98 to 1.02", "1.0022", "0.99936", "1.0044", "V/V", "transistors, OTA, CMFB and array extracted"
   "idd", "at most 60", "43.639", "—", "—", "uA", "transistors, OTA, CMFB and array extracted"
   "ota_pm_phi1", "at least 55", "90.055", "92.874", "85.402", "deg", "transistors, OTA, CMFB and array extracted"
   "ota_pm_phi2", "at least 55", "68.346", "74.249", "62.054", "deg", "transistors, OTA, CMFB and array extracted"
   "cmfb_pm_phi1", "at least 45", "95.109", "94.992", "98.037", "deg", "transistors, OTA, CMFB and array extracted"
   "cmfb_pm_phi2", "at least 45", "96.697", "96.945", "97.907", "deg", "transistors, OTA, CMFB and array extracted"
   "startup", "at most 50", "26", "24", "28", "us", "transistors, OTA, CMFB and array extracted"
   "psrr", "at least 40", "72.488 to 81.997 (8 samples)", "71.822 to 82.173 (8 samples)", "73.796 to 82.943 (8 samples)", "dB", "transistors, OTA, CMFB and array extracted"
   "offset_trimmed", "-1.5 to 1.5", "-1.1644 to 1.0563 (8 samples)", "—", "—", "mV", "transistors, OTA, CMFB and array extracted"
   "offset_untrimmed", "reported", "σ 1.931 (8 samples)", "not run", "not run", "mV", "transistors, OTA, CMFB and array extracted (stretch)"
   "offset_drift", "reported", "—", "-0.69075 to -0.04396 (4 samples)", "-1.5861 to -0.00094982 (4 samples)", "mV", "transistors, OTA, CMFB and array extracted (stretch)"
   "noise", "at most 200", "96.932", "91.545", "117.71", "uVrms", "transistors, OTA, CMFB and array extracted"
   "model_agreement", "-3 to 3", "-1.0063", "-0.88392", "-1.0396", "%", "model against the transistors"
   "corner_hz_tight", "1900 to 2100", "2025.3", "2024.5", "2026.3", "Hz", "transistors, OTA, CMFB and array extracted (stretch)"
   "sndr", "at least 66", "65.954", "66.451", "64.267", "dB", "model (stretch)"
   "adc_sample_lead", "at least 2", "9.8538", "17.846", "8.727", "ns", "transistors, OTA, CMFB and array extracted"
   "idd_budget", "at most 45", "43.639", "—", "—", "uA", "transistors, OTA, CMFB and array extracted"
   "startup_mismatch", "at most 50", "26 to 27 (8 samples)", "—", "—", "us", "transistors, OTA, CMFB and array extracted"
   "pd_supply", "at most 100", "3.5255", "—", "—", "nA", "transistors, OTA, CMFB and array extracted"
   "pd_wake", "at most 50", "19", "16", "22", "us", "transistors, OTA, CMFB and array extracted"
   "ota_pm_phi2_mismatch", "at least 55", "66.619 to 68.986 (8 samples)", "72.254 to 75.066 (8 samples)", "60.581 to 62.559 (8 samples)", "deg", "transistors, OTA, CMFB and array extracted"
   "cmfb_pm_phi1_mismatch", "at least 45", "95.061 to 95.147 (8 samples)", "94.927 to 95.04 (8 samples)", "97.975 to 98.209 (8 samples)", "deg", "transistors, OTA, CMFB and array extracted"
   "cmfb_pm_phi2_mismatch", "at least 45", "96.61 to 96.787 (8 samples)", "96.875 to 97.114 (8 samples)", "97.831 to 98.073 (8 samples)", "deg", "transistors, OTA, CMFB and array extracted"
   "ota_current_mismatch", "16 to 55", "36.323 to 38.978 (8 samples)", "35.518 to 38.34 (8 samples)", "37.025 to 39.362 (8 samples)", "uA", "transistors, OTA, CMFB and array extracted"
   "tgate_ron", "at most 10", "0.38373", "2.9207", "0.22694", "kohm", "transistors, OTA, CMFB and array extracted"
   "trim_lsb", "1.9 to 2.1", "2.0088", "—", "—", "mV", "transistors, OTA, CMFB and array extracted"
   "trim_range_sigma", "at most 7.5", "σ 2.129 (30 samples)", "—", "—", "mV", "transistors, OTA, CMFB and array extracted"
   "supply_floor", "-2 to 2", "0.51353", "0.10161", "0.16127", "mV", "transistors, OTA, CMFB and array extracted"
   "supply_floor_rearm", "at most 0.5", "0.0001782", "0.00013701", "0.00039104", "V", "transistors, OTA, CMFB and array extracted"
   "model_agreement_typical", "-3 to 3", "-1.0063", "—", "—", "%", "model against the transistors"
   "phase1_settling", "-0.001 to 0.001", "0.00045684", "0.00084875", "0.00042069", "V/V", "transistors, OTA, CMFB and array extracted"
   "brownout_fall", "1.42 to 1.52", "1.4766 to 1.4897 (8 samples)", "1.4784 to 1.4913 (8 samples)", "1.4713 to 1.4859 (8 samples)", "V", "brown-out detector alone, schematic"
   "brownout_rise", "at most 1.58", "1.5171 to 1.5307 (8 samples)", "1.5192 to 1.5326 (8 samples)", "1.5114 to 1.5265 (8 samples)", "V", "brown-out detector alone, schematic"
   "brownout_floor", "at most 0.8", "0.7 to 0.7 (8 samples)", "0.7 to 0.7 (8 samples)", "0.7 to 0.7 (8 samples)", "V", "brown-out detector alone, schematic"
   "corner_hz (modisc_schematic)", "1800 to 2200", "2031.7", "2029.7", "2036", "Hz", "schematic"
   "ota_pm_unity (modisc_ota)", "at least 45", "62.071", "49.265", "73.114", "deg", "extracted layout"
   "cmfb_shift (modisc_cmfb)", "-10 to 10", "1.9614", "1.5896", "2.4841", "mV", "extracted layout"
   "x_net_coupling (modisc_caparray)", "at most 0.2", "0", "0", "0", "fF", "extracted layout"
   "s_y_coupling (modisc_caparray)", "at most 2", "0.75827", "0.75827", "0.75827", "fF", "extracted layout"

.. end of figures

CI run time
~~~~~~~~~~~

The clean-clone ``.ci/run`` of commit 4ea7244 took 54 minutes 51 seconds and 337 CPU-minutes (20019 s user,
179 s system) on 8 cores, over the 30 minutes and about 165 CPU-minutes that one run may take (signoff/pending,
ci-budget). Its circuits, benches and configurations are those of commit aafc038, whose run had taken 34 minutes
19 seconds and 225 CPU-minutes, and every check and bench of 10 s or more took 28% to 118% longer, the layout
checks too. The machine's speed under full load thus moves the run time by half, and the run of commit d722db4
(25 minutes 8 seconds, 162 CPU-minutes) was not repeated on this machine. The configurations run side by
side. Each check's time is its wall time; each bench's is the sum over its runs, from each run's first command line to its
last file (``scripts/ci_times.tcl``). The filter's fault phase took 722 s.

.. csv-table::
   :header: "Configuration", "Check or bench", "Runs", "Seconds in all", "Longest run (s)"

   "modisc", "spec check", "", "2537", ""
   "modisc", "faults check", "", "722", ""
   "modisc", "brownout", "24", "102", "5"
   "modisc", "floor", "3", "702", "244"
   "modisc", "model", "3", "1977", "713"
   "modisc", "noise", "3", "17", "7"
   "modisc", "offset", "30", "1041", "47"
   "modisc", "pd", "3", "542", "209"
   "modisc", "psrr", "24", "5246", "348"
   "modisc", "startup", "11", "2334", "267"
   "modisc", "stb_phi1", "27", "176", "15"
   "modisc", "stb_phi2", "27", "172", "17"
   "modisc", "step", "3", "2086", "817"
   "modisc", "tgate", "3", "0", "0"
   "modisc", "trim", "17", "4804", "383"
   "modisc_caparray", "drc check", "", "24", ""
   "modisc_caparray", "lvs check", "", "3", ""
   "modisc_caparray", "pex check", "", "3", ""
   "modisc_caparray", "spec check", "", "3", ""
   "modisc_caparray", "coupling", "3", "0", "0"
   "modisc_cmfb", "drc check", "", "13", ""
   "modisc_cmfb", "lvs check", "", "2", ""
   "modisc_cmfb", "pex check", "", "2", ""
   "modisc_cmfb", "spec check", "", "21", ""
   "modisc_cmfb", "cmfb", "3", "54", "19"
   "modisc_ota", "drc check", "", "17", ""
   "modisc_ota", "lvs check", "", "4", ""
   "modisc_ota", "pex check", "", "3", ""
   "modisc_ota", "spec check", "", "6", ""
   "modisc_ota", "faults check", "", "8", ""
   "modisc_ota", "ota", "3", "4", "2"
   "modisc_schematic", "spec check", "", "638", ""
   "modisc_schematic", "step", "3", "1808", "638"

Model
-----

``model/modisc_model.sv`` is a real-number SystemVerilog model of the whole filter for Icarus Verilog 13. It
updates once a clock, at the start of phase 2, as

    V[n+1] = V[n] + (1 - ε)·((1 - a)·V[n] + a·g·(Vin[n] + Vos) - V[n]) + e[n]

and drives the held output y = V - K·(k2·V² + k3·V³). The ratio a and the gain g come from the two phases'
charge balances with the OTA's finite gain A and X's own capacitance Cx, and reduce to the capacitor formula
for an ideal OTA. They also take phase 1's settling error ε1: phase 1 ends short of its value U by
ε1·(V - U), and since X and S share one charge in phase 1, X then takes (Cc·Cf1/C1 - Ckeep)·ε1·(V - U) more
charge to Cint, with Cc = Ckeep + Cx, Cf1 = Ckeep + Cdump and C1 all the capacitance on X and S. ε is the
phase-2 settling error, Vos the input-referred offset, e[n] a seeded Gaussian state noise, and k2 and k3 the
square and cube terms of the OTA's virtual-ground error. K turns that error into the output's DC error, and is
the same factor that turns the linear part 1/A into the gain error.

The model bench (``benches/model.tcl``) takes every parameter from simulations at the same corner, on the
same netlist as the filter's other rows:

.. csv-table::
   :header: "Parameter", "From"

   "Cin, Cd, Ckeep, Cdump, Cint", "the MIM capacitors in the simulated netlist, with the corner's edge shift"
   "A", "an AC run at 1 Hz of the OTA in the frozen phase-2 network, read at its own terminals"
   "Cx", "the phase-2 feedback factor at 100 kHz with the loop driven at the outputs"
   "ε1, ε", "a transient of one phase-1 step of 0.2 V and the phase-2 step after it (``benches/phase_steps.sp``), read 450 ns and 470 ns after the gates move against 2 us and 1.5 us in"
   "Vos", "the offset bench at code 16, fitted with the a of the transistor step"
   "state noise", "the noise estimate, referred to the state through a·g"
   "k2, k3", "a cubic fit of the OTA's input error against its output over a DC sweep of ±0.5 V"

Code 16 is the trimmed code of the nominal circuit. The bench checks that at 27 C and 1.8 V its offset is
within half a step, where the trim search would keep it. The bench then runs the whole filter's step bench
for 240 us (2.5 time constants after the step), runs the model on the same step, and fits both with the
step bench's own fit. model_agreement is the difference between the two corners.

.. model: typed out by scripts/results.tcl from the model bench's logs in the last signoff run

.. csv-table::
   :header: "Parameter or figure", "Name", "tt", "ss_cold", "ff_hot", "Unit"

   "a from the capacitors", "capacitor_a", "0.0125", "0.0125", "0.0125", ""
   "OTA DC gain, phase-2 load", "ota_gain", "6684.3", "6399.7", "5873", "V/V"
   "X's own capacitance", "x_parasitic_ff", "535.75", "488.53", "582.74", "fF"
   "phase-2 settling error", "settling_error", "-2.0454e-06", "-1.5399e-07", "-1.8887e-06", ""
   "phase-1 settling error", "phase1_settling_error", "0.00045684", "0.00084875", "0.00042069", ""
   "offset at code 16, input-referred", "offset_mv", "0.20681", "0.27777", "-0.089665", "mV"
   "state noise per cycle", "state_noise_uv", "19.163", "18.098", "23.271", "uV"
   "virtual-ground error, square term", "vx_square", "-1.2562e-10", "-9.0826e-09", "-3.8157e-10", "1/V"
   "virtual-ground error, cube term", "vx_cube", "4.3631e-06", "7.3607e-06", "4.9994e-06", "1/V^2"
   "model's a with the OTA's gain", "model_a", "0.012536", "0.012546", "0.012542", ""
   "model's DC gain", "model_gain", "0.99777", "0.99727", "0.99741", "V/V"
   "model's step corner", "model_corner_hz", "2004.9", "2006.6", "2005.2", "Hz"
   "transistors' step corner", "transistor_corner_hz", "2025.3", "2024.5", "2026.3", "Hz"
   "model against transistors", "corner_error_pct", "-1.0063", "-0.88392", "-1.0396", "%"
   "SNDR, 200 Hz at 0.5 Vpp", "sndr_db", "65.954", "66.451", "64.267", "dB"
   "SNR", "snr_db", "65.954", "66.451", "64.267", "dB"
   "harmonics in the band", "harmonics_uvrms", "0", "0", "0", "uVrms"

.. end of model

The model's corner sits 0.69% to 0.81% below the transistors'. The model leaves out the coupling
capacitance from X and S to Y, which bypasses the split (the estimated 0.3 fF between X and Y in the core
and what the array's extraction gives between S and Y). The same difference shows in the tau_match row as
the transistors' time constant being 0.64% shorter than the capacitor formula.

The SNDR record runs on the model alone: 2^17 cycles after 2048 cycles of start-up, a 0.5 Vpp differential
tone at 200 Hz, and a 5-term Blackman-Harris spectrum summed from 1 Hz to 2 kHz. It is limited by the noise.
The harmonics do not stand above the noise in their bins, because the OTA's virtual-ground error bends the
output by microvolts. The stretch goal of 66 dB needs 1.8 dB (ss_cold) to 3.4 dB (ff_hot) less noise, 1.5
to 2.2 times less noise power, and so about that much more capacitance (see the comparison below).

A planted fault (``tests/faults/split_phase.patch``) drives the switch from Cdump's free plate to the output
of each half from the delayed phase 2 in place of phase 1. Cdump then floats in phase 1 and the transistors'
corner moves to about 12 kHz, while the capacitors, and so the model's a, stay put. Sign-off plants it in a
copy of the project and requires model_agreement to fail.

Trim
----

The offset is trimmed once, at 27 C and 1.8 V. ``benches/trim.py`` runs the offset bench at code 16,
bisects the code on the bench's offset (each run 15 us long, the recursion fitted with a from the
capacitors), runs both codes that bracket zero and keeps the nearer, and confirms that code in a 40 us run of
the whole filter. At ss_cold and ff_hot the same code is then run at the corner's own supply and temperature,
which gives the drift.

The trim step is 2.01 mV (row trim_lsb), and the codes above 16 reach about 30 mV. On 30 mismatch samples at
tt the untrimmed offset has a sigma of 2.13 mV (row trim_range_sigma), so the trim covers more than 14 sigma,
and the 8 samples of the trim rows have a sigma of 1.93 mV (row offset_untrimmed). The OTA's offset reaches
the filter's input pumped by (Cin + Cd + Cdump)/Cd, 3.75 with the 4/1/7/40 split against 5.5 before, which
took the sigma down from 4.76 mV in the run of commit d722db4; the trim DAC's unit current is larger (a
reference of 88 fingers in place of 122), so the step stays at 2 mV.
After trim the 8 mismatch samples at tt lie within -1.16 mV and +1.06 mV (row offset_trimmed, limit ±1.5 mV), and
at the other corners the trimmed samples drift to between -1.59 mV and 0.00 mV (row offset_drift, reported). The
trim transfer is plotted below.

Crossings
---------

``make crossings`` runs each block's shortest bench, on schematics and outside CI, at the corners between
the specification's own: ss at 1.62 V and 100 C, ff at 1.62 V and 100 C, ff at 1.98 V and 0 C, and the
resistors and capacitors at the corner opposite the transistors'. Its last run (commit bc20741) ended SIGNOFF
PASS with every row met at every crossing, start-up held to 40 us there. Start-up took 24 to 34 us, the latest
at ff with high resistors and capacitors, 1.98 V and 100 C. ``doc/crossings.rst`` has the whole table, and
the mode-change runs of ``make modes``.

Changes for 1.8 V
-----------------

The published design ("Power Aware Switched Capacitor Integrator Design", sections 7.6 and 8.3.2) is a
3.3 V integrator. Four things changed to bring the technique to 1.8 V.

A switched-capacitor damping branch replaces the 100 MOhm resistor across the integrating capacitor. The
resistor bled the integrated offset charge away. Here Cd samples the opposite output each cycle, which sets
both the pole and the unity DC gain as counts of one unit. For scale, the 19 um of res_high_po_0p35 in the
OTA's nulling resistor give about 20 kOhm, so 100 MOhm would take about 94 mm of it, and its value would
move with the resistor corner while the capacitor ratio does not.

The switches are transmission gates of nfet_01v8_lvt and pfet_01v8_lvt. At 1.62 V and 0 C standard-threshold
devices have little overdrive left at a 0.9 V level, and near 1.5 V both halves neared their thresholds
(29.9 kOhm at VCM at 1.55 V). The low-threshold pair keeps the on-resistance at VCM at 3.9 kOhm at ss_cold
from 1.44 V to 1.62 V against the 10 kOhm that the switch sizes were set to (row tgate_ron).

The OTA's second-stage drivers and the VREF1 replica are low-threshold PMOS too, so the first stage sits about
0.68 V below VDD at ss and 0 C in place of 1.12 V, and the input pair stays in saturation well below 1.62 V.
On the stability bench at ss_cold the phase-2 loop gain is 70.4 dB at 1.40 V and 71.2 dB at 1.62 V on the
extracted OTA, where the standard drivers gave 34.7 dB at 1.40 V.

Both common modes sit at 0.9 V, mid-supply. The headroom budget at ss_cold puts the input pair's tail about
0.15 V above saturation and lets the outputs swing from 0.65 V to 1.15 V.

The OTA's first stage has a common-mode loop of its own. At 1.8 V the second stage's drivers run in weak
inversion, so the first stage's common mode sets the second stage's current steeply. A switched-capacitor
CMFB on the PMOS load gates holds the first stage at the gate voltage of a replica of the drivers, and the
stability benches read both common-mode loops (rows cmfb_pm_phi1 and cmfb_pm_phi2).

Split and unit
--------------

The split and the unit come from ``scripts/split_sweep.tcl``, which types out each point's array with
``scripts/caparray.tcl`` in a copy of the committed tree and runs, on schematics, the noise bench at tt,
ss_cold and ff_hot. Every split keeps a = 1/80 and Cd = Cin, and the units run from 5 um to 11 um. A point
passes when

- the full noise estimate is at most 150 uVrms at each corner;
- Cdump is larger than Ckeep, so that the larger piece still dumps most of the charge;
- its phase-1 step, with the gates driven by the bench (``benches/phase_steps.sp``), is within 0.1% of its end
  450 ns after the gates rise, at each of the three corners (ss_cold was the slowest corner at every point);
- it starts within 40 us at ss_cold_rc_low;
- the array script draws it common-centroid.

The record is ``doc/split_sweep.csv``, written by the script with every point on a copy of commit d845eef,
with the constraint that stopped each excluded point.

.. image:: plots/split_sweep.png

.. csv-table::
   :header: "Point (Cin/Ckeep/Cdump/Cint at unit)", "Filter capacitance (pF)", "Noise tt / ss_cold / ff_hot (uVrms)", "Phase 1 short at ss_cold (%)", "Outcome"

   "2/1/7/20 at 11 um (the earlier split)", "15.94", "126.4 / 119.0 / 153.6", "-", "stopped by noise at ff_hot"
   "2/1/4/32 at 8 um", "10.91", "116.1 / 109.3 / 146.2", "0.078", "least capacitance at 150 uVrms; the array script can't draw it (82 units)"
   "4/1/7/40 at 7 um", "11.42", "115.0 / 108.1 / 140.0", "0.094", "passed; 0.123% on the extracted blocks at ss_cold"
   "3/1/5/40 at 8 um", "13.83", "97.3 / 91.7 / 121.6", "0.099", "the array script can't draw it (a net's band broken)"
   "4/1/7/40 at 8 um", "14.90", "98.0 / 92.3 / 119.9", "0.068", "chosen: least noise at 15.9 pF or less"
   "4/1/4/64 at 7 um", "15.71", "77.4 / 72.9 / 99.3", "0.535", "stopped by the phase-1 step"

No passing point of 15.9 pF or less meets the SNDR stretch: the model reads about 66 dB at about 95 uVrms at
ff_hot, and the least noise there among passing points is 119.9 uVrms. At ff_hot the input pair's flicker noise
sets most of the OTA's part, and a larger pair adds its gate capacitance to X, where the kT/C charge is set. So
the rule falls back to the least capacitance within 150 uVrms. That point, 2/1/4/32 at 8 um, passed every
electrical constraint, but its 82 units fill no array of P N N P column groups and its single Ckeep unit has
no odd Cdump unit for a twin. The next, 4/1/7/40 at 7 um, passed on schematics but its phase-1 step on the
extracted blocks was 0.123% short at ss_cold. The filter takes 4/1/7/40 at 8 um, 14.9 pF, which is also the
least noisy passing point at 15.9 pF or less, and its extracted phase-1 step is 0.085% short at ss_cold.

Capacitance against a conventional damped integrator
----------------------------------------------------

A conventional damped integrator with the same corner realises the same recursion with a = Cd/Cint, so
Cint = 80·Cd, and Cin = Cd for unity gain. We compare total capacitance of both halves by calculation.

At equal unit size, with Cin = Cd = one 132.8 fF unit, the conventional integrator needs 1 + 1 + 80 = 82
units a half, 164 units or 21.8 pF in all. MODISC uses 56 units a half, 112 units or 14.9 pF, which is 1.46
times less. The earlier 2/1/7/20 split of 11 um units saved 2.6 times at equal unit, but at 15.9 pF.

At equal noise the result goes the other way. The split passes an eighth of the sampled charge to Cint but
none of the kT/C charge left on X when S and Y leave it, so it amplifies that noise against the signal. A
conventional integrator's sampled kT/C referred to the input is 8·kT·B/(C·fclk) for Cin = Cd = C and a band
B (two sampling events a cycle on each of two capacitors). Setting that equal to MODISC's own kT/C part of
the noise estimate, 81.2 uVrms at tt (noise bench, figure ktc_noise_uvrms, in the run named below), gives
C = 10.1 fF, and 82 units a half of that make 1.65 pF in all. MODISC then uses about 9 times the
capacitance of the conventional integrator, against about 14 times with the earlier split. The conventional
integrator's input capacitor is only a calculation here, and is not checked against switch parasitics,
charge injection or matching. The OTA's own noise favours it too, because MODISC pumps the OTA's noise to the
input by (Cin + Cd + Cdump)/Cd = 3.75 against about 2.

The unit is set by the noise estimate and the phase-1 step, so the technique saves capacitance here only
against a conventional integrator of the same unit, which is the case where the unit is set by something
else, such as matching or the smallest capacitor that the switches allow.

Plots
-----

Drawn by ``scripts/plots.tcl`` (``make plots``) from the run named under Results, at tt.

.. image:: plots/step.png

.. image:: plots/model_step.png

.. image:: plots/loop_gain.png

.. image:: plots/noise.png

.. image:: plots/trim.png

Layout
------

The OTA (52.26 um by 103.66 um), the CMFB and the capacitor array (188.75 um by 175 um) are drawn by short
Magic scripts from the kit's device generators and extracted for every filter row. They are not yet placed
together as one core. The pictures come from ``scripts/plots.tcl`` through KLayout.

.. image:: plots/layout_modisc_ota.png

.. image:: plots/layout_modisc_cmfb.png

.. image:: plots/layout_modisc_caparray.png

Results
-------

The figures, the model's table and the CI times come from ``.ci/run`` on a clean clone of commit 4ea7244,
which ended SIGNOFF PASS on every configuration, with the planted faults caught, and gave every figure of the
run of commit aafc038 again. The plots were drawn from the aafc038 run's folders by ``make plots``, the split
sweep's from ``doc/split_sweep.csv`` (commit d845eef). The crossings come from ``make crossings`` on commit
d845eef, and the mode-change runs from ``make modes`` on commit d845eef, stopped before its last case,
ramp_vcm, had ended (see doc/crossings.rst).
