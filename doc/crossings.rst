Crossings of the corners
========================

The locked corners pair slow devices with low supply and fast devices with high supply.
Each block's shortest bench also ran at four crossings that the lock does not hold. The
crossings' configuration, sweeps/crossings.toml, holds the locked rows of those benches, the
clock gap and test step rows and the two settling targets; the other figures in the table
below (loop and DC gains, int2 sampling, the start-up common-mode error) are read from what
the benches print, against the targets of the sign-off configuration:

.. list-table::
   :header-rows: 1

   * - crossing
     - devices
     - supply (V)
     - temperature (C)
     - rppd and cap_cmim
   * - ss_high_supply_cold
     - ss
     - 1.32
     - -40
     - wcs
   * - ff_low_supply_hot
     - ff
     - 1.08
     - 105
     - bcs
   * - tt_passives_high
     - tt
     - 1.2
     - 27
     - wcs
   * - tt_passives_low
     - tt
     - 1.2
     - 27
     - bcs

`make crossings` runs startup, cfia_loop, ota1_loop, ota2_loop, clkgen, testmux and
ota_settling at each crossing through `signoff sim sweeps/crossings.toml BENCH --corner
CROSSING`, with the drawn core extracted, and leaves a log a run in build/crossings/. The
figures below are from its run on 2026-12-23 at commit 579162d (the benches and circuits
that it runs are unchanged since, but for the startup bench). The startup bench now runs
one case a run on the sparse solver (Bench checks, Start-up cases one a run); ``signoff
sim sweeps/crossings.toml startup --corner
ss_high_supply_cold,ff_low_supply_hot,tt_passives_high,tt_passives_low -j 2`` at commit
5a49d11 on 2026-12-24 read the same startup figures to the digits below in all six cases
at every crossing, in 214 s of wall time. None of this is a sign-off.

.. list-table::
   :header-rows: 1

   * - figure (limit or target)
     - ss_high_supply_cold
     - ff_low_supply_hot
     - tt_passives_high
     - tt_passives_low
   * - startup, core current (5 uA; 7 uA aim)
     - 8.47
     - 18.23
     - 10.82
     - 14.08
   * - startup, CFIA output common-mode error (50 mV)
     - 16.3
     - 5.1
     - 11.1
     - 11.9
   * - cfia_pm / cfia_cm_pm (55 deg)
     - 81.4 / 70.9
     - 76.3 / 57.2
     - 81.4 / 69.3
     - 79.6 / 64.2
   * - CFIA loop gain at 1 kHz, worst of 0 and +-0.3 V (55 dB target)
     - 61.8
     - **40.4**
     - 57.2
     - 57.0
   * - ota1_pm / ota1_cm_pm (60 deg; 65 target)
     - 78.6 / 83.7
     - 78.1 / 89.4
     - 78.8 / 85.2
     - 78.1 / 87.3
   * - ota1 DC gain over +-0.3 V (66 dB target)
     - 75.4
     - **63.1**
     - 72.0
     - 71.1
   * - ota2_pm / ota2_cm_pm (60 deg; 65 target)
     - 69.4 / 77.3
     - 69.5 / 83.8
     - 69.7 / 78.5
     - 68.9 / 80.8
   * - ota2 DC gain over +-0.3 V (50 dB target)
     - 76.1
     - 57.8
     - 72.6
     - 71.6
   * - clock gap, worse edge (2 ns)
     - 3.375
     - 2.506
     - 3.417
     - 2.486
   * - test step (4.365 to 4.635 mV)
     - 4.489
     - 4.498
     - 4.471
     - 4.524
   * - int1 settling error 60 ns into ph2 (0.1%)
     - 0.0001
     - 0.0008
     - 0.0004
     - 0.0003
   * - int2 settling error (1%) / int2 sampling error (1%)
     - 0.0007 / 0.00004
     - 0.054 / 0.0002
     - 0.0002 / 0.0002
     - 0.0003 / 0.0003

Every locked row holds at every crossing. Two design targets are missed, both at
ff_low_supply_hot, and both are headroom at 1.08 V with a hot threshold:

- CFIA loop gain 40.4 dB at -0.3 V in ph2 (52.3 dB at 0 V). It is the second-stage
  headroom of slow_hot (note CFIA design notes, loop gain at -0.3 V) made worse by the
  fast devices' higher current at the same gate voltage. The common-mode margin at the
  same crossing, 57.2 deg at +0.3 V, is the lowest of all runs, 2.2 deg above its limit.
- ota1 DC gain 63.1 dB over the working swing against 66 dB.

Neither is fixed yet.
