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
- ramp_slow: the supply ramps over 300 us, and VCM and the inputs follow at half of it.

Results
~~~~~~~

From ``make modes`` on commit f9708b7 with each row's corner list, which the commit after it adds; it
ran 32 minutes on 8 cores (14511 s user). The run ended SIGNOFF FAIL: ramp_slow gave no value at ff_hot on
sample 1. Figures in us, least to greatest over samples 1 to 7, and sample 7's:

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
     - 15 to 16 (15)
     - 20 to 21 (20)
     - 12 to 13 (12)
   * - pd_pulse
     - 18 (18)
     - 22 to 24 (22)
     - 20 (20)
   * - ramp_slow
     - 1 to 8 (8)
     - 1 to 26 (1); sample 1 not settled by 80 us
     - 1 to 5 (5)

In every case but the slow ramp the hold runs again in full: for the dip at ss_cold, sample 7, a rerun of its
deck with the hold's nodes saved shows the timer emptied at 51 us, PARK from 51 us to 77 us, HOLD from 77 us to
79 us, and the held output within 0.1 mV of its final value from 77 us on.

The slow ramp at ff_hot misses on sample 1. Its deck, rerun to 500 us with the hold's nodes saved, settles the
held output within 2 mV of its final value 82 us after the ramp ends, against 50 us, while the supply current
and both common modes settle at once. The run shows why. In this deck VCM follows half the supply, and the dip
detector compares VDD with VCM plus a low threshold, so at 100 C it lets the timer run from about 0.85 V. The
hold ends near 1.0 V, where the OTA does not yet hold the outputs' common mode, and the state takes up about
27 mV by 1.25 V, which then decays with the filter's own 80 us time constant (7.0 mV when the ramp ends at
300 us). At ss_cold and ss_cold_rc_low the detector trips near 1.5 V, so the hold outlasts the part of the ramp
where the OTA fails. Sample 3 at ff_hot took 26 us for the same reason.

The mend is a supply-good condition that follows what the OTA needs rather than one threshold: for example a
replica of the input pair and its tail on VCM, which keeps the timer empty while the tail would leave
saturation. A single device threshold can't do it: in this run the outputs' common mode holds VCM only from
about 1.4 V at ff and 100 C, so the trip must lie above that there and below 1.62 V at ss and 0 C, while the
sweeps of the dip detector (doc/failures.rst) moved its trip by about 0.37 V between those corners. It is not built yet, and the case stands
in signoff/pending.
