Modulator over mismatch
=======================

The mean rows are judged on the nominal circuit. `make mismatch` runs the whole circuit
over 8 fixed-seed mismatch samples at slow_cold and slow_hot, at both polarities, to show
what mismatch outside the CFIA does to the mean (review finding R5). It is not part of CI.

Runs
----

The runs of 2026-12-23 were `make mismatch MISMATCH_CORNERS=CORNER MISMATCH_POLARITIES=1
MISMATCH_JOBS=2` on the circuits of commit 80877f7, one for each slow corner side by side,
at +9 mV only, with Magic's netlist of the drawn core. At about 38 minutes a run on this
day's machine, the set did not fit the session, and both were stopped after 70 minutes.
These are all the runs that ended. Since commit da1b818 the core's fingers are merged and
cfia_amp's parallel units are written with m, so the same seeds draw other values and
these samples are not repeated by a new run.

.. list-table::
   :header-rows: 1

   * - sample
     - slow_cold, error (%FS)
     - slow_hot, error (%FS)
   * - nominal
     - +0.557
     - +0.642
   * - 1
     - +2.943
     - +3.295
   * - 2
     - stopped at 24.53 us, 'timestep too small'
     - not finished
   * - 3
     - stopped at 34.22 us, 'timestep too small'
     - not finished

The mean row allows 3 %FS. Sample 1 misses it at slow_hot and keeps 0.06 %FS at slow_cold.

Cause
-----

The CFIA is chopped, and its residual offset over 40 samples is within 15 uV, or 0.08 %FS
(cfia_dc, extracted core). What moves sample 1 by about 2.6 %FS is at the modulator
input: 2.6 %FS is 9.5 mV against the 360 mV reference. int1's OTA offset and the charge
injection of int1's switches are not chopped and add to the input directly. Which of the
two it is was not traced, because the same seed draws other values in a block bench than in
the whole circuit.

The two stopped runs are the simulator failure of the note Transient stops, in two more
runs.

Fix
---

Not yet made. The candidates are a larger ota1 input pair, whose offset the budgets do not
yet bound, and an int1 that samples its OTA offset in ph1 (correlated double sampling).
Either changes the architecture and needs its review first. Until then the mean rows hold
on the nominal circuit only, and this note keeps the miss.

Runs on the merged netlist
--------------------------

`make mismatch MISMATCH_CORNERS=slow_hot MISMATCH_POLARITIES=1 MISMATCH_JOBS=5` on the
circuits of commit da1b818 (run at commit 72fa351, 2026-12-24), five runs at a time beside
the end of a CI run, at +9 mV only. Every run ended at its stop time, after 1134 to 1250 s of transient analysis
(301 running clocks, 3.8 to 4.2 s a clock).

.. list-table::
   :header-rows: 1

   * - sample
     - slow_hot, error (%FS)
   * - nominal
     - +0.666
   * - 1
     - +0.218
   * - 2
     - +1.345
   * - 3
     - +1.550
   * - 4
     - +0.497
   * - 5
     - +0.545
   * - 6
     - -0.024
   * - 7
     - +2.762
   * - 8
     - +0.896

Every sample holds the 3 %FS of the mean row, sample 7 with 0.24 %FS left. Mismatch moves
the mean by -0.69 to +2.10 %FS from the nominal run, more than the CFIA's offset and gain
spread account for (14.7 uV and 0.7% at most over its 40 samples at slow_hot, about 0.1 and
0.35 %FS at +9 mV), so
the larger part comes from the modulator. That part was not traced. slow_cold and -9 mV
were not run in this session.
