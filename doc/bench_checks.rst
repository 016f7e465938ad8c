Bench checks
============

The block benches print a figure only when the run behind it reached its end at the
intended operating point. A bench that cannot compute a figure prints none, or prints a
failing value where its row needs one, so the row fails instead of passing by accident.
The checks below answer the design review's findings R20, R21, R23 and R24 (Review of the
first landing).

.. list-table::
   :header-rows: 1

   * - bench
     - condition for its figures
     - otherwise
   * - cfia_dc
     - ripple windows start and end on edges measured on the bench's own chopper waveform
     - a failed edge measure fails the ripple figures
   * - startup
     - the run's one case reaches its stop time, 40.5 us after the supply ramp ends
     - no i_core_ua and no cm_error_mv
   * - noise
     - output common mode within 50 mV of 0.3 V, output offset within 50 mV, supply
       current 150 to 500 uA, bias core current above 5 uA
     - no vn_nv and no flicker_share
   * - cfia_loop
     - the noise bench's operating point in both int1 phases, and a unity-gain crossing in
       all four loops
     - no pm_deg, cm_pm_deg or loop_gain_db
   * - ota1_loop, ota2_loop
     - inputs within 10 mV of 0.3 V, outputs within 10 mV of VCM_MID and differential
       output within 10 mV in both copies, and a crossing in all four loops
     - no pm_deg, cm_pm_deg, dc_gain_db or gain0_db
   * - ota1_loop, ota2_loop
     - the DC sweep covers at least 30 points of the +-0.3 V swing
     - no dc_gain_db
   * - ota_settling
     - the transient reaches its stop time and every edge and level measure succeeds
     - no settling or sampling figure

cfia_dc, noise and cfia_loop take IB_CFIA from the bias block. Its IB_OTA output is
loaded by ota1's bias diode (sg13_lv_nmos, 20 um by 2 um, four fingers), and VCM_MID by its
own decoupling only. The startup bench loads them the same way. In ota1_loop and ota2_loop
the IB_CFIA output of each bias block is loaded by cfia_amp's diode (6 um by 3 um).

ota2 takes its bias voltages from ota1, so ota2_loop holds one ota1 per copy as ota2's bias
source. That ota1 has its inputs at VCM_LO, its outputs held at half the supply by a bench
source and both of its phases closed, so that its outputs and its CMFB have a DC path.
ota2_loop reads ota2's current from VDD alone, since ota2 draws nothing from IB.

Chopper ripple windows
----------------------

The chopper in cfia_dc toggles 72 ns into a clock period, every 16 clocks. The ripple and
raw-offset windows run from the chopper's second rising edge to its second falling edge,
then to its third rising and third falling edge (chopper high, low, high), and each edge
is found on v(chop) itself. The two high halves are averaged, so a linear settling drift
cancels. The landed windows started 4 clocks after an edge and held 12 clocks of one phase
and 4 of the other, and the window named high held mostly the low phase.

A bench-only 1 mV source was placed in series with the gate of xmi1 in a copy of
cfia_core, and cfia_dc was run once at tt with
``signoff sim signoff/taimag.toml cfia_dc --corner tt --samples 0 -j 1``.

.. list-table::
   :header-rows: 1

   * - bench
     - ripple_mv
     - raw_offset_mv
   * - cfia_dc as landed (ideal 10 uA bias)
     - 22.009
     - -0.550
   * - cfia_dc with windows on the chopper edges and the bias block
     - 37.678
     - 0.942

The new reading is 6% under 1 mV, within the 10% allowed. The closed-loop gain of 19.82
accounts for 1% of it. The rest was not traced further and is likely the settling after
each chopper edge, which every half-period average includes. Without the planted source,
cfia_dc at tt reads a ripple of 3e-8 mV.

Operating-point guards
----------------------

Each guarded bench was run once at tt in a copy of the repository with its operating
point moved, using ``signoff sim signoff/taimag.toml BENCH --corner tt -j 1``.

.. list-table::
   :header-rows: 1

   * - bench
     - change in the copy
     - printed
     - rows
   * - noise
     - VCM_LO source at 0.4 V
     - cm_error_mv = 100.49, op_ok = 0, no vn_nv
     - noise and noise_stretch not measured
   * - cfia_loop
     - VCM_LO source at 0.4 V
     - cm_error_mv = 100.49 in both phases, op_ok = 0, no margins
     - cfia_pm and cfia_cm_pm not measured
   * - ota1_loop
     - input DC paths centred on 0.35 V
     - vin_a = vin_b = 0.35, op_ok = 0, no margins
     - ota1_pm and ota1_cm_pm not measured
   * - ota2_loop
     - input DC paths centred on 0.35 V
     - vin_a = vin_b = 0.35, op_ok = 0, no margins
     - ota2_pm and ota2_cm_pm not measured

Stopped whole-circuit runs
--------------------------

A modulator or testmode run that stops with 'timestep too small' (see the note Transient
stops) used to go on measuring over the part that it had run: the stopped slow_cold runs
printed power and chopper period from a shortened window, and testmode printed counts of
0 because its count started at 0 and the failed reads added nothing. Both benches now
compare the last time point with the stop time and print no figure from a run that ended
early, and testmode reads the counts only when TDONE rose twice. Checked on 2026-12-23 in
copies at tt, with `signoff sim`: with the stop time moved past the end of a 2.5 us run,
each bench printed 'transient stopped ... no figure printed' and nothing else; testmode
run to 2.5 us, before TDONE rises, printed 'tdone did not rise twice' and no count. Each
run then gave no value, which fails its rows.

The modulator bench is now a command around the same deck, which exits non-zero on the
deck's message and prints nothing; the same check on 2026-12-24, with the tran line
stopped at 2.5 us, is in the note Model, Modulator bench.

Noise on the sparse solver
--------------------------

The configuration sets ``method=gear klu``, and ngspice refuses .noise under KLU. The
noise deck sets ``.options sparse``, which overrides it. Runs at tt with
``signoff sim signoff/taimag.toml noise --corner tt -j 1``:

.. list-table::
   :header-rows: 1

   * - configuration options
     - deck
     - solver named in the log
     - vn_nv (nV/rtHz)
     - flicker_share
   * - method=gear
     - noise with the bias block
     - SPARSE 1.3, all three analyses
     - 18.796
     - 0.22232
   * - method=gear klu
     - noise with the bias block
     - SPARSE 1.3, all three analyses
     - 18.796
     - 0.22232
   * - method=gear klu
     - the same without .options sparse
     - KLU
     - none ("Noise simulation is not (yet) supported with 'option KLU'")
     - none
   * - method=gear klu
     - noise as landed, ideal 10 uA bias
     - SPARSE 1.3
     - 18.877
     - 0.22039

Start-up cases and the 1 ms ramp stall
--------------------------------------

The startup bench covered six cases, a 1 us and a 1 ms supply ramp, each with the CFIA
outputs free, pulled to the supply or pulled to ground until 1 us after the ramp. Until
it ran one case a run (Start-up cases one a run, below), it looped over the six in one
deck and printed the worst. A case counted only when its transient reached its stop time
and the core current 20 us after the ramp was measured; the worst-of figures started
from failing values, and unless all six cases finished, the bench printed i_core_ua = 0.
The landed bench started from 1e6 uA and kept a failed measure's old value, so at
fast_cold a 1 ms case that stopped at 362 us still printed the 11.5 uA of the 1 us cases.

Failure. At fast_cold the 1 ms ramp stopped at 362 us with 'timestep too small' on the
sparse solver, naming the supply node, with the supply at 0.48 V. The bias core had
started by then (the start-up sense node was at 0.5 mV, so the start-up device was off).
Both CFIA outputs had followed the supply up to that point. There the CFIA's CMFB came
on, its control node rising from 0.03 to 0.28 V, and pulled both outputs from 0.45 V at
348 us to 0.07 V at 365 us, most of the way in the last 4 us, while the maximum step of
ramp/500 was 2 us. ngspice then cut the step to 2.5e-18 s without converging. Small
changes moved the outcome on the sparse solver: removing the idle pull switches let the
run through, while a 1 nS switch off-conductance or a 10 Ohm supply resistance did not.
The stop is therefore a numerical failure at a fast common-mode transition, not a bias
that fails to start. Under KLU the landed bench got through the same edge, but with the
supply fed through 0.2 Ohm it took 28474 time points and about 8 minutes for one 1 ms
case.

Scratch decks made from the bench's fast_cold deck, one 1 ms case with the outputs free.
They hold testmux as it stood with its 160-instance reference string. The bench runs after
them hold the 12-instance string.


.. list-table::
   :header-rows: 1

   * - solver
     - supply feed
     - maximum step
     - result
   * - sparse
     - 0.2 Ohm
     - 2 us
     - stops at 362.07 us
   * - sparse
     - 10 Ohm
     - 2 us
     - stops at 365.19 us
   * - sparse
     - 0 V source
     - 2 us
     - finishes, 578 points, 3.2 s
   * - sparse
     - 0.2 Ohm
     - 0.2 us
     - finishes, 5232 points, 12 s
   * - KLU
     - 0 V source
     - 2 us
     - finishes, 561 points, 2.7 s

In the bench itself on KLU, with the 0 V feed and the 2 us step, the same case still
stopped at 364.8 us, so one change is not enough.

Fix. The bench drives the chip supply directly and steps at most ramp/5000, 0.2 us on the
1 ms ramp (ramp/10000 since, see the CFIA design notes, Start-up run stop). All six cases
then finish at every corner, and the whole bench takes about 30 s. The circuits are
unchanged. The CFIA outputs sitting at the supply until 0.45 V and then dropping to 0.07 V
are the CFIA's own power-up behaviour and are left to the CFIA work. The bench still
judges the outputs 40 us after the ramp.

Start-up cases one a run
------------------------

The startup bench runs one case a run. signoff passes ``ramp`` (1e-6 or 1e-3 s) and
``pull`` (0 outputs free, 1 pulled to the supply, 2 pulled to ground, released 1 us after
the ramp) to the deck as parameters, from the ``at`` of the startup row, so each corner
has six runs. A run prints i_core_ua, mn2's drain current 20 us after the ramp ends, and
cm_error_mv, the CFIA output common-mode error abs((OUTP + OUTN)/2 - 0.30 V) 40 us after
it, only when its transient reached its stop time 40.5 us after the ramp; a run that stops
prints neither, and signoff counts the ngspice error. The project row
startup_cfia_common_mode holds cm_error_mv to 50 mV in every case (the design review's
finding R53).

Solver. The deck sets ``.option sparse``, which overrides the configuration's klu, as the
noise deck does (Noise on the sparse solver). Under KLU the same deck met two numerical
failures that sparse 1.3 does not meet, neither of them the circuit's. With the planted
start-up fault, where the bias core stays off and the CFIA has no bias, four 1 us runs
stopped with 'timestep too small' at a corner of a source: at tt with the outputs free (at
1 us, the ramp's end) and pulled to ground (at 2 us, the release), at fast_cold free (1
us) and pulled to the supply (2.01 us), so signoff read errors where the row should fail.
On the clean circuit at tt the runs with free outputs converged at no step longer than
about 13 ns once the CFIA had settled, where the runs with pulled outputs took the full 20
ns or 100 ns step with the same node voltages to 0.1 uV: every longer step took the retry
limit of iterations and was rejected. A 6 us copy of the tt 1 us free case took 28906
iterations under KLU, 1108 with the outputs pulled to the supply, and 854 under sparse;
raising abstol to 1e-10 also gave 962, but did not carry the faulty runs through. On
sparse every clean figure below equals the KLU figure to the six digits printed, and all
48 runs finish.

.. list-table::
   :header-rows: 1

   * - solver
     - clean runs, outputs free, 1 us / 1 ms ramp (s)
     - clean runs, outputs pulled (s)
     - faulty runs
   * - KLU
     - tt 167 / 663, slow_cold 14 / 261, slow_hot 24 / 262, fast_cold 148 / 1009
     - 3 to 20
     - four of 24 stop
   * - sparse 1.3
     - 3 to 4 / 16 to 18
     - 3 to 18
     - 24 of 24 finish

The KLU runs were made before the deck set ``.option sparse``, with
``signoff sim signoff/taimag.toml startup --corner tt,slow_cold,slow_hot,fast_cold -j 2``
on 2026-12-24, beside other workers' runs (load 5 to 6 on 8 cores).

Figures. ``signoff sim signoff/taimag.toml startup --corner tt,slow_cold,slow_hot,fast_cold
-j 2`` at commit 5a49d11 on 2026-12-24, on the schematic with the drawn core extracted,
clean and in a copy with tests/faults/bias_startup_node.patch applied by ``patch -p1``.
Each set of 24 runs took 131 s (clean) and 135 s (fault) of wall time on two cores of an
otherwise quiet machine; a run's time is its run folder's, from deck to log.

.. list-table::
   :header-rows: 1

   * - corner
     - ramp
     - pull
     - i_core_ua
     - cm_error_mv
     - time (s)
     - i_core_ua, fault
     - cm_error_mv, fault
     - time (s), fault
   * - tt
     - 1 us
     - free
     - 12.25
     - 11.46
     - 4
     - 0.0106
     - 215.8
     - 4
   * - tt
     - 1 us
     - supply
     - 12.25
     - 11.46
     - 4
     - 0.0106
     - 219.9
     - 4
   * - tt
     - 1 us
     - ground
     - 12.25
     - 11.46
     - 4
     - 0.0106
     - 221.3
     - 4
   * - tt
     - 1 ms
     - free
     - 12.25
     - 11.46
     - 17
     - 12.25
     - 11.46
     - 17
   * - tt
     - 1 ms
     - supply
     - 12.25
     - 11.46
     - 17
     - 12.25
     - 11.46
     - 19
   * - tt
     - 1 ms
     - ground
     - 12.25
     - 11.46
     - 16
     - 12.25
     - 11.46
     - 18
   * - slow_cold
     - 1 us
     - free
     - 7.579
     - 15.33
     - 4
     - 4.31e-05
     - 217.4
     - 4
   * - slow_cold
     - 1 us
     - supply
     - 7.579
     - 15.33
     - 4
     - 4.31e-05
     - 213.3
     - 4
   * - slow_cold
     - 1 us
     - ground
     - 7.579
     - 15.33
     - 4
     - 4.31e-05
     - 298.6
     - 4
   * - slow_cold
     - 1 ms
     - free
     - 7.579
     - 15.33
     - 16
     - 4.19e-05
     - 256.6
     - 18
   * - slow_cold
     - 1 ms
     - supply
     - 7.579
     - 15.33
     - 16
     - 4.19e-05
     - 191.2
     - 17
   * - slow_cold
     - 1 ms
     - ground
     - 7.579
     - 15.33
     - 16
     - 4.19e-05
     - 299.9
     - 17
   * - slow_hot
     - 1 us
     - free
     - 13.31
     - 7.804
     - 4
     - 13.31
     - 7.81
     - 4
   * - slow_hot
     - 1 us
     - supply
     - 13.31
     - 7.804
     - 4
     - 13.31
     - 7.81
     - 4
   * - slow_hot
     - 1 us
     - ground
     - 13.31
     - 7.804
     - 4
     - 13.31
     - 7.81
     - 4
   * - slow_hot
     - 1 ms
     - free
     - 13.31
     - 7.804
     - 16
     - 13.31
     - 7.81
     - 17
   * - slow_hot
     - 1 ms
     - supply
     - 13.31
     - 7.804
     - 17
     - 13.31
     - 7.81
     - 16
   * - slow_hot
     - 1 ms
     - ground
     - 13.31
     - 7.804
     - 16
     - 13.31
     - 7.81
     - 17
   * - fast_cold
     - 1 us
     - free
     - 11.52
     - 14.62
     - 4
     - 0.00121
     - 283.1
     - 4
   * - fast_cold
     - 1 us
     - supply
     - 11.52
     - 14.62
     - 4
     - 0.00121
     - 274.1
     - 4
   * - fast_cold
     - 1 us
     - ground
     - 11.52
     - 14.62
     - 4
     - 0.00121
     - 289.3
     - 4
   * - fast_cold
     - 1 ms
     - free
     - 11.52
     - 14.62
     - 18
     - 11.52
     - 14.62
     - 18
   * - fast_cold
     - 1 ms
     - supply
     - 11.52
     - 14.62
     - 18
     - 11.52
     - 14.62
     - 18
   * - fast_cold
     - 1 ms
     - ground
     - 11.52
     - 14.62
     - 18
     - 11.52
     - 14.62
     - 16

The clean circuit meets both rows in every case, with 7.58 uA at least (slow_cold) against
the specification's 5 uA and 15.3 mV at most against 50 mV. Within a corner the six cases
end at the same figures to the digits printed. With the fault, the startup row fails in
all six cases at slow_cold and in the three 1 us cases at tt and fast_cold, and the
common-mode row fails in the same 12 runs; at slow_hot, and on the 1 ms ramp at tt and
fast_cold, the core starts with the fault in place. The fault check reruns the startup row
at the four corners, 24 runs of at most 19 s here, so on eight cores it should take about
a minute; the longest run, 2.4 times slower, would take under a minute of the 30 allowed.

Results at the corners
----------------------

Each bench was run from the project root with
``signoff sim signoff/taimag.toml BENCH --corner C -j 1``. cfia_dc was run with
``--samples 0``, which gives the nominal run, because without it the command runs only
the 40 mismatch samples of the offset and gain rows. Every figure below is from the
schematic. The startup figures are in Start-up cases one a run.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - noise
     - vn_nv (nV/rtHz, estimate)
     - 18.796
     - 18.116
     - 23.094
     - 15.172
   * - noise
     - flicker_share
     - 0.22232
     - 0.1955
     - 0.19765
     - 0.24367
   * - noise
     - current_ua (CFIA and bias)
     - 377.72
     - 228.82
     - 386.76
     - 381.73
   * - cfia_loop
     - pm_deg
     - 82.443
     - 83.347
     - 83.372
     - 81.499
   * - cfia_loop
     - cm_pm_deg
     - 66.168
     - 68.301
     - 64.112
     - 66.308
   * - cfia_loop
     - loop_gain_db (1 kHz, output at 0 V)
     - 42.466
     - 45.014
     - 34.628
     - 46.073
   * - ota1_loop
     - pm_deg
     - 75.437
     - 74.052
     - 75.166
     - 74.381
   * - ota1_loop
     - cm_pm_deg
     - 79.982
     - 81.636
     - 79.822
     - 80.334
   * - ota1_loop
     - gain_db
     - 51.315
     - 52.246
     - 46.387
     - 53.952
   * - ota2_loop
     - pm_deg
     - 71.935
     - 70.278
     - 72.919
     - 70.595
   * - ota2_loop
     - cm_pm_deg
     - 82.246
     - 83.665
     - 82.576
     - 82.267
   * - ota2_loop
     - gain_db
     - 50.656
     - 51.155
     - 46.131
     - 53.028
   * - cfia_dc
     - gain
     - 19.817
     - 19.876
     - 19.557
     - 19.865
   * - cfia_dc
     - gain_sampled
     - 20.043
     - 20.171
     - 19.871
     - 20.018
   * - cfia_dc
     - offset_uv
     - 2.2e-7
     - -2.1e-6
     - 1.2e-6
     - -1.9e-7
   * - cfia_dc
     - ripple_mv
     - 2.6e-8
     - 3.2e-8
     - 2.6e-8
     - 5.2e-8
   * - cfia_dc
     - cm_mv
     - 304.19
     - 308.27
     - 296.65
     - 308.06

Without mismatch the CFIA is symmetric, so offset and ripple read below 1e-5 uV and
1e-7 mV. With the bias block the CFIA gain at slow_hot is 19.557, under the 19.6 of the
gain row, and the CFIA loop gain there is 34.6 dB. The CFIA loop gain is read with the
output at 0 V, not yet held at +-0.3 V by a bench-only input offset.

Mismatch samples
----------------

cfia_dc was also run with its 40 fixed-seed mismatch samples, with
``signoff sim signoff/taimag.toml cfia_dc --corner C -j 2``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - offset_uv, least to greatest
     - -68.580 to 56.040
     - -71.205 to 55.114
     - -88.774 to 75.382
     - -62.560 to 50.516
   * - offset_uv, samples outside +-60
     - 1
     - 1
     - 6
     - 1
   * - gain, least to greatest
     - 19.703 to 19.959
     - 19.748 to 20.011
     - 19.418 to 19.691
     - 19.754 to 20.015
   * - gain, samples outside 19.6 to 20.4
     - 0
     - 0
     - 27
     - 0
   * - raw_offset_mv, least to greatest
     - -1.983 to 1.253
     - -2.105 to 1.357
     - -1.802 to 1.105
     - -2.118 to 1.358
   * - raw_offset_mv, sigma
     - 0.72
     - 0.75
     - 0.65
     - 0.76
   * - ripple_mv, greatest
     - 79.318
     - 84.184
     - 72.093
     - 84.709

The raw offset sigma is inside the 1 mV of the architecture's budgets (Budgets) at every
corner. The landed bench, with its windows off the chopper edges and the ideal bias,
read a raw offset sigma of 0.46 mV over the same 40 samples at tt. The worst
sample's ripple, 85 mV from the high to the low half, is +-42 mV about the output's mean,
inside the +-60 mV that the budget keeps for it. The offset row misses at every corner
and the gain row at slow_hot. Both are left to the CFIA work.

Not run: the planted offset source at any corner but tt, and the 1 ms ramp at the other
corners on the sparse solver.
