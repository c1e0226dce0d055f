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

From ``make crossings`` on the tree of commit b3105fb, with every block on its schematic (the OTA with its
matching sizes, before it was drawn). The run ended SIGNOFF PASS: every row is met at every corner.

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
     - 88.0
     - 82.1
     - 85.9
     - 75.3
     - 91.9
   * - ota_pm_phi2 (deg)
     - 68.8
     - 70.5
     - 62.1
     - 64.6
     - 61.1
     - 71.9
   * - cmfb_pm_phi1 (deg)
     - 97.3
     - 98.1
     - 96.3
     - 96.4
     - 96.2
     - 98.4
   * - cmfb_pm_phi2 (deg)
     - 103.1
     - 104.1
     - 101.3
     - 101.6
     - 100.7
     - 104.8
   * - startup (us)
     - 23
     - 24
     - 32
     - 28
     - 38
     - 31
   * - noise (uVrms)
     - 132.3
     - 146.6
     - 152.4
     - 128.9
     - 127.3
     - 146.5
   * - offset at code 16 (mV)
     - 0.021
     - 0.000
     - 0.032
     - 0.030
     - 0.000
     - 0.028
   * - tgate_ron at 0.9 V (kOhm)
     - 0.43
     - 2.44
     - 0.83
     - 0.18
     - 8.37
     - 0.23

No block failed, so no case was added as a row of the filter's configuration. The longest start-up,
38 us at ss_cold_rc_low, comes from the hold timer. Its 1 pF MIM is at the low corner there while the
VBPL replica's slow PMOS charges it, so the hold ends later than at ss_cold.

The switch
----------

The plan budgets 10 kOhm for a switch at 0.9 V at ss_cold. The switch bench gives 8.37 kOhm there, and the
filter's own configuration now holds it as the project row tgate_ron at every corner. Over the signal
range the resistance peaks at 17.1 kOhm near 0.96 V at ss_cold, where both devices are weak. Gain and
corner are met at ss_cold with it, so the switch keeps its size.
