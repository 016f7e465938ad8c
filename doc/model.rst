Model
=====

The behavioural model (python/taimag/model.py) is the modulator's difference equations,
one line a clock. Both integrators are delaying, with bottom-plate sampling:

.. code-block:: text

   v[n]    = sign(y2[n] + offset + hysteresis/2 v[n-1])
   y1[n+1] = leak1 y1[n] + a1 (x[n] + e1[n]) - b1 (v[n] + d1[n])
   y2[n+1] = leak2 y2[n] + a2 (y1[n] + e2[n]) - b2 (v[n] + d2[n])
   x[n]    = (G (vin[n] + noise[n]) + ripple chop[n]) / Vref

All levels are referred to the reference, Vref = VREFP - VREFN = 0.36 V. A finite OTA gain A
leaves charge on the summing node, so each integrator's coefficients come from its
capacitors and its OTA's gain:

.. code-block:: text

   (Ci (1 + 1/A) + (Cs + Cd)/A) y[n+1] = Ci (1 + 1/A) y[n] + Cs x[n] - Cd v[n]

With ideal gain and the drawn capacitors this gives a1 = b1 = 0.25, a2 = 0.5, b2 = 0.25.
The noise terms are kT/C of each sampling and DAC capacitor (4 kT/C a clock for both halves
and both phases), and the CFIA's white noise together with the bridge's 9.1 nV/rtHz,
sampled at fs (sigma = density sqrt(fs/2)). The chopper ripple is a square wave of 16
clocks high and 16 low.

Parameters
----------

The model bench (`model`, python/taimag/model_bench.py) runs short decks of the blocks at
the corner through the sign-off header and netlist, one after another, then the model. It
holds no whole-circuit run, so the planted int1 capacitor fault reruns only this short
bench. The modulator bench (see Modulator bench below) runs the same block decks with the
same code beside its whole-circuit run, for agree_pct. Neither shares a file with another
bench.

.. list-table::
   :header-rows: 1

   * - parameter
     - deck
     - figure
   * - G, CFIA gain
     - cfia_dc
     - gain_sampled, the gain at the end of ph1
   * - CFIA noise
     - noise
     - vn_nv
   * - ripple for agreement
     - cfia_dc
     - ripple of the nominal circuit
   * - ripple for SNDR
     - none
     - 3 mV times G, the ripple of a 3-sigma raw offset of the budget (1 mV sigma)
   * - OTA gains
     - ota1_loop, ota2_loop
     - dc_gain_db
   * - comparator offset and hysteresis
     - comparator_offset (benches/model/)
     - trip points of a slow triangle, up and down
   * - capacitors
     - the netlist
     - each cap_cmim of int1 and int2, measured by a 1 MHz .ac at the corner

sndr_db is read from a 65536-clock record of a 9 mV peak sine near 5 kHz, with noise, over
a periodic Blackman-Harris window, in 25 kHz. agree_pct is the noiseless model's mean at
the modulator run's input (polarity x 9 mV) minus the transistors' mean, both
triangular-weighted over 256 clocks after 16 clocks of settling, in %FS.

Figures
-------

From the model bench in the clean CI run of commit da1b818 on 2026-12-24, with the drawn
CFIA core extracted and its fingers merged, and the transistor run settled for 32 clocks
before its 256-clock window. The model bench then still held the whole-circuit run at +9
mV.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_hot
   * - CFIA gain at the end of ph1, averaged gain
     - 20.192, 19.972
     - 20.297, 19.975
   * - CFIA noise (nV/rtHz)
     - 18.75
     - 23.00
   * - ota1, ota2 DC gain (dB)
     - 71.6, 72.1
     - 67.0, 65.0
   * - comparator offset, hysteresis (mV)
     - 0, 16.4
     - 0, 16.4
   * - int1 input, DAC, integrating (fF)
     - 500, 500, 1993
     - 550, 550, 2193
   * - int2 input, DAC, integrating (fF)
     - 248, 123, 500
     - 272, 135, 550
   * - ripple for SNDR (mV peak)
     - 60.6
     - 60.9
   * - sndr_db
     - 64.60
     - 63.42
   * - mean at +9 mV, model and transistors
     - 0.504724, 0.504360
     - 0.507146, 0.506662
   * - agree_pct (%FS)
     - +0.036
     - +0.048

The model carries the CFIA's sampled gain error (+0.96%), which dominates the transistors'
error. In the runs of commit 3513a69, settled for 64 clocks, the two means at tt were
equal to six digits (0.504603) and agree_pct at slow_hot was +0.097. The whole command
took 1290 s at tt and 1181 s at slow_hot, of which the whole-circuit run took 1232 and
1127 s and the block decks 56 and 52 s, beside the other runs of the CI check.

Without the whole-circuit run, `signoff sim signoff/taimag.toml model --corner slow_hot -j
1` on commit 9726567, on 2026-12-24, beside one other run, printed the same sndr_db and
block figures as the table above at slow_hot, and took 60 s of wall time:

.. list-table::
   :header-rows: 1

   * - run
     - CPU time (s)
   * - capacitors (.ac)
     - 0.3
   * - comparator_offset
     - 18.7
   * - cfia_dc
     - 30.8
   * - noise
     - 2.3
   * - ota1_loop, ota2_loop
     - 2.0, 2.2
   * - block decks together
     - 56.3
   * - whole command (total_s), SNDR record and curves included
     - 56.4
   * - the same with the int1 capacitor fault patched in: sndr_db 43.65 dB against the
       specification's 53, so model_sndr fails
     - 50.2

The fault check therefore reruns about one minute of simulation at slow_hot for this
fault, where it reran about 25 minutes with the whole-circuit run.

Comparator hysteresis
---------------------

The comparator deck reads a hysteresis of 16.4 mV at tt and at slow_hot. The SR latch
loads the StrongARM's two output nodes unequally, depending on the bit it holds, and the
decision forms within about 0.3 ns of ph1's edge, so the comparator leans toward its last
bit. At the comparator input the reference is 360 mV, so this is 4.6% of it. The
second-order loop holds it: it changes the bits but not the mean, and the model carries
it. A ±8 mV triangle, in the first version of the deck, never flipped the comparator, so
the deck sweeps ±32 mV.

Modulator bench
---------------

The modulator bench (`modulator`, python/taimag/modulator_bench.py) is a command bench.
It composes benches/modulator.sp with the sign-off header and netlist and with .param
polarity from SIGNOFF_POLARITY, which signoff sets from the rows' `at`, runs it, and
prints power_mw, chop_period_clocks and cfia_cm_reset_mv from the deck, then mean, err_pct
and bs_lead_ns from the record. The run settles for 16 clocks after reset before its
256-clock window (see the note Simulation time). At tt and slow_hot only, where
model_agree reads, it then runs the model bench's block decks at the corner and prints the
model's mean at polarity x vexc x dr_fs and agree_pct.

The command exits non-zero when any simulation or reading fails. A whole-circuit run that
stops before its stop time prints no whole-circuit figure, and a record that is missing,
garbled, shorter than the window or of the other polarity prints no mean. The record of an
earlier run in the folder is removed before the run.

signoff keeps no figure of a command that exits non-zero. In a scratch copy of the project
on 2026-12-24, a command bench that prints `x = 1` and exits 1 was run with `signoff sim
signoff/taimag.toml exit_probe --corner tt -j 1`, and, in a configuration that holds only
its row and a twin bench that prints the same and exits 0, with `signoff run
signoff/exit_probe.toml --only spec -j 1`. Both read the row as not measured ('1 of 1 runs
gave no value: ... exited with 1'); the run ended SIGNOFF FAIL with the spec check in
error, and the twin's row passed with 1. A block deck that fails at tt or slow_hot
therefore voids the mean, power, chopper-period and common-mode rows of that run as well
as model_agree. This is why the whole-circuit figures come first and the block decks run
only at the two corners that model_agree reads.

The command was checked end to end on copies of the work tree of commit 9726567 with the
whole-circuit deck shortened, with `signoff sim signoff/taimag.toml modulator` on
2026-12-24. It was not run with the full 285-clock deck.

.. list-table::
   :header-rows: 1

   * - copy
     - corner
     - printed
     - wall time
   * - stop 25 clocks after reset, chopper edges measured at the first rising edge
     - tt, +9 mV
     - exit 1, '37 clocks, the window needs 256', no figure; every modulator row not measured
     - 179 s
   * - stop at 2.5 us by the tran line, before the deck's stop time
     - tt, +9 mV
     - exit 1, 'transient stopped at 2.5E-06 s, before its stop time', no figure
     - 72 s
   * - 25 clocks as above, window reader at 8 clocks
     - tt, both polarities, -j 2
     - exit 0; the whole-circuit figures, then the block decks, model_mean +0.5 and -0.5
       and agree_pct
     - 277 s
   * - the same
     - slow_cold, both polarities, -j 2
     - exit 0; the whole-circuit figures only, no block deck and no agree_pct
     - 201 s
   * - the same, `make sim`
     - tt, both polarities
     - mean, err_pct, model_mean and agree_pct of both runs, then exit 2 on the rows that
       the short window misses
     - 245 s

In the 25-clock copies the window starts before the supply ramp, so their power, mean and
agreement figures say nothing of the design. At tt the block decks took 76 s of CPU in each
of the two runs side by side.
