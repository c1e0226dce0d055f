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

From ``make crossings`` on commit d845eef (2026-12-26), with every block on its schematic: the 4/1/7/40 split of
8 um units, the OTA's 14 uA second stage and 19 um nulling resistor, and the start-up row held to 40 us in place
of the specification's 50 us. The run took 326 s for its rows and ended SIGNOFF PASS: every row is met at every
corner.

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
     - 94.0
     - 93.9
     - 88.4
     - 92.1
     - 88.7
     - 96.3
   * - ota_pm_phi2 (deg)
     - 73.6
     - 75.9
     - 66.2
     - 70.3
     - 68.4
     - 77.2
   * - cmfb_pm_phi1 (deg)
     - 93.7
     - 94.1
     - 96.6
     - 93.8
     - 93.2
     - 96.3
   * - cmfb_pm_phi2 (deg)
     - 95.9
     - 96.6
     - 97.0
     - 95.3
     - 94.8
     - 98.0
   * - startup (us)
     - 26
     - 26
     - 24
     - 27
     - 27
     - 34
   * - noise (uVrms)
     - 98.0
     - 114.5
     - 120.7
     - 95.8
     - 95.5
     - 114.3
   * - offset at code 16 (mV)
     - 0.003
     - -0.018
     - 0.024
     - 0.024
     - -0.013
     - 0.024
   * - tgate_ron at 0.9 V (kOhm)
     - 0.38
     - 1.77
     - 0.76
     - 0.17
     - 2.92
     - 0.23

No block failed, so no case was added as a row of the filter's configuration. Start-up is 24 to 34 us, the
latest at ff_hot_rc_high. The phase-2 margin is least at ff_low_hot, 66.2 degrees on schematics, where the
earlier split and OTA gave 60.6 degrees. The run before the hold, on commit a4dae5e, had put it at 49 us at ss_cold_rc_low,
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

From ``make modes`` on commit d845eef (the 4/1/7/40 split of 8 um units, the OTA's 14 uA second stage and 19 um
nulling resistor), with the OTA, CMFB and array extracted. The run was stopped after 88 minutes on 8 cores, at
the end of the session, while its last case, ramp_vcm, was running, so it gave no verdict, and ramp_vcm and
vcm_first were not run on this design. The figures below come from each finished run's own log
(command.log); every finished case met its limit on every sample at every corner. Figures are least to greatest
over samples 1 to 7, and sample 7's; the settling cases in us (limit 50), the shifts in mV (limit 2 either way)
and the PARK or HOLD levels in V (limit 0.5).

.. list-table::
   :header-rows: 1

   * - Case
     - ss_cold
     - ff_hot
     - ss_cold_rc_low
   * - clk_late
     - 17 to 18 (17)
     - 21 to 23 (22)
     - 18 to 19 (19)
   * - ibias_late
     - 16 to 17 (17)
     - 22 to 23 (22)
     - 18 (18)
   * - dip
     - 15 to 16 (15)
     - 20 to 22 (21)
     - 12 to 13 (12)
   * - pd_pulse
     - 16 to 17 (16)
     - 22 to 23 (22)
     - 18 (18)
   * - ramp_slow
     - 1 (1)
     - 1 (1)
     - 1 (1)
   * - dip_floor_shift
     - 0.0659 to 0.157 (0.0659)
     - -0.0816 to 0.299 (-0.0816)
     - -0.0721 to 0.155 (-0.065)
   * - dip_floor_rearm
     - 0.000134 to 0.000176 (0.000176)
     - 0.000386 to 0.000475 (0.000432)
     - 0.000196 to 0.000227 (0.000196)
   * - dip_vcm
     - 14 to 15 (15)
     - 20 to 21 (20)
     - 11 to 12 (11)
   * - supply_step_shift
     - 0.227 to 0.474 (0.227)
     - -0.101 to 0.105 (-0.088)
     - 0.278 to 0.565 (0.3)
   * - supply_step_rearm
     - 0.000159 to 0.000201 (0.000159)
     - 0.000323 to 0.000431 (0.000323)
     - 0.000265 to 0.000364 (0.000265)
   * - ramp_vcm
     - not run
     - not run
     - not run

The run before, on commit 45fd691 with the 2/1/7/20 split of 11 um units, ran 78 minutes on 8 cores and ended
SIGNOFF FAIL on one item, the floor dip at ff_hot on sample 6 (below); ramp_vcm was settled 1 us after the ramp
ended on every sample there, as ramp_slow is here.

The dip to 1.2 V now re-arms the hold at every corner, ff_hot included, where the earlier dip detector's 1.07 V
trip let it through: the brown-out detector asserts supply bad below about 1.47 V, the timer is emptied, and the
filter restarts as from a supply ramp within 22 us of the supply's return. With VCM falling to 0.6 V with VDD
the ratio stays good, and the dip_vcm figures match the dip's, as a restart would; the first-stage replica is
what can give it, since on the detector's bench at ff_hot with VCM at half the supply it asserts supply bad
below 1.23 V. The slow ramp (ramp_slow) is settled 1 us after it ends on every sample; ramp_vcm was not run on
this design.

In the run on commit 45fd691 the floor dip at ff_hot re-armed on sample 6, because the detector's bench then
ramped at 5.5 mV/us and read that sample's trip about 20 mV low (doc/failures.rst). The bench now ramps at 0.5
mV/us through the trips. A rerun of the floor dip at ff_hot on samples 1 to 7 with it (``signoff sim
signoff/crossings/modisc_modes.toml dip_floor --corner ff_hot`` on commit e8793b9) moved the held outputs by 0.29
mV to 0.58 mV, with PARK and HOLD at most 0.47 mV. The floor-dip figures above, on commit d845eef, come from the
0.5 mV/us bench at every corner.

The start with VCM up 19 us before the supply, through 10 kOhm (bench vcm_first, which has no row and runs
alone with ``signoff sim``), is recorded under the datasheet's absolute maximum ratings.

