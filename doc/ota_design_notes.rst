OTA design notes
================

ota1 and ota2 are folded cascodes with a PMOS input pair, NMOS folding sinks split
between a fixed part and a part set by the switched-capacitor CMFB, and PMOS cascode
loads. The figures below were printed by the ota1_loop and ota2_loop benches
(`signoff sim signoff/taimag.toml ota1_loop --corner X`, run during the first cut) and
are not yet sign-off results.

.. list-table::
   :header-rows: 1

   * - corner
     - ota1 pm / cm_pm (deg)
     - ota1 lowest gain (dB)
     - ota1 current (uA)
     - ota2 pm / cm_pm (deg)
     - ota2 lowest gain (dB)
     - ota2 current (uA)
   * - tt
     - 75.4 / 80.0
     - 51.3
     - 148
     - 71.9 / 82.2
     - 50.7
     - 78
   * - slow_cold
     - 74.1 / 81.6
     - 52.2
     - 85
     - 70.3 / 83.7
     - 51.2
     - 45
   * - slow_hot
     - 75.2 / 79.8
     - 46.4
     - 150
     - 72.9 / 82.6
     - 46.1
     - 80
   * - fast_cold
     - 74.4 / 80.3
     - 54.0
     - 152
     - 70.6 / 82.3
     - 53.0
     - 80

Settling in 60 ns at slow_cold has not been simulated.

Failures and fixes
------------------

DC gain. ota1 reaches 46 to 54 dB against its 66 dB design target, and ota2 falls
below 50 dB at slow_hot at the low edge of the output swing. sg13_lv_nmos shows an
intrinsic gain of only about 18 to 34 at 0.2 to 0.6 V drain voltage for lengths from
0.5 to 4 um, which limits an NMOS-cascoded folded cascode to about 50 dB. Gain boosting of
the NMOS cascodes is the planned fix and has not been tried.

Common-mode loop break. A loop broken at the output ports read about -37 dB, because the
CMFB closes inside the cell. A 580 Ohm rppd between the CMFB control node and the sink
gates now gives the bench a place to inject.

Cascode bias. Stacked diodes put the folding node at 0.47 V and left 32 dB at the swing
edges. The cascode gate is now set by a device at cascode current density on an rppd, which
holds the folding node near 0.18 V.

Output common mode. The fixed sinks did not match the load current over corners, so the
output common mode was off by -15 to +26 mV. The CMFB devices now carry 60% of the sink
current, and every corner is within 8 mV.

Operating point at slow_cold. The bench's DC feedback made the operating point fail with
'timestep too small'. `.nodeset` guesses in the bench fixed it.
