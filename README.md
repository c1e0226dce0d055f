# MODISC

MODISC is a fully differential, first-order switched-capacitor low-pass filter on SKY130. It averages a
rail's current-sense voltage ahead of a telemetry ADC, with a 2.0 kHz corner from a 1 MHz clock and unity
DC gain. The integrator uses the split-integrating-capacitor technique (Nagaraj, "A parasitic-insensitive
area-efficient approach for realizing very large time constants in switched-capacitor circuits", 1989).
The feedback capacitor is split into Cint, a small Ckeep and a large Cdump. In phase 1 the sampled charge
divides between Ckeep and Cdump, and in phase 2 Cdump is emptied to VCM while Ckeep hands its share to
Cint. With a = Cd·Ckeep / (Cint·(Ckeep + Cdump)) = 1/80 the output follows

    V[n+1] = (1 - a)·V[n] + a·(Cin/Cd)·Vin[n]

which is a time constant of 79.5 clock periods. Every capacitor is a count of identical 8 µm
cap_mim_m3_1 units (about 133 fF): Cin = Cd = 4, Ckeep 1, Cdump 7 and Cint 40 units a half, so the ratio
holds at the kit's cap corners. The 112 units make 14.9 pF of filter capacitance, and the OTA adds
2 × 0.98 pF of Miller capacitors. The split and unit come from a sweep with the noise bench
(`scripts/split_sweep.tcl`, recorded in `doc/split_sweep.csv` and the datasheet's "Split and unit").

X has no DC path and no capacitor to VCM, so its common mode is set by charge. A timer in the bias block
starts once the bias is up and runs a hold in two steps, each taken by the clock generator in phase 2. For
about 15 µs PARK holds both early phases on, which puts X, S and Y on VCM while the outputs come up. For about
4 µs more HOLD opens the S-to-X switch and ties Y to its output, so the OTA settles in unity feedback through
the phase-2 switches and Cint is emptied. The release then leaves the state at the OTA's own offset. The
delayed phases keep running through both steps, because the CMFB refreshes from them. The timer is re-armed by
PD, by a clock that stops at either level for about 4 µs, and by the brown-out detector (modisc_brownout). It
compares half of VDD with 9/11 of VCM, both taken from poly dividers, so with VCM at 0.9 V it asserts supply bad
below about 1.47 V and releases it above about 1.53 V at every corner, and holds it asserted down to 0.7 V. A
copy of one OTA input device on a tail of its own, under two driver fingers, asserts it as well when the tail
loses its current, so a ramp or a dip that drags VCM along with VDD keeps the filter held until the OTA works.

PD high powers the filter down. The clock generator gates CLK, so the phases park in phase 2 with SMP high, the
bias block shunts IBIAS to VSS, the outputs are tied to VCM through a switch on each side, and the drivers,
loads and sinks are turned off at their gates. The filter is then in PARK, with no charge on X or Cint, and
draws about 3 nA at tt. When PD falls the filter restarts as from a supply ramp and has settled within about
20 µs (rows pd_supply and pd_wake).

```
                 phi2d       phi1d
 INP/INN ---o/o--+--o/o-- VCM                 Cin   2 units
 OUTN/OUTP --o/o-+--o/o-- VCM                 Cd    2 units (opposite output)
          +------+-------+ S
          |     Cdump    free plate: phi1d OUT, phi2d VCM        7 units
  S --o/o-- X  (phi1e)        S --o/o-- VCM (phi2e)
  X --- Ckeep --- free plate: phi1d OUT, phi2d VCM               1 unit
  X --o/o-- Y (phi2e)    Y --- Cint --- OUT (wired)              20 units
  Y --o/o-- OUT (HOLD)   OUT --o/o-- VCM (PD)
  X --> modisc_ota --> OUTP/OUTN --> ADC sampling switch (SMP)
        ^ modisc_cmfb (output and first-stage CM)   ^ modisc_trimdac <- TRIM[4:0]
 IBIAS --> modisc_bias --> every bias, RDY/PARK     CLK, PD --> modisc_clkgen --> every switch, SMP/SMPB
 VDD, VCM --> modisc_brownout --> BAD (re-arms the timer in modisc_bias)
```

The OTA is a two-stage Miller amplifier with a 40 µm by 2 µm NMOS input pair. Its first stage has a
common-mode loop of its own: the switched-capacitor CMFB senses O1A and O1B and drives the PMOS load gates
(CML) so that the first stage sits at VREF1, the gate voltage of a replica of the second-stage drivers.
A second loop senses the outputs and drives the second stage's NMOS sinks (CMC) so that the outputs sit at
VCM. The stability benches read both loops, and cm_pm_deg is the lower of the two margins. The replicas,
loads, drivers and bias units are sized for matching, because the first stage's common mode sets the
second stage's current through weak-inversion drivers.

The offset is trimmed by a 5-bit current DAC (TRIM4..TRIM0) that steers 32 units of about 11.4 nA
between the first-stage outputs. Code 16 balances them, and each code moves the input-referred offset by
about 2.0 mV at tt. Each unit is eight 0.7 µm by 20 µm PMOS fingers. The trim search (`benches/trim.py`) finds the code
by bisection on the offset bench and keeps the nearer of the two codes that bracket zero. The codes reach
about 30 mV on the narrower side, and on 30 mismatch samples at tt the untrimmed offset has a sigma of
2.1 mV (row trim_range_sigma), so the trim covers more than 14 sigma.

## Results

<!-- results: typed out by scripts/results.tcl from the last signoff run -->
From `signoff run signoff/modisc.toml` in the clean-clone .ci/run of commit 4ea7244, on 2026-12-26 23:41 UTC, verdict PASS. Where names the corner (and mismatch sample) of the worst value; Status is sign-off's own word, which calls the partly extracted filter "the schematic", and Source says what the figure was simulated on.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| corner frequency fitted to the step response, 2.0 kHz within 10% | at least 1800, at most 2200 | 2026.3 | Hz | ff_hot | 2024.5 | 2026.3 | met on the schematic | transistors, OTA, CMFB and array extracted |
| fitted time constant against the capacitor-ratio formula | at least -2, at most 2 | -1.1511 | % | tt | -1.1511 | -1.1511 | met on the schematic | transistors, OTA, CMFB and array extracted |
| passband gain, 1.00 within 2% | at least 0.98, at most 1.02 | 1.0044 | V/V | ff_hot | 0.99936 | 1.0044 | met on the schematic | transistors, OTA, CMFB and array extracted |
| supply current without the bench bias current | at most 60 | 43.639 | uA | tt | 43.639 | 43.639 | met on the schematic | transistors, OTA, CMFB and array extracted |
| OTA differential phase margin, phase 1 network | at least 55 | 85.402 | deg | ff_hot | 85.402 | 92.874 | met on the schematic | transistors, OTA, CMFB and array extracted |
| OTA differential phase margin, phase 2 network | at least 55 | 62.054 | deg | ff_hot | 62.054 | 74.249 | met on the schematic | transistors, OTA, CMFB and array extracted |
| common-mode loop phase margin, phase 1 network | at least 45 | 94.992 | deg | ss_cold | 94.992 | 98.037 | met on the schematic | transistors, OTA, CMFB and array extracted |
| common-mode loop phase margin, phase 2 network | at least 45 | 96.697 | deg | tt | 96.697 | 97.907 | met on the schematic | transistors, OTA, CMFB and array extracted |
| bias currents and output common mode settled after the supply ramp | at most 50 | 28 | us | ff_hot | 24 | 28 | met on the schematic | transistors, OTA, CMFB and array extracted |
| rejection of a 100 mVpp 100 kHz supply tone at the differential output | at least 40 | 71.822 | dB | ss_cold sample 5 | 71.822 | 82.943 | met on the schematic | transistors, OTA, CMFB and array extracted |
| input-referred offset after trim, typical corner at 27 C | at least -1.5, at most 1.5 | -1.1644 | mV | tt sample 6 | -1.1644 | 1.0563 | met on the schematic | transistors, OTA, CMFB and array extracted |
| spread of the input-referred offset before trim (reported) | no limit | 1.9305 | mV | tt, sigma of 8 samples | 1.9305 | 1.9305 | measured on the schematic (stretch) | transistors, OTA, CMFB and array extracted |
| residual offset at the corner's supply and temperature with the code trimmed at 27 C and 1.8 V (reported) | no limit | -0.69075 | mV | ss_cold sample 1 | -1.5861 | -0.00094982 | measured on the schematic (stretch) | transistors, OTA, CMFB and array extracted |
| input-referred noise 1 Hz to 2 kHz, estimate from OTA .noise plus sampled kT/C | at most 200 | 117.71 | uVrms | ff_hot | 91.545 | 117.71 | met on the schematic | transistors, OTA, CMFB and array extracted |
| real-number model against the transistors on corner frequency | at least -3, at most 3 | -1.0396 | % | ff_hot | -1.0396 | -0.88392 | met on the schematic | model against the transistors |
| corner frequency within 5% (stretch) | at least 1900, at most 2100 | 2026.3 | Hz | ff_hot | 2024.5 | 2026.3 | met on the schematic (stretch) | transistors, OTA, CMFB and array extracted |
| SNDR of a 0.5 Vpp differential 200 Hz tone, on the model (stretch) | at least 66 | 64.267 | dB | ff_hot | 64.267 | 66.451 | missed on the schematic (stretch) | model |
| SMP below 20% of VDD ahead of phase 1's first switch passing 20%, with the replica's two switches on SMP and SMPB | at least 2 | 8.727 | ns | ff_hot | 8.727 | 17.846 | met on the schematic | transistors, OTA, CMFB and array extracted |
| supply current without the bench bias current, against the project's budget | at most 45 | 43.639 | uA | tt | 43.639 | 43.639 | met on the schematic | transistors, OTA, CMFB and array extracted |
| supply current, output and X common mode, and the held differential output at zero input settled after the supply ramp, on mismatch samples at the trim code that nulls each sample's offset | at most 50 | 27 | us | tt sample 3 | 26 | 27 | met on the schematic | transistors, OTA, CMFB and array extracted |
| supply current from VDD with PD high, CLK running and IBIAS driven | at most 100 | 3.5255 | nA | tt | 3.5255 | 3.5255 | met on the schematic | transistors, OTA, CMFB and array extracted |
| wake-up from PD falling to supply current, output and X common mode and held differential output settled | at most 50 | 22 | us | ff_hot | 16 | 22 | met on the schematic | transistors, OTA, CMFB and array extracted |
| OTA differential phase margin in the phase-2 network on mismatch samples | at least 55 | 60.581 | deg | ff_hot sample 4 | 60.581 | 75.066 | met on the schematic | transistors, OTA, CMFB and array extracted |
| lower of the output and first-stage CMFB margins in the phase-1 network on mismatch samples | at least 45 | 94.927 | deg | ss_cold sample 6 | 94.927 | 98.209 | met on the schematic | transistors, OTA, CMFB and array extracted |
| lower of the output and first-stage CMFB margins in the phase-2 network on mismatch samples | at least 45 | 96.61 | deg | tt sample 6 | 96.61 | 98.073 | met on the schematic | transistors, OTA, CMFB and array extracted |
| OTA supply current on mismatch samples, 33 uA nominal: at least half of it, and at most what keeps the filter within 60 uA | at least 16, at most 55 | 39.362 | uA | ff_hot sample 3 | 35.518 | 39.362 | met on the schematic | transistors, OTA, CMFB and array extracted |
| switch on-resistance at VCM (0.9 V), the budget that the switch sizes were set to | at most 10 | 2.9207 | kohm | ss_cold | 0.22694 | 2.9207 | met on the schematic | transistors, OTA, CMFB and array extracted |
| trim step between the two codes that bracket zero, input-referred, on the nominal sample | at least 1.9, at most 2.1 | 2.0088 | mV | tt | 2.0088 | 2.0088 | met on the schematic | transistors, OTA, CMFB and array extracted |
| untrimmed offset sigma at code 16 on 30 samples, at most a quarter of the 30 mV that the 15 codes above 16 reach, so that the trim covers 4 sigma | at most 7.5 | 2.1292 | mV | tt stop=15u, sigma of 30 samples | 2.1292 | 2.1292 | met on the schematic | transistors, OTA, CMFB and array extracted |
| held output after VDD dips for 10 us to 20 mV above this corner's falling brown-out trip, settled at a 0.25 V differential input, against the same run undisturbed | at least -2, at most 2 | 0.51353 | mV | tt | 0.10161 | 0.51353 | met on the schematic | transistors, OTA, CMFB and array extracted |
| highest level of PARK or HOLD from that dip on, which a re-arm of the hold takes to the supply | at most 0.5 | 0.00039104 | V | ff_hot | 0.00013701 | 0.00039104 | met on the schematic | transistors, OTA, CMFB and array extracted |
| real-number model against the transistors on corner frequency, at the typical corner | at least -3, at most 3 | -1.0063 | % | tt | -1.0063 | -1.0063 | met on the schematic | model against the transistors |
| phase-1 step of the network, its gates driven by the bench, read 450 ns after they rise against its end: the split sweep's bound, which the model takes in | at least -0.001, at most 0.001 | 0.00084875 | V/V | ss_cold | 0.00042069 | 0.00084875 | met on the schematic | transistors, OTA, CMFB and array extracted |
| supply at which the brown-out detector asserts supply bad on a falling ramp, VCM at 0.9 V | at least 1.42, at most 1.52 | 1.4913 | V | ss_cold sample 3 | 1.4713 | 1.4913 | met on the schematic | brown-out detector alone, schematic |
| supply at which the brown-out detector releases supply bad on a rising ramp, VCM at 0.9 V | at most 1.58 | 1.5326 | V | ss_cold sample 3 | 1.5114 | 1.5326 | met on the schematic | brown-out detector alone, schematic |
| highest supply below the falling trip at which supply bad is released, or the ramp's 0.7 V bottom if it holds | at most 0.8 | 0.7 | V | tt sample 1 | 0.7 | 0.7 | met on the schematic | brown-out detector alone, schematic |
<!-- end of results -->

The figures above come from the extracted OTA, CMFB and capacitor array, with the bias block, the clock
generator, the switches and the trim DAC as schematics and the wiring between the blocks estimated; the
report calls that "on the schematic" because not every block is drawn yet. The noise figure is an estimate
from .noise in each frozen phase plus the kT/C of every sampling event, because ngspice has no periodic
noise analysis. The model's rows compare the real-number model in `model/` with the transistors' step at
each corner (model_agreement) and give its SNDR (sndr, a stretch goal met at ss_cold and missed by 0.05 dB at tt and 1.7 dB at ff_hot because of
the noise); `doc/datasheet.rst` has every row at every corner with its source. Rows that are not met or not
built yet are listed in `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, 0 C to 100 C |
| INP, INN | input | differential input, common mode 0.9 V |
| OUTP, OUTN | output | differential output, common mode 0.9 V, valid in phase 2, for an ADC that samples it through one switch like modisc_tgate onto at most 1 pF a side, the load of every figure. Twice that capacitance leaves the phase-2 margin below the specification's 55 degrees at ff |
| VCM | input | 0.9 V common-mode reference |
| IBIAS | input | 2 µA into the pin |
| CLK | input | 1 MHz, 50% duty; high is phase 1 |
| PD | input | power-down, high active, CMOS levels; outputs held at VCM while high |
| TRIM0 to TRIM4 | input | static offset-binary trim code, CMOS levels |
| SMP, SMPB | output | ADC sampling phase and its complement. SMP falls before phase 1 starts, at least 2 ns ahead with two transmission gates (7 µm LVT NMOS and 5 µm PMOS each) as its load |

The ADC must open its sampling switch on SMP. After SMP falls the output returns towards VCM for phase 1.
PD and TRIM4 to TRIM0 drive CMOS gates and have no pull resistor, so they must be driven or tied. A floating pin
leaves the code or the mode undefined and can draw crossing current in its input gate.

## Use

    make step     # the whole filter's step response at tt, with its figures
    make test     # measurement and model tests, then signoff run on every configuration in signoff/
    make plots    # the datasheet's plots from the last run (needs gnuplot and KLayout)

The datasheet is `doc/datasheet.rst`. The tools are ngspice, Magic, tclsh with tcllib, Python 3, and Icarus
Verilog 13 or later for the model (Debian's Icarus 12 can't read a file line into a string, so `.ci/run`
stops with a message when it finds an older one).

`make bench BENCH=stb_phi2 CORNER=ss_cold` runs any bench at one corner, and `make results RUN="..."`
rewrites the table above and the datasheet's tables from the last whole run, which RUN names.

## Benches

Every bench of the whole filter feeds the input through 1 kΩ per side and CLK through a bench inverter, loads the outputs
with an ADC replica (a modisc_tgate and 1 pF per side, clocked from SMP and SMPB), and feeds the bias
current, the clock driver and the replica from a supply of their own. Transient benches other than
start-up begin from a pinned state near the settled one.

| Bench | Figures | How | Run time at tt |
|---|---|---|---|
| step | corner_hz, tau_error_pct, gain, idd_ua, smp_lead_ns | 0.4 V differential step, exponential fit on both sides of the step, time constant against the formula computed from the simulated netlist's capacitors, supply current over 230 whole cycles | 6 min 52 s |
| stb_phi1, stb_phi2 | pm_deg, cm_pm_deg | switches frozen in one phase, bench-only 1 GΩ DC paths, Tian injection at the outputs, at CML and at the OTA inputs | 4 to 5 s each |
| startup | settle_us | command (`benches/settle.tcl startup.sp`): the offset bench at codes 16 and 20 for 15 µs (fitted from cycle 7), then the start-up deck to 60 µs at the code that nulls the offset; every supply ramps from 0 in 10 µs with no .ic; latest of supply current (2%), output CM and X CM (10 mV) and held differential output (2 mV) to settle | 71 to 105 s |
| pd | pd_supply_na, settle_us | command (`benches/settle.tcl pd.sp`): as startup, on a pinned start to 64 µs with PD high from 4 µs to 24 µs; supply current from 14 µs to 24 µs, settling timed from PD falling | 66 s |
| psrr | psrr_db | 100 mVpp 100 kHz on VDD, tone amplitude at the replica over 40 to 100 µs, 8 mismatch samples | 103 to 125 s a sample |
| noise | noise_uvrms | command: .noise in both frozen phases, pumped to the input, plus weighted kT/C and the OTA's noise sampled on X (an estimate) | 3 s |
| offset | offset_mv | the whole filter at one trim code for `stop` (63 µs by default, 15 µs for trim_range_sigma), recursion fit from cycle `fit_from` with a from the capacitors | 12 to 16 s a sample at 15 µs |
| trim | residual_mv, untrimmed_mv, lsb_mv, code, drift_mv | command: bisection on the offset bench at 15 µs, 27 C and 1.8 V, a 40 µs run at the chosen code, and at ss_cold and ff_hot a 40 µs run at the corner's own supply and temperature fitted from cycle 6 | 90 to 108 s at tt, 111 to 130 s with the drift run |
| model | corner_error_pct, sndr_db and the model's parameters | command: the model's parameters from the capacitors, an AC run and a DC sweep of the OTA in the frozen phase-2 network, a transient of one phase-2 step, the offset bench at code 16 and the noise estimate, then a 240 µs transistor step against the model's step in Icarus, and the model's SNDR over 2^17 cycles | 4 min 34 s, of which 3 min 13 s is the transistor step; 4 min 36 s and 4 min 51 s at ss_cold and ff_hot |
| floor | shift_mv, rearm_v, trip_fall_v | command (`benches/disturb.tcl floor`): the brownout bench for this corner's falling trip, then the whole filter from a pinned state settled at a 0.25 V differential input, VDD dipping for 10 µs to the trip plus 20 mV, against the same deck undisturbed; the held output's largest shift from the cycle after the supply is back, and the highest level of PARK or HOLD from the dip on | about 90 s a corner |
| brownout | trip_fall_v, trip_rise_v, bad_floor_v | modisc_brownout alone with VCM at 0.9 V and VBN from one bench bias chain at 0.5 µA, VDD from the corner's supply down to 0.7 V and back, at 0.5 mV/µs from 1.58 V down to 1.2 V and back up to 1.62 V; supply bad counts as asserted above half of VDD | about 1 s |
| tgate | ron_vcm_kohm, ron_max_kohm | the switch alone, 1 mV across it, its level swept from 0.4 V to 1.4 V | under 1 s |
| cmfb | shift_error_mv | modisc_cmfb alone with held outputs (see Layout), run by `signoff/modisc_cmfb.toml` | 10 s with extraction |

The transient decks set KLU in their own options, because ngspice refuses a noise analysis under it. Run
times in the table are those of `.ci/run` on a clean clone of commit d722db4, in which several simulations ran side by
side on 8 cores, so a bench alone runs faster; doc/datasheet.rst gives the time of every bench and check in the last run.
The results table above comes from the clean-clone run of commit 4ea7244. It ended SIGNOFF PASS on every
configuration, with the planted faults caught, and took 54 minutes 51 seconds and 337 CPU-minutes, over the
30 minutes on 8 cores, about 165 CPU-minutes, that one CI run may take; the item is open in `signoff/pending`
(ci-budget), and doc/datasheet.rst ("CI run time") compares it with the earlier runs.

The supply current at tt is 43.64 µA in that run, inside the specification's 60 µA and the project's own budget
of 45 µA (row idd_budget). With PD high it is 3.53 nA at tt (row pd_supply, at most 100 nA).

`make crossings` runs the shortest benches, on schematics and outside CI, at corners between the
specification's own (ss at 100 C, ff at 1.62 V and 100 C, ff at 0 C, and capacitors and resistors
opposite the transistors), with start-up held to 40 µs there. doc/crossings.rst records the last run, on
commit d845eef: every row is met, and start-up takes 24 to 34 µs.

`make modes` runs the start-up and mode-change cases at ss_cold, ff_hot and ss_cold_rc_low on mismatch
samples 1 to 7, outside CI: a late clock, a late bias current, a dip of VDD to 1.2 V (with VCM at 0.9 V, and
with VCM falling to 0.6 V), a PD pulse, a 300 µs supply ramp (with VCM following, and with VCM already up),
a dip to 20 mV above the corner's brown-out trip and a supply step from 1.98 V to 1.62 V and back. The last
two must leave the held output within 2 mV with no new hold. doc/crossings.rst records the last run, on commit
d845eef, which was stopped before its 300 µs ramp with VCM already up had ended (signoff/pending, modes-rerun).

## Layout

The CMFB is drawn by `layout/modisc_cmfb.tcl`, a short Magic script that places the PDK's own generated
devices (nfet_01v8_lvt, pfet_01v8 and cap_mim_m3_1 from the sky130A device generators) at fixed
coordinates and wires them with explicit rectangles. `make layout` writes `build/layout/modisc_cmfb.mag`
and the generated device cells beside it, and `make test` builds it before sign-off.

The output loop takes the left half of the cell and the first-stage loop the right half. Each half has
eight transmission-gate columns, NMOS below PMOS, with the P side mirrored onto the N side about the
half's centre. The phase buses run across the whole cell on metal1, the switch terminals rise on metal2,
and the two references of each loop (VCM and VBN, or VREF1 and VBPL) are metal3 buses above the switches.
The two refresh caps sit side by side above them and the two sense caps above those, each pair mirrored
about the centre so that both caps of a pair see the same neighbours. Bottom plates face the switches and
outputs, and the sense caps' top plates are joined on metal4 over the centre, where CMC (or CML) rises.
Every NMOS and PMOS keeps its generated tap ring, and the rings are joined in local interconnect to the
VSS and VDD pads at the left edge.

`signoff/modisc_cmfb.toml` (kind analog) holds the cell to zero DRC errors and an LVS match, and runs
the cmfb bench on the extracted netlist at every corner. The bench drives OUTP and OUTN through 1 kΩ at
VCM + 20 mV with a 0.4 V differential, and O1A and O1B through 100 kΩ and 1 pF at VREF1 + 20 mV with
0.1 V, and reverses both differentials at 40 µs. The phases are 1 MHz bench pulses with 2 ns edges and
16 ns between them. CMC carries the OTA's twelve sink gates and CML its four load fingers. The figure is
the mean of each sense node over the last 10 µs of each sign against output CM - reference + bias of
the bench's own sources, and shift_error_mv is the largest of the four. Because it is read against the
sources, a switch that loads an output or a reference in the wrong phase shows as well.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| cmfb_shift, extracted (mV) | -10 to 10 | 1.96 | 1.59 | 2.48 |
| cmfb_shift, schematic (mV) | | -4.18 | -2.92 | -6.52 |
| area (µm²) | | 956 | | |

The extracted figures are from the whole `make test` run started at 12:45 UTC on 2026-12-25, and the
schematic ones from `signoff sim signoff/modisc_cmfb.toml cmfb --corner C --schematic` after it. Since
CML carries four load fingers, the schematic's largest error is the first-stage loop's before the
reversal (at tt -4.18 mV, against -1.46 mV after it). The extracted figures carry about 0.2 mV of
numerical error: with the two single-finger loads, the output loop read 1.07 mV at tt with
reltol = 1e-4 and a 1 ns step against 1.24 mV at the defaults. On the schematic at tt, with the
single-finger loads, the slips that the row is meant to catch gave these figures (runs of edited copies, not kept as faults):

| Slip | shift_error_mv |
|---|---|
| xcrp left out | -198 |
| xcrb left out | -53 |
| xnrtp2 on P1 | -21 |
| xprbn1 on P2B | -35 |
| xnlba2 on P1 | -24 |

The capacitor array is drawn by `layout/modisc_caparray.tcl`, which reads the units and their roles from
`circuits/modisc_caparray.spice` and places kit cap_mim_m3_1 units of 8 µm on an 8 by 14 grid inside a
ring of dummy units, 188.75 µm by 175 µm (33031 µm²). The halves take the columns as P N N P, and each
unit of the left half has its twin at the point reflection, so every role of both halves is centred on
the array. X's unit sits in the top row, where its wire leaves at once, with Cdump units for neighbours.
The channels between columns carry metal4 tracks: bottom plates, a VCM shield, then top plates. S and
Y hold charge, so VCM tracks and lines separate their tracks and collectors, because coupling from S to
Y bypasses the split (38 fF of it moved the time constant by 8%). `signoff/modisc_caparray.toml` holds
the array to zero DRC errors and an LVS match, and its two rows read the extracted netlist: the net
coupling of X to OUT and Y against the other half's nets, at most 0.2 fF, and that of S to Y, at most
2 fF.

The OTA is drawn by `layout/modisc_ota.tcl` from kit nfet_01v8, pfet_01v8, pfet_01v8_lvt, res_high_po_0p35 and
cap_mim_m3_1 devices, 52.26 µm by 103.66 µm (5414 µm²), in rows mirrored about the cell's axis. From the
bottom: four rows of tail units with the second-stage sinks beside the first two; the input pair as
D ABBA ABBA D (four 10 µm fingers a side, dummies on VSS); the first-stage loads, each two 17 µm
fingers in series, beside the VBPL replica's series pairs; two rows of low-threshold drivers with the VREF1
replica's low-threshold series pairs between them; the nulling resistors; and the two Miller capacitors. Every net
that leaves a row reaches a metal3 trunk at the side, and the right side's trunks mirror the left's.
`signoff/modisc_ota.toml` holds it to zero DRC errors and an LVS match, runs the OTA alone in unity
feedback with 1 pF loads (ota_pm_unity, at least 45 degrees at every corner), and plants a fault that
opens one input device's drain in the layout, which LVS must catch. The filter's configuration runs
every bench on the extracted OTA, CMFB and array; the bias block, the clock generator, the switches
and the trim DAC are still schematics, and the wiring between the blocks is estimated (see
`signoff/pending`).

## Sign-off

The project needs the `signoff` command, which runs every bench at tt, ss_cold and ff_hot and on the
mismatch samples, and holds each figure to the specification's limits in `signoff/modisc.limits.toml`.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list.

The measurement code lives in `measure/` (Tcl) and has its own tests in `tests/`. The real-number model
lives in `model/` (SystemVerilog), with its tests in `tests/model/`. A test of our own that fails stays in
as a known miss: it is listed in `signoff/pending` with a reason beginning "test miss:", `tests/all.tcl`
runs it last and reports it without failing, and fails the run if it starts to pass. The design review's
findings and how each is covered are in `doc/design_review.rst`, and the failures met on the way in
`doc/failures.rst`.
