Crossings
=========

The specification's corners pair slow transistors with a low supply and cold, and fast ones with a high
supply and heat. The crossings put each block's shortest bench at the combinations in between, and put the
resistors and capacitors at the corner opposite the transistors'. They are a configuration of their own,
``signoff/crossings/modisc_crossings.toml``, which ``make crossings`` runs and CI does not. Its rows repeat
the specification's limits, and the plan's 10 kOhm budget for the switch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.62
     - 100
     - high
   * - ff_low_hot
     - ff
     - 1.62
     - 100
     - low
   * - ff_cold
     - ff
     - 1.98
     - 0
     - low
   * - ss_cold_rc_low
     - ss
     - 1.62
     - 0
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98
     - 100
     - high

Results
-------

From ``make crossings`` on commit bc20741 (2026-12-26), with every block on its schematic: the brown-out
detector, the low-threshold switches and OTA drivers, and the start-up row held to 40 us in place of the
specification's 50 us. The run ended SIGNOFF PASS: every row is met at every corner.

.. list-table::
   :header-rows: 1

   * - Row (unit)
     - tt
     - ss_hot
     - ff_low_hot
     - ff_cold
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - ota_pm_phi1 (deg)
     - 87.2
     - 87.1
     - 80.6
     - 84.9
     - 79.5
     - 90.7
   * - ota_pm_phi2 (deg)
     - 67.5
     - 69.3
     - 60.6
     - 64.4
     - 62.1
     - 71.2
   * - cmfb_pm_phi1 (deg)
     - 94.1
     - 94.4
     - 96.8
     - 94.0
     - 93.5
     - 96.5
   * - cmfb_pm_phi2 (deg)
     - 96.0
     - 96.8
     - 97.1
     - 95.4
     - 95.0
     - 98.1
   * - startup (us)
     - 26
     - 26
     - 24
     - 27
     - 26
     - 34
   * - noise (uVrms)
     - 125.8
     - 146.7
     - 154.2
     - 122.6
     - 121.9
     - 146.8
   * - offset at code 16 (mV)
     - 0.003
     - -0.019
     - 0.026
     - 0.026
     - -0.014
     - 0.026
   * - tgate_ron at 0.9 V (kOhm)
     - 0.38
     - 1.77
     - 0.76
     - 0.17
     - 2.92
     - 0.23

No block failed, so no case was added as a row of the filter's configuration. Start-up is 24 to 34 us, the
latest at ff_hot_rc_high. The run before the hold, on commit a4dae5e, had put it at 49 us at ss_cold_rc_low,
where X's common mode stepped by about 45 mV when the first hold ended and took until 48 us to come within
10 mV. The hold now parks X on VCM and then settles the OTA in unity feedback, so X's common mode starts
within its band, and ss_cold_rc_low reads 26 us.

A larger first-stage refresh cap had been tried on a scratch copy for that margin and not kept. At 4 um by
12 um in place of 4 um by 4 um (drawn, DRC and LVS clean), start-up came to 37 us at ss_cold_rc_low, but the
extracted phase-2 margin at ff_hot fell from 57.8 to 56.1 degrees, and to 55.4 degrees on the worst of 8
mismatch samples, so the 4 um caps stayed.

The switch
----------

The plan budgets 10 kOhm for a switch at 0.9 V at ss_cold, and the filter's own configuration holds it as
the project row tgate_ron at every corner. With a standard-threshold PMOS half the switch bench gave
8.37 kOhm there, and 29.9 kOhm at 1.55 V, because both halves neared their thresholds at VCM. With the
low-threshold PMOS half it gives 2.92 kOhm at ss_cold and 1.62 V, and 3.86 kOhm at 1.44 V.

Start-up and mode changes
-------------------------

``make modes`` runs ``signoff/crossings/modisc_modes.toml``: the start-up deck (``benches/settle.tcl
startup.sp``) with a late clock, a late bias current, a supply dip, a PD pulse and a slow supply ramp, at
ss_cold, ff_hot and ss_cold_rc_low, with the OTA, CMFB and array extracted as in the filter's configuration.
Each case runs mismatch samples 1 to 7 of the draw that the startup_mismatch row uses; sample 7 has the largest
offset of that row's 8 (9.5 mV untrimmed at tt, and 10.0, 9.7 and 10.5 mV at these three corners). Each run
first finds the trim code that nulls its own offset. The figure is the time from the last of supply, CLK,
IBIAS and PD being good to the supply current (2%), the output and X common modes (10 mV) and the held
differential output at zero input (2 mV) all settled, limit 50 us:

- clk_late: CLK starts 30 us after the supply is up (at 40 us);
- ibias_late: IBIAS starts 30 us after the supply is up;
- dip: VDD falls to 1.2 V in 1 us from 50 us, stays 10 us, and is back at 62 us;
- pd_pulse: PD is high from 60 us to 65 us;
- ramp_slow: the supply ramps over 300 us, and VCM and the inputs follow at half of it;
- dip_vcm: as dip, with VCM and the inputs falling to 0.6 V with VDD;
- ramp_vcm: the 300 us ramp with VCM and the inputs already at 0.9 V.

Two more cases must not re-arm the hold. They run ``benches/disturb.tcl``, which starts the filter settled at a
0.25 V differential input from a pinned state and compares the held output with a run of the same deck
undisturbed, from the cycle after the supply is back to the end. Each gives the held output's largest shift
(limit 2 mV either way) and the highest level of PARK or HOLD from the disturbance on (limit 0.5 V):

- dip_floor: VDD dips for 10 us to 20 mV above this corner's own falling brown-out trip, which the same command
  first finds on the detector's bench;
- supply_step: VDD steps from 1.98 V to 1.62 V in 1 us and back 20 us later, within the specification's range.

Results
~~~~~~~

From ``make modes`` on commit a8a303c, after the dip detector was made smaller so that the psrr row's supply
tone no longer trips it at ss_cold (doc/failures.rst). It ran 36 minutes on 8 cores (15928 s user) and ended
SIGNOFF FAIL: dip gave no value at ff_hot on all 7 samples, and ramp_slow none on sample 1 at ff_hot and sample 6
at ss_cold_rc_low. Figures in us, least to greatest over samples 1 to 7, and sample 7's:

.. list-table::
   :header-rows: 1

   * - Case
     - ss_cold
     - ff_hot
     - ss_cold_rc_low
   * - clk_late
     - 18 to 19 (19)
     - 22 to 23 (22)
     - 20 to 25 (20)
   * - ibias_late
     - 18 (18)
     - 21 to 22 (22)
     - 20 (20)
   * - dip
     - 14 to 15 (15)
     - no value on any sample; 161 on sample 1 rerun to 360 us
     - 11 to 12 (12)
   * - pd_pulse
     - 18 (18)
     - 22 to 24 (22)
     - 20 (20)
   * - ramp_slow
     - 1 to 14 (1)
     - 1 to 26 (1); no value on sample 1
     - 1 (1); no value on sample 6

The earlier run, on commit f9708b7 with the larger detector, gave the same figures to within 1 us for the late
clock, the late bias current and the PD pulse, 12 to 21 us for the dip at the three corners, and the same miss
on the slow ramp at ff_hot sample 1; its detector tripped on the psrr row's tone at ss_cold, so it was changed.

Where the hold runs again, it runs in full: for the dip at ss_cold, sample 7, in the earlier run, a rerun of its
deck with the hold's nodes saved shows the timer emptied at 51 us, PARK from 51 us to 77 us, HOLD from 77 us to
79 us, and the held output within 0.1 mV of its final value from 77 us on.

The dip at ff_hot misses on every sample. The detector trips near 1.07 V at ff and 100 C, so a dip to 1.2 V does
not re-arm the hold. In sample 1's deck, rerun to 360 us with the hold's nodes saved, the timer follows VDD down
to 1.2 V and back, PARK and HOLD stay low, the held output comes out of the dip at about 18 mV, and it settles
within 2 mV of its final value 161 us after the supply is back, against 50 us, while the supply current and both
common modes settle within 7 us. The earlier detector re-armed at 1.2 V there, but tripped at ss_cold on the
psrr row's 50 mV tone on 1.62 V, and the specification's row comes first.

The slow ramp misses on two samples. At ff_hot, sample 1's held output ends the run 2.42 mV from zero and still
moving; in the earlier run the same sample's deck, rerun to 500 us, settled 82 us after the ramp. At
ss_cold_rc_low, sample 6 ends at 1.92 mV and still moving. The cause is the same in both. In this deck VCM follows
half the supply, and the dip detector compares VDD with VCM plus a low threshold, so the timer runs from well
below 1 V and the hold ends before the OTA holds the outputs' common mode; in sample 6 at ss_cold_rc_low the
held output reaches 104 mV at 220 us, and the state then decays with the filter's own 80 us time constant.

Both misses need a supply-good condition that follows what the OTA needs, and not one threshold: a comparator
of VDD against VCM, whose trip is set by a ratio, for the dip, and for the ramp a replica of the input pair and
its tail on VCM that keeps the timer empty while the tail would leave saturation. A single device threshold
can't serve: it must lie above 1.2 V at ff and 100 C and below about 1.5 V at ss and 0 C, where a 50 mV tone
rides on 1.62 V, while it moves by about 0.36 V between those corners. Neither is built yet; both cases stand
in signoff/pending.
