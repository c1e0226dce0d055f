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

From ``make crossings`` on the tree of commit a4dae5e (2026-12-25), with every block on its schematic: the
first-stage loads are two 17 um by 2 um fingers in series, and the offset bench fits from cycle 6 at every
crossing, because away from 27 C and 1.8 V the pinned nodes take up to five cycles to release. The run
ended SIGNOFF PASS: every row is met at every corner.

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
     - 88.8
     - 87.5
     - 81.7
     - 86.2
     - 75.2
     - 91.5
   * - ota_pm_phi2 (deg)
     - 68.7
     - 69.6
     - 61.5
     - 65.0
     - 61.2
     - 71.3
   * - cmfb_pm_phi1 (deg)
     - 93.3
     - 93.6
     - 93.2
     - 93.2
     - 93.0
     - 93.8
   * - cmfb_pm_phi2 (deg)
     - 95.4
     - 96.2
     - 94.9
     - 94.8
     - 94.5
     - 96.5
   * - startup (us)
     - 25
     - 25
     - 45
     - 42
     - 49
     - 31
   * - noise (uVrms)
     - 126.9
     - 140.1
     - 146.0
     - 123.8
     - 122.2
     - 140.0
   * - offset at code 16 (mV)
     - 0.021
     - 0.018
     - 0.525
     - 0.03
     - 0.0
     - 0.055
   * - tgate_ron at 0.9 V (kOhm)
     - 0.43
     - 2.44
     - 0.83
     - 0.18
     - 8.37
     - 0.23

No block failed, so no case was added as a row of the filter's configuration. Start-up is the row with
the least margin: 49 us at ss_cold_rc_low against 50 us, and 45 and 42 us at the other two corners with
low capacitors, against 38, 32 and 28 us in the earlier run on commit b3105fb with single-finger loads
(the earlier table is in this file's history). In each of the three the latest figure is X's common mode.
When the start-up hold ends (near 21 us), X's common mode steps by about 45 mV at ss_cold_rc_low (9 mV at
tt) and decays into the 10 mV band only by 48 us. The step grew with the loads: their gate area on CML
is now 136 um2 in place of 32 um2, so each refresh of the first-stage CMFB moves CML about four times less,
and the first stage's common mode is still moving when the hold ends. The CMFB bench shows the same on
its own: on the schematic its first-stage error before the reversal went from -1.5 to -4.2 mV at tt.

A larger first-stage refresh cap was tried on a scratch copy and not kept. At 4 um by 12 um in place of
4 um by 4 um (drawn, DRC and LVS clean, 1156 um2 against 956 um2), start-up came to 37 us at
ss_cold_rc_low and 22 to 25 us at the specification's corners, and the extracted CMFB bench went back to
1.24, 1.56 and 0.66 mV. But the refresh caps load the first-stage outputs in phase 2, and the extracted
phase-2 margin at ff_hot fell from 57.8 to 56.1 degrees, and to 55.4 degrees on the worst of 8 mismatch
samples, 0.4 degrees above the specification's 55. That trades a row the specification holds for a
crossing that it does not, so the 4 um caps stay, and the start-up margin at the crossings is 1 us.

The switch
----------

The plan budgets 10 kOhm for a switch at 0.9 V at ss_cold. The switch bench gives 8.37 kOhm there, and the
filter's own configuration now holds it as the project row tgate_ron at every corner. Over the signal
range the resistance peaks at 17.1 kOhm near 0.96 V at ss_cold, where both devices are weak. Gain and
corner are met at ss_cold with it, so the switch keeps its size.
