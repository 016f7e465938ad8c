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
the corner through the sign-off header and netlist, one after another, then one
whole-circuit run at +9 mV, then the model. It shares no file with another bench.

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
+9 mV minus the transistors' mean, both triangular-weighted over 256 clocks after 64 clocks
of settling, in %FS.

Figures
-------

From the model bench in the clean CI run of commit da1b818 on 2026-12-24, with the drawn
CFIA core extracted and its fingers merged, and the transistor run settled for 32 clocks
before its 256-clock window.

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

Comparator hysteresis
---------------------

The comparator deck reads a hysteresis of 16.4 mV at tt and at slow_hot. The SR latch
loads the StrongARM's two output nodes unequally, depending on the bit it holds, and the
decision forms within about 0.3 ns of ph1's edge, so the comparator leans toward its last
bit. At the comparator input the reference is 360 mV, so this is 4.6% of it. The
second-order loop holds it: it changes the bits but not the mean, and the model carries
it. A ±8 mV triangle, in the first version of the deck, never flipped the comparator, so
the deck sweeps ±32 mV.
