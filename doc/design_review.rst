Design review
=============

The plan was reviewed twice by reading and hand calculation, with nothing simulated. Each finding below
gives the case that failed, how much it mattered, what we changed and which test or run now covers it.
Where that run does not exist yet, the table says so, and the item is on the pending list
(``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Cint switched at the output. Signal-dependent channel charge lands on the state and moves gain by
       2% to 7% and the time constant by 2% to 6% at tt.
     - high
     - Cint's bottom plate is wired to the output, and its top plate Y joins X through a switch on
       phi2e, which opens at virtual ground.
     - step bench, gain at every corner and tau_match at tt
   * - R2
     - Frozen stability and noise decks have no DC path at X, S, Y and the CMFB nodes, so the
       operating point rails.
     - high
     - Bench-only 1 GOhm paths (X to its own output differentially and to VCM in common mode, CMC and
       CML to their rest values). Each deck prints its operating point and refuses margins unless the
       output common mode and differential are within 20 mV.
     - stb_phi1, stb_phi2 and noise at every corner
   * - R3
     - Transient benches start railed, so a mismatch sample's start drift swamps the offset fit and the
       100 kHz bin.
     - high
     - Every transient bench except start-up pins X, S, Y, the outputs, the replica, CMC, CML and the
       first-stage outputs with .ic near their settled values. The step height is read between the
       asymptotes before and after the step, so a remaining start drift does not enter the gain.
     - step, offset and psrr benches; the trim search is not built yet
   * - R4
     - The noise budget missed the X-side charge, which reaches the state undivided, and the flicker
       noise of the input pair.
     - high
     - The noise command weights every sampling event by its path to the state. With 7 um units the
       estimate came to 212 uVrms, because the input pair's gates put about 350 fF on X, so every unit
       was raised, to 12 um in the end (295 fF).
     - noise bench at every corner (an estimate)
   * - R5
     - A 10 MHz GBW leaves 46 to 52 degrees in phase 2.
     - medium
     - GBW 6 to 7 MHz, second stage near 2 x 10 uA, Miller capacitor about 1 pF with a nulling
       resistor.
     - ota_pm_phi2 at every corner; the Miller capacitor at a tenth is a planted fault on this row
   * - R6
     - A sign-only binary search can leave a whole LSB, and the carry step adds about 2 LSB.
     - high
     - The search finishes on the nearer of the two codes that bracket zero. The DAC uses long
       10 nA cells whose carry step is within 0.35 LSB at 3 sigma.
     - not built yet: the trim search and offset_trimmed are on the pending list
   * - R7
     - The offset budget ignored the kit's voff mismatch term, so the trim range covered 1.9 sigma.
     - high
     - Input devices of 80 um2 (40 um by 2 um), LSB near 2 mV, range of at least 29 mV.
     - offset_trimmed and offset_untrimmed on 8 samples, not built yet
   * - R8
     - Capacitance from X to an output bypasses the split, about -3.4% of gain per fF with 100 fF
       units.
     - high
     - The schematic carries estimated couplings from X to both outputs (0.3 fF and 0.2 fF). The
       extracted net coupling is to be held to 0.2 fF.
     - step bench on the schematic; the extracted rerun is not built yet

Second review
-------------

All four cases held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The ADC samples the output but sees only CLK. An ADC switch that opens 60 ns after phi2e
       reads an output that has already slewed back towards VCM, and every bench clocked its replica
       from the internal phi2e.
     - high
     - The clock generator drives the ADC sampling phase out on SMP and SMPB. SMP falls just before
       phi2e and well before phase 1 starts. Every transient bench clocks its replica only from these
       ports.
     - own row adc_sample_lead (step bench, every corner, replica switches as the load)
   * - 2
     - Nothing set the first stage's common mode, so a 2% load mismatch moves the second stage's
       current by a large factor while the output CMFB hides it.
     - high
     - The first stage has its own switched-capacitor CMFB, which senses O1A and O1B and drives the
       PMOS load gates (CML) against a replica reference. The loop inverts through the load device.
     - cm_first_pm_deg inside cmfb_pm_phi1 and cmfb_pm_phi2; own rows for the phase-2 margin, both
       CMFB margins and the OTA's current on 8 mismatch samples
   * - 3
     - Fitting both a and the offset to 40 cycles lets a 2.0 mV offset pass as 1.4 mV within the
       50 uV residual.
     - high
     - The offset fit holds a at the capacitor-ratio value computed from the simulated netlist and
       fits only the start and the end point. In the run of the README the step bench's fitted time
       constant is 1.0% shorter than that value at tt, which moves a fitted offset by under 1%.
     - offset bench; measurement tests of the recursion fit
   * - 4
     - Coupling from X to Y bypasses the split like X-to-OUT coupling, because Y follows the output
       in phase 1. The Y-to-X switch's own wiring is in no model.
     - high
     - The schematic carries an X-to-Y estimate that includes the switch's source and drain wiring.
       The 0.2 fF limit on extracted coupling applies to the sum of X's couplings to OUT and Y, and
       the switch terminals are to be shielded with VCM.
     - step bench on the schematic; the extracted check is not built yet and is on the pending list

Third review
------------

A review of the filter as it first ran at every corner found five faults by hand calculation and runs of
the landed benches. Two of them changed the capacitor array, so they were settled before it was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The noise estimate left out the OTA's wideband noise on X, which is frozen into the state when
       S leaves X and when Y leaves X. The review put the missing term near 180 uVrms at ff_hot and the
       whole estimate near 238 uVrms.
     - high
     - The noise bench takes the OTA's own noise on X from a second .noise in each frozen phase (the
       OTA's devices summed from ngspice's per-device parts, 0.5 MHz to 1 GHz), weights each phase's
       sample by the charge it leaves in the state and prints the term as sampled_noise_uvrms. The
       weights come from the simulated netlist's capacitors. A clocked check with seeded levels in
       series with one OTA input showed that the OTA's gate capacitance carries none of this charge,
       because the loop holds the gates at virtual ground, so the weights count ckeep, the switch
       terminals and the wiring on X. That brought the phase-2 weight from 7.8 to 3.7.
     - noise at every corner; make noise-check (outside CI), recorded in doc/failures.rst
   * - R10
     - cx (0.58 pF on each X) raised the noise estimate, grew every unit by 44% of area and lowered
       the phase-1 feedback factor, only to speed up X's common-mode recovery after a supply ramp.
     - high
     - cx is gone. Until the bias is up and a timer in the bias block has run out, the clock generator
       holds both early phases on, so X, S and Y sit on VCM while the outputs come up. The delayed
       phases keep running, because the CMFB refreshes from them. The unit is the smallest that keeps
       the full noise estimate within 160 uVrms at every corner, 11 um (249 fF), for 15.9 pF of filter
       capacitance in 64 units.
     - startup (X common mode is part of settle_us) and noise at every corner
   * - R11
     - A 2.34 mV trim step leaves 0.33 mV of the 1.5 mV limit for the DAC's own error, and the
       15-to-16 carry can take 0.46 LSB at 3 sigma.
     - high
     - The DAC unit is 8.6 nA from eight 0.7 um by 20 um fingers (112 um2, four times the old area),
       for a 1.98 mV step at tt. The reference is 117 fingers fed 125 nA. A kick during the start-up
       hold takes the reference near its level, because its 12 pF of gate would otherwise take 80 us.
       The range had to be checked as well: the untrimmed spread first had a sigma of 7.7 mV on 30
       samples, past the 7.5 mV that 4 sigma inside the trim's 30 mV allows. Each first-stage load is
       now two 17 um by 2 um fingers in series (68 um2), which brought the sigma to 4.6 mV on the
       extracted OTA.
     - own rows trim_lsb (1.9 to 2.1 mV at tt) and trim_range_sigma (untrimmed sigma on 30 samples at
       most 7.5 mV at tt); offset_trimmed on 8 samples
   * - R12
     - Small replicas set the first stage's common mode and through it the second stage's current.
       On 16 samples at ss_cold the OTA current had a sigma of 11% and the phase-2 margin could fall
       to 52 degrees at 3 sigma.
     - high
     - The VREF1 and VBPL replicas, the loads, the drivers, the tail, the sinks and the bias block's
       reference and sink units were sized for matching (details in the OTA's and the bias block's
       device comments).
     - the own mismatch rows (ota_pm_phi2_mismatch, both CMFB margins, ota_current_mismatch) now at
       every corner on 8 samples
   * - R13
     - There were 68 units of 295 fF (20.1 pF) against the plan's 6.4 pF, plus 2 x 0.98 pF of Miller
       capacitors.
     - medium
     - R10 cut the array to 64 units of 249 fF (15.9 pF). The rest of the excess comes from the noise
       limit, since kT/C and the sampled OTA noise both fall with the unit. The datasheet compares the
       total with a conventional damped integrator of equal corner.
     - noise at every corner; the comparison is for the datasheet


Fourth review
-------------

A review of the start-up hold found that the filter left the hold with a wrong state on mismatch samples and
that nothing re-armed the hold, and asked for a power-down mode. The runs that showed the faults were decks
apart from the project's benches, on the filter of the CI run of 2441027.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - With X, S and Y all on VCM the OTA has no DC feedback during the hold, its outputs run towards
       its gain times its offset, and Cint stores that. On three mismatch samples at tt after a 1 us
       ramp at code 16 the held output left the hold at about -200 mV and +80 mV and came within 2 mV
       of its final value 214 to 233 us after the ramp. The start-up figure read only the supply
       current and the two common modes.
     - high
     - The hold now has two steps. PARK holds both early phases on, as before, while the outputs come
       up. HOLD then opens the S-to-X switch and ties Y to its output through a switch on each half,
       so the OTA settles in unity feedback through the phase-2 switches and Cint is emptied. The
       release leaves the state at the OTA's own offset. The start-up figure also reads the held
       differential output, within 2 mV of its final value, and the bench runs at the trim code that
       nulls the corner's offset, since at code 16 the state then creeps from the OTA's offset to the
       filter's, 5.5 times larger, with the filter's own time constant.
     - startup at every corner; own row startup_mismatch (8 samples at tt)
   * - R15
     - The hold timer started when the bias sinks worked, not when the clock ran, and its capacitor
       had no discharge path, so a late clock or a supply dip got no hold.
     - high
     - Three long-channel devices empty the timer: one on PD, one on a missing-clock detector in the
       clock generator (each clock level recharges a node that a VBN sink drains in about 4 us), and
       one on a supply-dip detector (a low-threshold PMOS with its gate on VCM against a sink on VBN,
       which trips near 1.29 V at tt and 1.43 V at ss and 0 C, low enough to pass the psrr row's tone).
     - make modes (outside CI): late clock, late bias current, dip, PD pulse and slow ramp, recorded in
       doc/crossings.rst; the dip at ff_hot and the slow ramp miss and stand in signoff/pending
   * - R16
     - Holding the early phases did not stop the clock generator, whose latch, delays and drivers
       keep about 0.6 pF toggling at 1 MHz, about 1 uA.
     - medium
     - PD gates CLK at the clock generator's input, so the phases park in phase 2 and SMP stays
       high. PD also shunts IBIAS to VSS, ties the outputs to VCM and turns the drivers, loads and
       sinks off at their gates.
     - own rows pd_supply (at most 100 nA at tt) and pd_wake (at most 50 us at every corner)
   * - R17
     - The supply budget of 39 uA had 0.09 uA left before the hold, power-down and the drawn phase
       buses, and one CI run took 139 CPU-minutes in 25 minutes.
     - medium
     - The project's supply budget is 45 uA at tt, inside the specification's 60 uA. CI is budgeted at
       30 minutes on 8 cores, about 165 CPU-minutes.
     - own row idd_budget (at most 45 uA at tt); the README gives each CI run's time


Fifth review
------------

A review of the hold, power-down and mode changes ran the step, stability and switch benches below the
specification's lowest supply, on the schematic of commit f9ed40b with only VDD changed. At ss and 0 C the filter
kept its gain only down to between 1.50 and 1.55 V, the dip detector's trip moved with the transistors' thresholds,
and one simulator step could flip a hold synchroniser. The rule since is that every supply disturbance either
re-arms the hold, so that the filter restarts as from a supply ramp, or leaves the held output within 2 mV of its
value before the disturbance.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - At ss and 0 C the gain was 1.049 at 1.50 V, and the switch had 29.9 kOhm at VCM at 1.55 V against
       8.37 kOhm at 1.62 V, as both of its halves neared their thresholds. The OTA's first stage sat a driver's
       source-gate voltage, about 1.19 V, below VDD over an input-pair source near 0.28 V, and the phase-2 loop
       gain was 34.8 dB at 1.40 V. The psrr row's tone reaches 1.57 V.
     - high
     - Both halves of every switch are low-threshold, a 5 um by 0.35 um pfet_01v8_lvt beside the 7 um
       nfet_01v8_lvt, and the clock generator's drivers of the PMOS gates are wider for its larger gate
       charge. The OTA's drivers and VREF1 replica are pfet_01v8_lvt, so the first stage sits about 0.68 V
       below VDD at ss and 0 C, and the OTA is drawn again (52.3 um by 103.7 um). On the extracted OTA at ss
       and 0 C the phase-2 loop gain is 70.4 dB at 1.40 V, and the step at 1.44 V gave a gain of 0.998 and a
       time constant 0.98% short of the formula (run on the OTA's own branch with the earlier dip detector,
       because the brown-out detector now holds the filter below its 1.477 V trip there).
     - own rows supply_floor and supply_floor_rearm at every corner (a 10 us dip to 20 mV above the corner's
       own falling trip, found first on the detector alone, against the same run undisturbed); make modes
       (dip_floor on samples 1 to 7, and a 1.98 V to 1.62 V supply step)
   * - R22
     - The dip detector tripped at a transistor threshold, from 1.07 V at ff and 100 C to 1.43 V at ss and
       0 C, so a dip to 1.2 V re-armed the hold on a slow die and left the held output 18 mV off on a fast one.
       After a 300 us ramp with VCM at half the supply the timer ran out before the OTA worked.
     - high
     - A brown-out detector (modisc_brownout) compares a tap near half of VDD with 9/11 of VCM, both from poly
       dividers, with 2.6% of hysteresis, so its trip is a ratio of VDD to VCM. A replica of the OTA's tail and
       first stage holds "supply bad" until the tail has headroom, which covers a ramp or a dip that drags VCM
       along. Either one re-arms the timer in place of the dip detector. Both are switched off in power-down.
     - own rows brownout_fall, brownout_rise and brownout_floor at every corner on 8 samples; make modes
       (dip, dip with VCM, slow ramp, slow ramp with VCM up), recorded in doc/crossings.rst
   * - R23
     - Twelve switches have a terminal on VCM, and their PMOS halves put p+ on VCM in an n-well on VDD, so a
       VCM that is up before VDD forward-biases about 17 um2 of junction.
     - medium
     - The datasheet's absolute maximum ratings hold every pin within VDD + 0.3 V. A VCM-first start was run
       with VCM through 10 kOhm, 19 us before the supply at ff_hot: VCM drew up to 62.4 uA and its pin fell to
       0.28 V until the supply was up, and the filter then settled 30 us after the supply started, as from an
       ordinary ramp.
     - the vcm_first bench of the mode-change configuration, run alone (datasheet)
   * - R24
     - The crossings had not been run on the hold, and the last run put start-up at 49 of 50 us at
       ss_cold_rc_low.
     - medium
     - Crossings rerun on commit bc20741, with the crossings' start-up row held to 40 us: start-up 24 to 34 us,
       the latest at ff_hot_rc_high, and every row met.
     - make crossings on the final commit, recorded in doc/crossings.rst
   * - R25
     - One CI run took 28 min 7 s and 158 CPU-minutes, so there was no room for the new rows or the macro. The
       split-phase fault reran model_agreement at three corners, two at a time, while the other cores idled.
     - medium
     - The split-phase fault now fails model_agreement_typical, the typical corner's part of that row, so it
       runs the model bench once. The step bench's record is 250 us in place of 400 us: the step records of
       commit d0965a6 at the three corners, read to 250 us, moved corner_hz by at most 0.33 Hz, tau_error_pct
       by 0.016 and gain by 6e-5, and a 250 us run at tt moved idd_ua by 0.09 uA and smp_lead_ns by less than
       0.01 ns, each under a tenth of its margin. The clean-clone CI run of commit d722db4 took 25 min 8 s and
       162 CPU-minutes, its fault phase 256 s.
     - the clean-clone CI run named in the README, with each bench's time in the datasheet
   * - R26
     - At ss and 0 C and 1.55 V the step deck raised HOLD for 27 ns with RDY steady, and the held output dropped
       87 mV. The RDY synchroniser was a pass-gate latch, and one 10 ns simulator step across an enable edge
       found its other state.
     - high
     - The synchronisers are static latches whose set and reset gates also take the opposite output, so
       once the output equals the input no node of the latch's state moves at an enable edge (doc/failures.rst
       has the intermediate latch that still flipped). Every whole-filter deck takes a largest step tmax
       (10 ns, ngspice's own choice there), which ``signoff sim ... --at tmax=2n`` sets. At 2 ns, on the
       nominal sample at the three corners, the psrr, start-up and model figures and the step bench's
       corner, time constant and supply current moved by less than a tenth of their margins. The step
       bench's smp_lead_ns did not (12.1 ns against 9.8 ns at tt, 9.6 ns against 8.7 ns at ff_hot, where a
       tenth of the margin is 0.8 and 0.7 ns), nor its gain at tt (1.0036 against 1.0012, a tenth of the
       margin being 0.0016); both rows stay met at both steps, and the item stays open in signoff/pending.
     - the step deck at ss_cold and 1.55 V with nothing else changed (gain 1.0033, -0.50%, fit residual
       137 uV against 0.988, +14.6% and 12.2 mV with the pass-gate latch); the 2 ns runs on the tree of commit
       bc20741 before its trim DAC change, recorded in doc/failures.rst

Sixth review
------------

A review of the noise estimate's terms, checked with the noise bench, found that the split as chosen put the
capacitance where the noise is not set, and that two margins had grown thin. The split and unit were swept
again on the OTA as it then stood (``scripts/split_sweep.tcl``, record in ``doc/split_sweep.csv``, datasheet
section "Split and unit").

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The kT/C charge of the noise estimate is kT·(Cs·share² + Cs·Cx/(Cs + Cx) + Cx·Cint/(Cx + Cint)),
       referred to the input through a·Cint = Cin·share with share = Ckeep/(Ckeep + Cdump). With the 2/1/7/20
       split of 11 um units (Cs = 2735 fF, Cx = 612 fF of which Ckeep 249 fF, Cint = 4972 fF, share 1/8) the
       three terms are about 43, 500 and 545 fF: the charge left on X when S or Y leaves it is 96% of the term
       and reaches the state undivided, and the OTA's noise is pumped to the input by (Cin + Cd + Cdump)/Cd =
       5.5. On the OTA with low-threshold drivers the full estimate was 125.8 / 118.5 / 153.2 uVrms at tt /
       ss_cold / ff_hot, and the model's SNDR missed the 66 dB stretch by 1.7 to 3.9 dB.
     - medium
     - The split and unit were swept with the noise bench at the three corners on schematics. A point passed
       if its full estimate was at most 150 uVrms at each, Cdump was larger than Ckeep, its phase-1 step with
       the gates driven by the bench was within 0.1% 450 ns after they rose at each of the three corners (the
       review asked for ff_hot; ss_cold was the slowest at every point), and it started within 40 us at
       ss_cold_rc_low. No passing point of 15.9 pF or less reached the 66 dB stretch: the least noise among
       them was 98.0 / 92.3 / 119.9 uVrms (4/1/7/40 of 8 um units), where about 95 uVrms at ff_hot would be
       needed, because the input pair's flicker noise sets most of the OTA's part at ff_hot. The least
       capacitance that passed, 2/1/4/32 of 8 um units (10.9 pF), fills no array of P N N P column groups with
       its 82 units, so the array script can't draw it common-centroid; 3/1/5/40 of 8 um units breaks a net's
       band in a column; and 4/1/7/40 of 7 um units (11.4 pF) passed on schematics but its phase-1 step on the
       extracted blocks was 0.123% short at ss_cold. The filter takes 4/1/7/40 of 8 um units: 14.9 pF, pump
       3.75, phase 1 0.085% short at ss_cold on the extracted blocks. The model bench now
       reads the phase-1 step too (row phase1_settling), and the model takes that settling error into a and g.
       The bench's DC paths on X and the CMFB nodes act only at the operating point, because as 1 Gohm
       resistors they ramped the phase-1 output by 0.35 mV/us at ff_hot and read as a 0.2% settling error.
     - the sweep on commit d845eef (doc/split_sweep.csv); rows noise, phase1_settling, sndr and
       model_agreement in the clean-clone CI run named in the README
   * - R19
     - The phase-2 margin was 57.8 degrees nominal at ff_hot on the extracted blocks and 57.1 degrees on the
       worst of the 8 samples; the start-up at ss_cold_rc_low was 49 us against 50 us in the crossings.
     - medium
     - The OTA's second stage carries 14 uA a side in place of 12 uA (drivers of 9.4 um, sinks of 2.1 um),
       which moved the second pole out, and the nulling resistor is 19 um in place of 17 um. A longer resistor
       raised the phase-2 margin by 2 to 4 degrees per 4 um but slowed the phase-1 step; 21 um with the 14 uA
       stage left phase 1 0.087% short at ss_cold on schematics, 19 um 0.068%. On the extracted blocks at
       ff_hot the phase-2 margin is 62.1 degrees nominal and 60.6 to 62.6 degrees on the 8 samples; the supply
       current at tt is 43.6 uA, inside the project's 45 uA. The start-up at ss_cold_rc_low is 26 us for every
       point of the sweep that reached it.
     - rows ota_pm_phi2, ota_pm_phi2_mismatch and idd_budget in the clean-clone CI run named in the README;
       make crossings (doc/crossings.rst)

Seventh review
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - No port table named the output load, and 2 pF a side drops the phase-2 margin below 55 degrees at ff.
     - medium
     - Both port tables rate OUTP, OUTN for one switch onto at most 1 pF a side.
     - rows ota_pm_phi2, ota_pm_phi2_mismatch
