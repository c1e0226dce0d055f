Design failures
===============

Each failure met while building MODISC, with its cause and the fix. Figures are from single-bench runs
at tt (``signoff sim signoff/modisc.toml BENCH --corner tt``) unless a note says otherwise.

Every bench ran twice
  ngspice in batch mode runs a deck's analyses once for the ``run`` in the control block and again
  after the block ends. The second pass doubled the run time and printed ``idd_ua = failed``, because
  a parameter measure can't be evaluated twice. Every control block now ends with ``quit``.

First stage railed in the pinned start
  The first step run pinned CML at 1.0 V, which left the PMOS loads nearly off, so O1A and O1B started
  at 5 mV. With CML pinned at 0.57 V the loads were right, but O1A and O1B, left free, came out of the
  starting operating point at 1.6 V, and the outputs took 5 us to recover. That recovery left
  85 mV of differential state decaying with the filter's own time constant. The pinned state now holds
  O1A and O1B at 0.80 V, CMC at 0.64 V and CML at 0.58 V, values read from the clocked circuit, and
  the held output starts within 0.1 mV of its settled value. The pins moved again when the OTA was resized
  for matching (below).

Gain read against an unsettled baseline
  The step fit took the held value just before the step as the baseline. The start drift of the
  previous item was still decaying there, so the gain read 0.79 for a filter whose step height was
  0.99. The step fit now models both sides of the step with one time constant and reads the height
  between the two asymptotes. Its tests include a start error of 75 mV still decaying at the step.

Frozen bench found a second operating point
  With X tied to its own output through 1 GOhm, the frozen phase-1 deck settled with the outputs at
  0.37 V and the first stage railed high, because a low X common mode turns the input pair off. X now
  follows its output only differentially and sits at VCM in common mode, as charge sharing with S holds
  it in the clocked circuit.

First-stage CMFB margin read as 454 degrees
  X's common mode follows the outputs through Ckeep, Cdump and Cint, and the first stage turns X's
  common mode into its own with a gain near 20 (the tail's 1.1 MOhm against the loads' 45 MOhm). At
  the CML break this adds a positive loop X, O1, OUT, X, so the open loop starts near 180 degrees and
  the margin read-out was meaningless. The first-stage loop is now read with X's common mode held at
  VCM, and the loop through X's common mode is read separately with both CMFB loops closed. Its peak
  gain is 0.03 at tt, so it can't destabilise the circuit, and the bench refuses the margin if it
  reaches 1. A cascoded tail would remove the positive loop at its cause. It needs about 0.1 V more
  below the input pair's source than the regular-threshold pair leaves at ss_cold.

Noise estimate over the limit
  With 7 um units (102 fF) the noise estimate came to 212 uVrms against the specification's 200 uVrms.
  X carries about 465 fF, of which the input pair's gates are 347 fF, and charge left on the X side
  reaches the state undivided. Every unit was raised to 10 um (206 fF), which brought the estimate to
  141 uVrms at tt (86 uVrms of pumped OTA noise and 111 uVrms of kT/C). The phase-2 margin fell from 74
  to 69 degrees, and the fitted time constant moved from -1.7% to -0.8% of the formula. The units grew
  again to 12 um for the next item.

X common mode slower after the units grew
  The start-up bench requires X's common mode within 10 mV of its final value. It got there at 50 us
  with 7 um units and at 54 to 63 us over the corners with 10 um units, against the specification's
  50 us. X's common mode overshoots to 1.14 V when the outputs come up late in the supply ramp, and it
  is refreshed only by charge sharing with S. The input pair's gate capacitance does not help, because
  the tail follows X in common mode, so each cycle removed only about 6% of the error. Two units from
  each X to VCM (cx) raise that to about 11%, and X settled at 40 to 42 us. They also raised the noise
  estimate to 183 uVrms at ff_hot, past the 180 uVrms at which every unit is to grow, so the units went
  to 12 um (295 fF). The whole run with both changes is the one in the README.

Output common mode 14 mV low, 24 mV on a mismatch sample
  The trim DAC feeds 160 nA into each first-stage output, so the PMOS loads, sized like the VBPL
  replica, had too much current and the first-stage CMFB raised CML by 10 mV. The first stage's common
  mode then sat 8 mV above VREF1, the drivers ran 13% weak in weak inversion, and the output CMFB
  pulled CMC down to match, which left the output common mode 14 mV below VCM at tt. On two of 8
  mismatch samples it reached 21 and 24 mV, and the frozen decks refused their margins. The loads are
  now 8% narrower than the replica (1.84 um), which brought the nominal OTA current to its design
  value of 33 uA and the samples' output common mode within 18 mV.

X-to-Y coupling costs gain
  A step run with 1 fF from X to Y in each half gave a gain of 0.983 and a time constant 2.7% short
  of the formula, against 0.998 and 0.9% with 0.1 fF. So 1 fF costs about 1.6% of gain and 2.1% of
  time constant with 10 um units. The estimate now holds 0.3 fF, which includes the Y-to-X switch's
  source and drain strips, and the step run with it gave 0.995 and -1.3%.

Noise deck wrote its spectrum into the project root
  The noise command runs ngspice from the project root, so ``wrdata`` with a bare file name wrote
  there and the command then found no data in its run folder. The decks now name the run folder in
  full. The sweep also stopped one point short of 2 kHz, which the integration refused, so it now runs
  to 2.4 kHz.

X common mode without cx
  With cx removed, the start-up bench gave X's common mode 66 us at tt. The first hold released at
  5 us, because the bias-up detector saw VBN come up when the supply was only 0.9 V, and the outputs
  then rose under a floating Y and carried X up to 1.16 V through cint. A timer charged from the trim
  reference never started, because that node moves slowly, and one that was precharged through a
  capacitor to VDD was discharged at once by a long NMOS at VBN, which sits above 1 V during the ramp.
  The timer is now a pair of long PMOS at the VBPL replica's gate charging 1 pF, which conduct only once
  the sinks work. Holding the delayed phases as well froze the CMFB refresh and left the outputs at
  0.72 V, so only the early phases are held.

Trim reference slow to settle
  With the DAC cells at four times their area the trim reference carries about 12 pF of gate, which
  125 nA slews in 80 us. The first stage's common mode moves with the DAC's current, so the supply
  current settled only after 82 us. A kick pulls the reference down while the hold lasts, until a
  sense device at the reference conducts about 60 nA. A first kick without the sense pulled the
  reference to the 2 uA level, so the DAC pushed 2 uA into each first-stage output and starved the
  second stage during the hold. The kick's first pull-down was a single 0.42 um by 20 um NMOS at VBN,
  which stopped the supply-ramp operating point at ss_cold, so it is two 0.5 um by 8 um devices in
  series. PMOS cells at 40 um length have no model, so the cells are eight 20 um fingers a unit.

Sampled-noise weights counted the OTA's gates
  The first noise estimate with the sampled OTA noise put X's whole capacitance, OTA gates included,
  into the charge frozen when S or Y leaves X. The clocked check (make noise-check, 300 cycles at tt
  with seeded levels in series with one OTA input) fitted weights of 1.80 and 3.81 where the estimate
  used -2.30 and 7.80. The loop holds the gates at virtual ground, so they carry none of that charge.
  The estimate now counts ckeep, the switch terminals and the wiring, and predicts 1.82 and 3.68,
  which puts the in-band power within 8% of the fitted weights. The noise estimate at ff_hot went from
  170 to 146 uVrms.

Second-stage current spread on mismatch samples
  Three draws of 16 mismatch samples at each corner gave the OTA current a sigma of 10% to 13% of its mean,
  the output common mode 8 to 9 mV and the phase-2 margin 2.8 to 3.8 degrees, so the margin less 3 sigma
  fell to 54 degrees at ff_hot on one draw. The drivers run near weak inversion, so their current moves
  about 1.5% for each millivolt of the first stage's common mode against VREF1, and small devices set
  that common mode. A run that moved each device's gate by its kit mismatch sigma found, at ss_cold,
  ISNK1 (1.8 uA of OTA current), the tail (1.6 uA), the VREF1 replica (1.6 uA), the VBN reference
  (1.2 uA), the VBPL replica (1.1 uA), ISNK2 (1.0 uA) and the loads (0.8 uA) in a total of 3.6 uA.

  The reference, ISNK1, ISNK2 and the tail are now 4 by 4 arrays of 2.18 um by 1 um fingers. Such an
  array carries a 2 um unit's current within 1.6 mV of gate voltage at every corner, so VBN still suits
  the OTA sinks, the trim DAC stack and the bias-up detector. The VREF1 replica is eight
  8 um by 1 um fingers, two in series, at 4 uA, and each side drives with six of the same fingers, so
  the replica has a third of a side's gate area at the drivers' density. The loads grew to 8 um by 2 um
  and the VBPL replica to four load fingers, two in series. The sinks are 10% narrower, because at a
  0.9 V drain they carry 8% more than the 0.3 V units. The drivers' gate area lowered the second pole,
  and an 18 kohm nulling resistor in place of 15 kohm took the phase-2 margin at ff_hot from 57 back to
  61 degrees.

  Loads of 64 um2 matched better, but their gates held CML to VDD during the supply ramp. The first
  stage then sat low, the outputs overshot to 1.5 V, and X's common mode settled only at 37 us at
  ff_hot. At 16 um2 and W/L 4 the start-up bench is back at 22 to 23 us. The new operating point also
  left the offset bench's fit at 296 uV rms from the old pins, so CML and the first-stage outputs are
  now pinned relative to VDD. The VREF1 replica's extra 2 uA raised the filter's supply current at tt
  by 2.5 uA.

  Over the same three draws the OTA current's sigma is now 1.7% to 2.1% of its mean, the output common
  mode's 1.6 to 1.7 mV and the phase-2 margin's 0.6 to 1.2 degrees, so the margin less 3 sigma is at
  least 58.9 degrees (ff_hot).

Run time after extraction
  With the OTA, the CMFB and the array extracted, the filter has 473 leaf devices and 2169 equations, and
  the step bench took 421 s at tt against 2 minutes on the schematics of the first whole run. From the
  single-bench times at tt, times the corners and samples that each row runs, a whole CI run at the old
  lengths was estimated at about 230 CPU-minutes, over the 180 that one run may take; no whole run was
  made at those lengths. Four cuts, each checked at tt against the run it replaces:

  - KLU in place of the default sparse solver: the offset bench read 0.0212097 mV both ways, in 38 s
    against 47 s.
  - The trim search runs the offset bench for 15 us in place of 63 us, and confirms for 40 us in place
    of 150 us. Two extracted mismatch samples at 15, 25, 40 and 63 us read -7.6233, -7.6103, -7.6002 and
    -7.5907 mV, and -5.0383, -5.0701, -5.0602 and -5.0568 mV.
  - The supply-rejection window is 40 to 140 us in place of 40 to 240 us. On the 8 samples at tt the
    worst went from 61.55 to 61.45 dB, and no sample moved by more than 2.2 dB (those above 70 dB,
    where the filter's own settling shows).
  - A 50 ns step in place of 10 ns was tried on the step bench and not kept: it saved 10% of the run
    (291 s against 325 s), moved the corner by 2 Hz and smp_lead_ns from 10.6 to 9.7 ns, and raised the
    fit's rms from 68 to 163 uV.

Miller fault missed once the OTA was drawn
  The planted fault that cuts the Miller capacitors to a tenth patched only the OTA's schematic. With the
  drawn OTA in the filter's configuration, the benches ran on the extracted netlist, which the patch did not
  reach, and the whole run of 11:50 on 2026-12-25 reported that no item of spec:ota_pm_phi2 went from pass
  to fail. The patch now also shrinks the two caps in layout/modisc_ota.tcl to 7 um by 7 um, with a metal4
  strip that still joins the top plate to the nulling resistor, and the fault rebuilds the OTA's layout
  before the run. On a scratch copy the patched OTA passed DRC and LVS, its own phase margin at unity fell
  to -8 degrees, and stb_phi2 at tt gave about 1 degree.

Noise bench under KLU
  KLU was first set for every simulation in the configuration's [spice] options. ngspice 45 refuses a noise
  analysis under it ("Noise simulation is not (yet) supported with 'option KLU'"), so the noise bench
  failed in the same whole run. KLU is now set in the four transient decks that gain from it, and the
  noise bench runs with the default solver (130.74 uVrms at tt).

Untrimmed spread past the trim range
  The trim reaches about -32 to +30 mV (15 codes of 2.0 mV on the narrow side), so it covers 4 sigma only
  while the untrimmed offset's sigma is at most 7.5 mV. Thirty mismatch samples at tt and code 16
  (`signoff sim signoff/modisc.toml offset --corner tt --samples 30 --at stop=15u`, 2026-12-25) gave
  7.69 mV on the schematics and 7.73 mV with the OTA, CMFB and array extracted (mean -2.0 mV, samples
  from -22.3 to +19.8 mV). The kit's mismatch models move only the threshold (3.36 mV um for NMOS and
  5.86 mV um for PMOS, over the root of the gate area). Moving one gate by 1 mV moved the filter's
  input-referred offset by 5.58 mV for an input device, 2.93 mV for a load and next to nothing for a
  driver, so the 16 um2 loads gave about 6.1 mV of sigma and the 80 um2 pair about 3.0 mV.

  Each load is now two 17 um by 2 um fingers in series, like a branch of the VBPL replica, for 68 um2.
  The width is 17 um and not the 16.2 um that the replica's ratio gives, because at 16.2 um the first
  stage's common mode sat 6.7 mV below VREF1 and the OTA drew 1.4 uA more (stb_phi2 at tt on the
  schematic); 17 um gives back the -3.1 mV and 34.7 uA of the single-finger loads. The same 30-sample run
  with the drawn OTA at 17 um gave a sigma of 4.60 mV (mean +0.70 mV, samples from -9.45 to +9.50 mV),
  and the own row trim_range_sigma now holds it. The loads' larger gates were the reason the 64 um2
  loads of the current-spread repair were dropped (see above). With the drawn OTA at 17 um the start-up
  bench gave 25 us at ss_cold and 26 us at ff_hot, and stb_phi2 at ff_hot a margin of 57.8 degrees and
  57.1 degrees on the worst of 8 mismatch samples (single signoff sim runs, 2026-12-25).

Drift runs fitted over the release of the pins
  In the whole `make test` run started at 12:45 UTC on 2026-12-25, every drift run of the trim search (four
  mismatch samples at each of ss_cold and ff_hot) failed the offset post's 50 uV limit on the recursion
  fit, so offset_drift had no value. The offset bench starts from nodes pinned near the settled state at
  27 C and 1.8 V, and its fit starts at cycle 3. At 1.98 V and 100 C the release lasts five cycles: on
  ff_hot sample 1 the held output read -154.6 and +18.5 mV at cycles 3 and 4 against -21.7 mV from cycle 5
  on, and the fits left 22 to 27 mV rms. At ss_cold cycle 3 was off by about 0.1 mV and the fits left 50 to
  219 uV rms. The fit's first cycle is now the deck parameter fit_from (3 by default), and the drift runs
  set 6. Refitted from cycle 6, the same eight runs left 6.9 to 14.5 uV rms and gave drifts from -2.17 to
  +1.37 mV. The search and confirming runs at 27 C and 1.8 V keep cycle 3. The crossings' offset row met
  the same failure at three of its corners (ss_hot first) in `make crossings` after the load change; it now
  sets fit_from = 6 as well, and the deck keeps its output from one cycle before the fit, which left the
  30-sample spread at tt unchanged to the last digit (sigma 4.600917 mV).

Planted split-phase fault crashed the model bench
  The first planted fault put only the P half's Cdump output switch on the delayed phase 2. The transistor
  step then read 8348 Hz with 1.85 mV rms left by a one-pole fit, because the halves no longer share a time
  constant, and the trim search's offset runs refused their fit (122 uV rms against the 50 uV limit), so the
  model bench exited before it printed a figure. Sign-off counts a crash as no catch. The fault now moves the
  switch of both halves, and the model bench fits its offset run with the a of the transistor step it has
  just run, not with the capacitor ratio. With the fault in both halves the step bench read 12208 Hz at tt, and
  a development run of the model bench on that copy passed the offset fit and read -93.9%. In the CI run of
  commit ddc156d the fault was caught at every corner, from -84.5% at ss_cold to -18.8% at ff_hot.

Feedback factor read with the loop broken at the OTA input
  The first model bench read X's parasitic capacitance from the phase-2 feedback factor with the AC source in
  series with the OTA input, and got 142 fF at tt. The input pair's gate-drain capacitance then sees the
  source's drive rather than the first stage's own gain, so its Miller part was missing. Driven at the outputs
  through the stability bench's injection sources, as the loop runs, the same network gives 513 fF at tt,
  against 611 fF of X capacitance (Ckeep included) in the noise bench's probes.

Model refused the faulted circuit's nonlinearity
  The model's parameter file first allowed the virtual-ground error terms within 1 1/V and 1 1/V^2. With the
  split-phase fault the OTA drives two switches to VCM in phase 2, its gain falls to 21 and the quadratic term
  reads 1.08 1/V, so the model refused its own parameters and the bench crashed. The limits are now 10 1/V and
  100 1/V^2, which still refuse a value entered in the wrong unit.

Model needs Icarus Verilog 13
  The model reads its parameter file with $fgets into a string. Debian's Icarus Verilog 12, which CI's
  package install brings, refuses that ($fgets's first argument must be a reg) along with break, continue and
  return in tasks. The loops and tasks were rewritten without break, continue and return, and CI now stops
  with a plain message when iverilog -V is older than 13.

DC sweep moved the OTA's input common mode
  The model bench first swept the OTA's output over ±0.5 V with the source in series with one OTA input. The
  frozen network's rest paths hold X at VCM plus or minus half the output, so the OTA's input common mode rose
  by half the output. At ss_cold the input pair left saturation above +0.3 V and the input error rose to 6.2 mV
  at +0.52 V on that side alone. The cubic fit then gave a DC-sweep gain of -623 and a cube term of
  0.020 1/V^2, and in the CI run of commit 250ff5b the model's corner read 5.44% above the transistors' at
  ss_cold (limit 3%) and its SNDR 42.6 dB, while the transistors' own gain there was 0.998. The sweep now drives
  the two inputs half each way. At ss_cold it gives a gain of 11426 against 11423 from the AC run, a cube term
  of 6.4e-6 1/V^2, a corner error of -0.69% and an SNDR of 64.2 dB (development run of the model bench on that
  run's netlist, with its transistor corner).

Simulator notes inside a printed line
  The CI run of commit c93945d stopped the model bench at ss_cold: the DC sweep printed 52 output values
  instead of 53. From the sweep's 13th point on, every operating point at ss_cold needed dynamic gmin stepping,
  whose notes ngspice writes on stderr, unbuffered, while the printed values wait in stdout's buffer. With both
  streams in one log a note landed inside a line, "sweep_outNote: Starting dynamic gmin stepping", and the value
  went missing. ngspice's printed output now goes to the run's log and its messages to log.err, both scanned
  for errors, through one proc (measure::ngspice) that the model bench and the noise estimate share. The
  development run of the model bench on that run's ss_cold netlist then read all 53 points, with 112 gmin notes
  in the messages, and the figures of the earlier development run.

Hold latch shorted to its own ports
  The first clock generator with the two-step hold named its latch outputs ``hold`` and ``park``, and its ports
  ``HOLD`` and ``PARK``. SPICE names are not case-sensitive, so the PARK latch's input and output were one net
  and the RDY latch's complement fought the HOLD driver. The start-up bench at tt drew 216 uA and the filter
  never left PARK. The latch nets are now ``released``, ``holding``, ``parking`` and ``unparked``.

Dip detector with a standard PMOS
  The supply-dip detector was first a standard pfet_01v8 (1 um by 1 um) with its gate on VCM. Its threshold is
  near 0.95 V, so at 1.8 V it sourced 60 nA against the sink's 90 nA and held the timer empty for good. A DC
  sweep of the detector alone against a 50 nA sink put the trip of the low-threshold pfet_01v8_lvt at 1.26 V,
  1.41 V and 1.02 V (tt, ss at 0 C, ff at 100 C) for 1 um by 1 um, and at 1.47 V, 1.61 V and 1.24 V for
  0.42 um by 4 um. The spread between ss and ff is about 0.37 V at every size, against the 0.42 V between the
  1.2 V dip and the lowest supply, 1.62 V. The detector is now 0.42 um by 2 um, which keeps about 0.1 V from
  1.62 V at ss and 0 C and trips near 1.15 V at ff and 100 C, where the OTA itself still works at 1.2 V.

Pinned benches started in the hold
  In the operating point the clock stands still, so the missing-clock detector emptied the timer and every
  pinned bench began with 20 us of hold: the offset bench's recursion fit at tt left 260 uV rms against its
  50 uV bound. The pinned start now also sets the timer full and both missing-clock nodes charged.

Start-up at code 16 on mismatch samples
  With the hold that empties Cint, the start-up bench on 8 mismatch samples at tt and code 16 released the held
  output at 0.6 mV to 1.7 mV, and it then crept towards the filter's own offset, about 5.5 times the OTA's, with
  the 80 us time constant: sample 7 read 1.7 mV at 22 us and 6.1 mV at 86 us, and settled within 2 mV of its
  90 us value only at 51 us. That value was itself still moving, so the settling proc now refuses a tail that
  moves by more than a quarter of the band in 15 cycles, and the start-up and power-down benches run at the
  code that nulls the offset (two 15 us offset runs at codes 16 and 20). On the same 8 samples the held output
  then settles at 20 us to 21 us and the whole start-up at 25 us to 26 us.

make step on a fresh clone
  The README's first command, ``make step``, stopped at once on a fresh clone: "layout of modisc_ota: there is
  no file build/layout/modisc_ota.mag". The step and bench targets built only the netlists, while the filter's
  configuration simulates the drawn OTA, CMFB and array. Both targets now depend on the layouts as well.

Nulling code away from 27 C and 1.8 V
  The first start-up bench at ss_cold and ff_hot stopped in its offset runs: the recursion fit from cycle 3 left
  131 uV rms on mismatch sample 1 at ss_cold, and more than 50 uV on the nominal circuit at ff_hot, because away
  from 27 C and 1.8 V the pinned nodes take five cycles or more to release. Fitted from cycle 6, as the trim
  bench's drift runs are, samples 4 and 6 at ff_hot still left 64 and 104 uV: the step from cycle 6 to 7 lay
  0.35 mV off the recursion, while X's common mode, kicked to 0.71 V in the first half cycle, came back towards
  0.9 V. The settling bench's two 15 us offset runs now fit from cycle 7. The mode-change runs, whose corners are
  all away from 27 C and 1.8 V, had failed on the same fit for samples 5 and 6 at ss_cold.

Pinned start in HOLD
  In the pinned benches CLK stands high in the operating point, so the two hold latches are opaque there and
  find a state of their own. The RDY latch came up holding, and every pinned run spent its first microsecond in
  HOLD, with X tied through Y to the outputs. The pinned start now sets both latches released, as the timer and
  the missing-clock nodes already were.

Dip detector tripped by the supply tone at ss_cold
  The first CI run with the hold (clean clone of commit 0ec9ac8) failed the psrr row at ss_cold on all 8 mismatch
  samples, 10.4 dB to 35.0 dB against 40 dB, while tt and ff_hot read 62 dB and more. A rerun of sample 7's deck
  with the hold's nodes saved showed the dip detector tripping each time the 50 mV tone took VDD below about
  1.60 V, so the timer was emptied every 10 us and the filter spent most of the run in PARK. A DC sweep of the
  detector alone with VCM at 0.9 V and its own VBN-biased sink put the 0.42 um by 2 um PMOS's trip at 1.59 V at
  ss and 0 C, not the 0.1 V below 1.62 V that the note above expected. The PMOS is now 1 um by 1 um, which the
  same sweep puts at 1.43 V at ss and 0 C, 1.29 V at tt and 1.07 V at ff and 100 C. On the same 8 samples at
  ss_cold the psrr bench then read 62.9 dB to 88.6 dB. The price is the dip case of the mode-change runs at
  ff_hot: 1.2 V lies above the detector's trip there, and on sample 1 the held output came out of the dip at
  about 18 mV with no hold and decayed with the filter's 80 us time constant. A single threshold can't serve
  both: it must lie below about 1.5 V at ss and 0 C with the tone, and above 1.2 V at ff and 100 C, while it
  moves by about 0.36 V between those corners. A comparator of VDD against VCM, whose trip is set by a ratio
  rather than a threshold, is the mend.

Brown-out comparator in power-down
  The first brown-out detector turned its dividers off at their VSS ends in power-down and pulled the
  comparator's output low. The pd bench at tt then read 16.3 uA with PD high against 100 nA. With the divider
  open at the bottom the VDD tap rose to VDD, and the current ran from the low-threshold diode load through
  both input devices into the pull-down, although the tail was off. The output is now pulled up in
  power-down, which leaves that path no way to VSS. The detector alone then draws about 50 pA at tt with PD
  high.

Brown-out trip below the divider ratio
  The first comparator tripped about 25 mV below the 1.473 V that the dividers' ratio gives, at every corner.
  About 5 mV of that is the comparator's delay on the bench's 5.5 mV/us ramp, since a ten times slower ramp
  moved the trip by that much. The rest is systematic offset, because the output inverter's standard PMOS
  switched with the output near 0.5 V, far below the diode load's level. A low-threshold PMOS there took
  7 mV back, and a top segment 35 um longer centres the falling trip near 1.47 V.

VREF1 replica on the low-threshold drivers
  With the drivers and the VREF1 replica both low-threshold at the drivers' 8 um fingers, the output
  common-mode sinks' gate CMC settled 17 to 22 mV above VBN, and the stability bench at ff_hot stopped on its
  20 mV check of the settled operating point. Drain-induced barrier lowering lets a low-threshold driver at a
  0.9 V drain carry about 2.4 times the current of a diode-connected series pair of its fingers, not the 2 that
  the replica's ratio assumed, so the second stage ran above its share and the CMFB pulled CMC away from VBN.
  At 9.6 um X's common mode still drifted by 2.6 mV at the end of the power-down bench at tt. The replica's
  fingers are now 10 um, which brings CMC within 6 mV of VBN at every corner.

Hold latch flipped by a simulator step
  The step deck at ss and 0 C with VDD at 1.55 V (``signoff sim signoff/modisc.toml step --corner ss_cold
  --schematic --at vdd=1.55``, run on commit f9ed40b with HOLD saved) raised HOLD at 163.5 us with RDY
  steady, and the fit read 1746.8 Hz, a time constant 14.6% long and a 12.2 mV residual. The RDY
  synchroniser was a pass-gate latch whose storage node sits between two transmission gates that switch at
  each enable edge, and one long simulator step there found the other state. A static latch of four NANDs,
  with set and reset gated by the enable alone, read 2011.8 Hz, -0.49% and 137.5 uV on the same run with
  nothing else changed. It flipped in turn in the supply-step case at ff_hot (1.98 V to 1.62 V and back):
  HOLD rose for 0.5 us at the falling edge of phase 2's enable at 3.0 us and again at 56.0 us, and the held
  output moved by 241 mV. A rerun of that deck with the latch's nodes saved showed one 3.3 ns step across the
  enable's falling edge in which set, reset and both outputs all moved to the other state, because with both
  gates releasing at once the cross-coupled pair was solved afresh. Set and reset now also take the opposite
  output, so once the output equals the input neither gate moves at an enable edge. The supply step then
  left the held output within 0.19 mV and HOLD low, and the ss_cold run at 1.55 V read -0.50% and 136.7 uV.
  The same flips, at the falling edge of phase 2's enable, had also given the step at ff_hot a gain of 0.82
  and a time constant 19% short, stopped the offset runs at ff_hot on their fit, and put a 0.445 mV jump into
  one offset sample at tt. With the new latch the step at ff_hot reads 1.0034 and -1.07%, the pd bench at
  ff_hot gets through its offset runs, and the 30 offset samples at tt all have a value.

Trim step past 2.1 mV with the low-threshold drivers
  With the OTA's drivers and VREF1 replica low-threshold, the trim bench at tt read a step of 2.154 mV between
  the codes that bracket zero, against the row's 1.9 mV to 2.1 mV, where the same deck had read 2.077 mV
  before. The DAC's cells lost about 1% of their current and the input pair's gm 0.6% in the operating point,
  which does not account for all of it. The step is set by the DAC's reference, so its diode now has 122
  fingers in place of 117, which scales the unit current by 117/122.

Figures that move with the simulator's largest step
  Every whole-filter deck takes a largest step, tmax, of 10 ns, and ``signoff sim signoff/modisc.toml BENCH
  --corner C --samples 0 --at tmax=2n`` runs it at 2 ns. On the tree of commit bc20741 before its trim DAC
  change, the nominal sample gave the figures below at 10 ns and at 2 ns. The step bench's 10 ns figures at
  ss_cold and ff_hot are its 400 us records read to 250 us, and its supply current and lead there come from
  the 400 us runs.

  ========================  ==========================  ==========================  ==========================
  Figure                    tt (10 ns, 2 ns)            ss_cold                     ff_hot
  ========================  ==========================  ==========================  ==========================
  step corner_hz            2022.8, 2022.4              2021.3, 2021.1              2023.4, 2024.5
  step tau_error_pct        -1.027, -1.010              -0.955, -0.948              -1.061, -1.114
  step gain                 1.0012, 1.0036              0.99891, 0.99900            1.00344, 1.00315
  step idd_ua               39.90, 40.28                38.01, 38.03                42.59, 42.76
  step smp_lead_ns          9.82, 12.10                 17.85, 18.41                8.72, 9.61
  psrr psrr_db              79.72, 79.61                83.60, 81.08                78.42, 78.50
  startup settle_us         26, 26                      24, 23                      28, 28
  model corner_error_pct    -1.048, -1.032              -0.973, -0.989              -1.078, -1.132
  ========================  ==========================  ==========================  ==========================

  The lead of SMP ahead of phase 1 moves by 2.3 ns at tt and 0.9 ns at ff_hot, more than a tenth of its margin
  over the row's 2 ns, because ``.meas`` finds each edge by interpolating between time points that are up to 10
  ns apart; the 10 ns figure is the smaller, so the row reads low. The gain at tt moves by 0.0024, a seventh of
  its margin: the held output at 2 ns runs 0.2% above the 10 ns one from the step on, while ss_cold and ff_hot
  agree within 0.0003. Every row stays met at both steps. The step bench at tt took 682 s at 2 ns and 293 s at
  10 ns, run side by side, so a 2 ns step in the step and model benches would add about 25 CPU-minutes to a CI
  run that has less than 10 to spare. The step stays at 10 ns, and the item is open in signoff/pending.

Floor dip below the detector's trip in the filter
  In the mode-change run of commit 45fd691 the dip to 20 mV above the corner's falling trip re-armed the hold at
  ff_hot on mismatch sample 6: supply bad rose 5.4 us into the 10 us dip at 1.483 V, and the held output then
  restarted from zero. The detector's bench had found that sample's trip at 1.463 V on a ramp of 5.5 mV/us,
  but its comparator runs on 60 nA, and with VDD held 20 mV above that reading its output was still sliding
  towards the trip, so the reading was the ramp's lag and not the trip. A rerun of the dip with nodes saved
  tripped under sign-off's ngspice settings and stopped just short of it without them, so the trip lies within
  a few millivolts of 1.483 V. The bench now ramps at 0.5 mV/us through both trips, which reads sample 6 at
  1.472 V, and the dip, now to 1.492 V, leaves its held output within 0.58 mV with no hold (``signoff sim
  signoff/crossings/modisc_modes.toml dip_floor --corner ff_hot``, samples 1 to 7).

Phase-1 step misread by the bench's own DC paths
  The split sweep's first run, on the working tree after commit 5994746, read the phase-1 step of 2/1/3/40 at 9 um
  as 0.20% past its end at ff_hot, and larger units as further past, with the sign opposite to a slow step. The
  output settled within 0.5 us and then ramped by 0.35 mV/us to the 3 us reading: the frozen network's 1 Gohm
  paths pull X towards VCM plus half the output, which in phase 1, with X at virtual ground, fed 100 pA into X's
  0.67 pF of feedback capacitance. The paths now act only at the operating point (time 0) as noiseless 1 nS
  conductances, so .ac and .noise see the same network; the stability benches' 1 ohm hold on X moved to a 1 Tohm
  resistor of its own. The same point then read 0.061% short of its end, and the stability figures did not move
  (phase-2 margin 61.453 degrees at ff_hot before and after).

Phase-step operating point in the wrong state at tt
  On the extracted blocks of the tree that became commit b9a209e, with the 14 uA second stage, the phase-step deck
  at tt read a phase-1 step of 0.8 uV: gmin stepping had failed at reltol 1e-6, vntol 1e-10 and abstol 1e-15 in
  ngspice's HSPICE-compatible mode, and the operating point ended with the first stage at VSS and both outputs at
  1.57 V. An ``op`` alone found the right point, and so did the transient with .nodeset hints, but hints at tt's
  first-stage level put ss_cold in the wrong state. At reltol 1e-5, vntol 1e-9 and abstol 1e-14 the deck reads
  0.046%, 0.085% and 0.042% at tt, ss_cold and ff_hot, and the phase-2 step's error moves only at the 1e-6 level,
  far below anything the model uses.

Longer nulling resistor slowed phase 1
  To restore the phase-2 margin the nulling resistor went from 17 um to 21 um, which raised it from 64.4 to
  68.6 degrees at ff_hot on schematics with the 3/1/5/40 split of 7 um units. The same change took that point's
  phase-1 step from 0.075% to 0.105% short at ff_hot and to 0.151% at ss_cold, which the sweep's phase-1 bound
  then excluded. The margin now comes mostly from a 17% larger second-stage current, and the resistor is 19 um
  (doc/design_review.rst, R19).
