OTA design notes
================

ota1 and ota2 are two sizings of one fully differential folded cascode. A PMOS input pair
at 0.3 V common mode feeds NMOS folding sinks, which are split between a fixed share and a
share set by the switched-capacitor CMFB. ota1's NMOS cascodes are gain-boosted, ota2's
take a fixed gate bias, and the PMOS cascodes and loads are plain, long and wide. ota2
carries half of ota1's tail current. ota2 has no bias network of its own. It takes ota1's
IB diode and ota1's tail, load and cascode gate voltages, so the bias block sends one
reference current to both OTAs.

Each of ota1's NMOS cascodes has its own boost amplifier, a five-transistor stage with a PMOS input
pair that compares the folding node with a reference (vref) and drives the cascode gate.
The boost inputs sit in wells tied to VDD. The body effect raises their gate-source voltage
above the cascode's, so their drains stay saturated at the cascode gate. The cascodes are
wide for the same reason, since a low gate-source voltage leaves the boost input its drain
voltage. vref is a bias current in an rppd, so it follows the bias block's current and the
devices' overdrive over corners.

Every bias mirror from IB has 5 um fingers, like the IB diode, and the NMOS mirrors that
feed the PMOS diodes are cascoded from vcasn, so their drains sit near the sinks' drain
voltage. The load diode sits under a replica of the load cascode. The vcasn branch is fed
by its own mirror from IB rather than from vbp, because vbp is itself fed through a
cascode that vcasn biases.

int1's DAC switches and its ph2 switches to the summing nodes were widened for ota1's
settling (see Failures and fixes below). int2's input switches were kept as they were,
because int2 samples int1's output to within 0.003% at slow_cold.

Operating levels
----------------

Levels read from the loop benches' operating point.

.. list-table::
   :header-rows: 1

   * - node
     - ota1
     - ota2
   * - folding nodes
     - 0.12 V at slow_cold to 0.22 V at slow_hot (vref)
     - 0.16 to 0.22 V (one cascode gate voltage below ota1's vcasn)
   * - across the PMOS loads
     - 0.11 V at slow_cold to 0.23 V at slow_hot
     - 0.09 to 0.19 V
   * - output common-mode error at the operating point
     - within 1.8 mV
     - within 3.5 mV
   * - tail and output branch, tt
     - 60 uA and 25 uA
     - 30 uA and 10 uA

Loop figures per corner
-----------------------

Each row was printed by `signoff sim signoff/taimag.toml ota1_loop --corner CORNER` and
`signoff sim signoff/taimag.toml ota2_loop --corner CORNER` on the schematic. The lowest
gain is the least incremental gain (d vod / d vid) over a DC sweep of the differential
output from -0.3 to +0.3 V. The margins are given for ph1 and ph2, and the rows read the
worse of the two. The current is drawn from VDD and IB at the corner's supply.

.. list-table::
   :header-rows: 1

   * - corner
     - ota1 lowest gain / at zero (dB)
     - ota1 pm ph1 / ph2 (deg)
     - ota1 cm_pm ph1 / ph2 (deg)
     - ota1 current (uA)
     - ota2 lowest gain / at zero (dB)
     - ota2 pm ph1 / ph2 (deg)
     - ota2 cm_pm ph1 / ph2 (deg)
     - ota2 current (uA)
   * - tt
     - 71.6 / 72.1
     - 78.5 / 82.1
     - 86.1 / 89.1
     - 149
     - 72.1 / 72.7
     - 69.3 / 78.5
     - 79.5 / 85.6
     - 80
   * - slow_cold
     - 73.0 / 73.6
     - 76.6 / 82.0
     - 84.6 / 88.5
     - 82
     - 73.9 / 74.5
     - 67.3 / 79.4
     - 78.1 / 85.0
     - 44
   * - slow_hot
     - 67.0 / 68.7
     - 79.1 / 82.0
     - 85.5 / 89.7
     - 161
     - 65.0 / 69.1
     - 70.9 / 78.4
     - 79.6 / 86.3
     - 87
   * - fast_cold
     - 74.2 / 74.6
     - 77.6 / 82.0
     - 87.0 / 89.3
     - 141
     - 74.9 / 75.3
     - 68.2 / 78.2
     - 80.0 / 85.7
     - 77

The design targets are 66 dB (ota1) and 50 dB (ota2) over the swing, 65 deg for both
margins in both phases, and about 150 uA and 80 uA at tt. All are met. ota1's gain at
slow_hot has 1.0 dB of margin, and ota2's ph1 margin at slow_cold has 2.3 deg.

The ota2 columns of this table, of Crossings and of Settling are those of the gain-boosted
ota2 at commit d9d9099. ota2's present figures are in section ota2 without gain boosting,
and the crossings were not run again after that change.

Crossings
---------

Both loop benches were also run once outside signoff at five crossings of process,
resistor corner, supply and temperature, from the benches' tt decks with the corner header
replaced (ngspice 45, one thread). Every operating point held its window.

.. list-table::
   :header-rows: 1

   * - MOS, resistors, supply, temperature
     - ota1 lowest gain (dB)
     - ota1 pm / cm_pm (deg)
     - ota2 lowest gain (dB)
     - ota2 pm / cm_pm (deg)
   * - ff, bcs, 1.08 V, 105 C
     - 67.3
     - 77.7 / 88.6
     - 63.8
     - 68.9 / 82.6
   * - ff, wcs, 1.08 V, 105 C
     - 68.8
     - 78.3 / 86.4
     - 66.8
     - 69.5 / 79.9
   * - ff, wcs, 1.32 V, -40 C
     - 74.4
     - 78.4 / 85.0
     - 75.1
     - 69.2 / 78.0
   * - ss, bcs, 1.08 V, -40 C
     - 73.3
     - 77.5 / 84.2
     - 73.9
     - 68.9 / 78.5
   * - ss, bcs, 1.08 V, 105 C
     - 67.9
     - 78.0 / 87.8
     - 66.5
     - 69.0 / 81.9

Settling
--------

The ota_settling bench runs the modulator block with its bias block and clock generator
from a supply ramp. Bench sources drive the clock, the bitstream and a 1 kOhm stand-in for
the CFIA output, and every source has a 1 ns edge. Sixteen regular cycles with an
alternating bitstream are followed by two cycles whose ph2 is held for 500 ns. In the
first, int1 integrates a 0.36 V differential input against the DAC (a step of about
180 mV). In the second, int2 samples int1's output and integrates it. The settling error
is the output's distance 60 ns after ph2 rises from its value 400 ns after, as a share of
the step. The sampling error is the difference between int2's sampling capacitor voltage
and int1's output when ph1 opens the right plates. Each row was printed by
`signoff sim signoff/taimag.toml ota_settling --corner CORNER`, and only slow_cold is
held to the design targets (0.1% for ota1, 1% for ota2, 1% for int2's sampling).

.. list-table::
   :header-rows: 1

   * - corner
     - ota1 step (mV)
     - ota1 error at 60 ns (%)
     - ota2 step (mV)
     - ota2 error at 60 ns (%)
     - int2 sampling error (%)
   * - slow_cold
     - 180.9
     - 0.033
     - 192.9
     - 0.0005
     - 0.003
   * - tt
     - 180.6
     - 0.00006
     - 213.4
     - 0.0002
     - 0.0002
   * - slow_hot
     - 181.1
     - 0.004
     - 204.8
     - 0.046
     - 0.0002
   * - fast_cold
     - 180.2
     - 0.0003
     - 188.8
     - 0.0002
     - below the print resolution

ota2 without gain boosting
--------------------------

ota2's NMOS cascodes have no boost amplifiers. Their gates take vcasn, the node that
already biases the mirror cascodes, so the ten boost transistors and their 4 uA go and no
bias device is added. ota2 holds 44 MOS instead of 54. The folding nodes sit one cascode
gate-source voltage below vcasn, 0.14 V at slow_cold to 0.20 V at slow_hot.

Without boosting, the folding side's output resistance is the cascode's intrinsic gain
times the folding node's resistance, and sg13_lv_nmos gives an intrinsic gain of only 18
to 28 from 0.5 to 2 um. ota2 keeps its 50 dB target over the swing with four changes.

.. list-table::
   :header-rows: 1

   * - device
     - before
     - after
     - reason
   * - NMOS cascodes
     - 20 um / 0.5 um, boosted
     - 20 um / 1.5 um, gate at vcasn
     - intrinsic gain 29 instead of 18 at tt; at 2 um the folding node's capacitance cost about 18 deg of margin
   * - input pair
     - 20 um / 0.4 um
     - 160 um / 0.8 um
     - more gm in weak inversion and less conductance at the folding nodes; the larger gate lowers the feedback factor, which adds 3 to 4 deg of margin
   * - xr_ref
     - 140 um
     - 85 um
     - folding nodes low enough that the cascode on the low output side (0.39 V at 1.08 V) keeps about 0.19 V at slow_hot
   * - fixed sinks
     - 22.5 um (11.25 uA)
     - 20 um (10 uA)
     - output common-mode error within 1.6 mV at the operating point

The rows allow it because ota2's design target is 50 dB (architecture, section Budgets),
16 dB below ota1's, and int2's leak is shaped by the loop. With the measured gain, the
model's SNDR moves by 0.1 dB at most.

The figures were printed by `signoff sim signoff/taimag.toml BENCH --corner CORNER -j 1`
with BENCH ota2_loop, ota_settling and model, on 2026-12-24, before at commit d9d9099 and
after at commit efcf637. ota2's current is drawn from VDD and IB at the corner's supply.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - ota2_dc_gain, lowest / at zero (dB), before
     - 72.1 / 72.7
     - 73.9 / 74.5
     - 65.0 / 69.1
     - 74.9 / 75.3
   * - ota2_dc_gain, lowest / at zero (dB), after
     - 56.2 / 56.4
     - 57.8 / 58.0
     - 52.4 / 53.2
     - 59.2 / 59.4
   * - ota2_pm / ota2_cm_pm (deg), before
     - 69.3 / 79.5
     - 67.3 / 78.1
     - 70.9 / 79.6
     - 68.2 / 80.0
   * - ota2_pm / ota2_cm_pm (deg), after
     - 68.7 / 76.5
     - 70.2 / 74.6
     - 69.3 / 76.0
     - 68.2 / 77.0
   * - ota2 current (uA), before / after
     - 80.5 / 73.3
     - 44.5 / 40.8
     - 86.8 / 79.3
     - 76.9 / 69.8
   * - ota2_settling (%), before
     - 0.0002
     - 0.0005
     - 0.046
     - 0.0001
   * - ota2_settling (%), after
     - 0.0009
     - 0.0032
     - 0.048
     - 0.0003
   * - model_sndr (dB), before / after
     - 64.60 / 64.50
     -
     - 63.42 / 63.38
     -

Only slow_cold holds ota2_settling to its 1% target, and model_sndr is a row at slow_hot
alone. int2_sampling read 0.0017% at slow_cold after the change.

One bias network for both OTAs
------------------------------

ota2's bias network (15 MOS and two rppd) and the bias block's second OTA mirror are gone.
ota1 exports its bias voltages through four ports, and ota2 takes them with ota1's IB
node. The modulator wires them as below, with a 20 fF wire estimate on each.

.. list-table::
   :header-rows: 1

   * - net
     - set in ota1 by
     - drives in ota2
   * - IB_OTA
     - the IB diode, 10 uA from the bias block
     - fixed sinks and the CMFB refresh
   * - OTA_VBP
     - the tail diode (0.5 uA/um)
     - tail
   * - OTA_VBL
     - the load diode under a replica cascode (1/6 uA/um)
     - loads
   * - OTA_VCASP
     - xr_pcas and xmp_pcas
     - PMOS cascodes
   * - OTA_VCASN
     - xr_ref and xmn_ref
     - NMOS cascodes

Every ota2 device that mirrors a bias device runs at that device's current density. The
tail (60 um) and the sinks (20 um, trimmed) already did. The loads were 40 um at ota2's own
load density and are now 60 um at ota1's, for 10 uA each. The PMOS cascodes (30 um at
10 uA) match the replica cascode over ota1's load diode, so ota2's loads see the diode's
drain voltage. ota1's vcasn sits higher than ota2's did, because ota1's vref resistor is
longer, so ota2's NMOS cascodes were narrowed from 20 to 10 um. At twice the current
density their gate-source voltage rises with vcasn, and the folding nodes sit at 0.16 to
0.22 V, about 0.02 V above their level under ota2's own vcasn. The bias block keeps its core and one output mirror, IB_OTA. The whole
circuit holds 26 MOS and two rppd fewer than before these two changes (see the count
below).

The rows allow it because the OTA bias devices carry only DC, and ota2's gates add no DC
load to ota1's bias chain. The figures were printed by `signoff sim
signoff/taimag.toml BENCH --corner CORNER` (one core a run for the loop, settling and
model benches, one or three for startup's six cases, three for cfia_dc's 40 samples) on 2026-12-24, before at commit efcf637
and after at commit d228b1a. ota1_loop, startup and cfia_dc read the same circuit at
efcf637 as at d9d9099 and were run at d9d9099. ota2's current before includes the 10 uA
that it took from IB. After, ota2 draws nothing from IB and ota2_loop reads VDD alone.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - ota1_dc_gain (dB), before / after
     - 71.6 / 71.6
     - 73.0 / 73.0
     - 67.0 / 67.0
     - 74.2 / 74.2
   * - ota1_pm / ota1_cm_pm (deg), before and after
     - 78.5 / 86.1
     - 76.6 / 84.6
     - 79.1 / 85.5
     - 77.6 / 87.0
   * - ota2_dc_gain, lowest / at zero (dB), before
     - 56.2 / 56.4
     - 57.8 / 58.0
     - 52.4 / 53.2
     - 59.2 / 59.4
   * - ota2_dc_gain, lowest / at zero (dB), after
     - 56.0 / 56.2
     - 57.0 / 57.2
     - 51.3 / 53.5
     - 58.5 / 58.7
   * - ota2_pm / ota2_cm_pm (deg), before
     - 68.7 / 76.5
     - 70.2 / 74.6
     - 69.3 / 76.0
     - 68.2 / 77.0
   * - ota2_pm / ota2_cm_pm (deg), after
     - 69.4 / 76.3
     - 70.6 / 73.8
     - 70.0 / 75.6
     - 68.9 / 77.0
   * - ota2 current (uA), before / after
     - 73.3 / 51.4
     - 40.8 / 27.8
     - 79.3 / 55.9
     - 69.8 / 48.6
   * - ota1_settling (%), before / after
     - 0.00006 / stopped (0.0022 with a 0.5 ns step)
     - 0.033 / 0.047
     - 0.0038 / 0.0082
     - 0.0003 / 0.0005
   * - ota2_settling (%), before / after
     - 0.0009 / stopped (0.0038 with a 0.5 ns step)
     - 0.0032 / 0.014
     - 0.048 / 0.030
     - 0.0003 / 0.0002
   * - int2_sampling (%), before / after
     - 0.0003 / stopped (0.0003 with a 0.5 ns step)
     - 0.0017 / 0.0048
     - 0.0002 / 0.0002
     - 0.00005 / 0
   * - startup, core current (uA), before and after
     - 12.25
     - 7.58
     - 13.31
     - 11.52
   * - startup_cfia_common_mode (mV, six cases), before and after
     - 11.5
     - 15.3
     - 7.8
     - 14.6
   * - offset_mc (uV, 40 samples), before / after
     - -4.8 to 7.8 / -8.9 to 6.6
     -
     -
     -
   * - gain_mc (V/V, 40 samples), before / after
     - 19.853 to 20.109 / 19.828 to 20.105
     -
     -
     -
   * - model_sndr (dB), before / after
     - 64.50 / 64.64
     -
     - 63.38 / 63.42
     -

The startup figures agree to the last digit printed in all six cases at every corner.
cfia_dc's nominal circuit is unchanged, but its 40 samples draw differently, because the
bias block holds one MOS fewer and the bench one diode fewer. The settling rows are held at
slow_cold only. At tt the ota_settling run stopped with 'timestep too small' at 0.553 us,
in the supply ramp, at node vdd_chip. The same deck with a 0.5 ns maximum step finished,
and its figures stand in the table. The stop was not traced further.

ota1's settling error at slow_cold rose from 0.033% to 0.047% against its 0.1% target,
because ota2's slewing kicks the shared gates. In test a of the settling bench, vcasn moves
by up to 11 mV and IB_OTA by 2 mV, and both settle to within 1 mV in about 60 ns. With ota2's bias
ports fed through ideal buffers (a diagnostic deck, not a bench of the project) ota1 read
0.032%. Buffering vbp alone or vbl alone gave 0.042% and 0.043%. A 1 pF capacitor from
every shared net to VSS gave 0.034%, and 4 pF gave 0.011%. From vbp and vbl to VDD, 1 pF
gave 0.066%, worse than none. No decoupling capacitor was added, since the row holds with
more than twice its margin and the cheap fixes pull in both directions.

MOS count of the taimag subcircuit, kit cells counted by their MOS, from the schematics and
with the drawn core extracted (22 MOS in place of 32):

.. list-table::
   :header-rows: 1

   * - commit
     - ota2
     - bias
     - taimag, schematic
     - taimag, extracted core
   * - d9d9099
     - 54
     - 10
     - 375
     - 365
   * - efcf637 (no boosters in ota2)
     - 44
     - 10
     - 365
     - 355
   * - d228b1a (one OTA bias network)
     - 29
     - 9
     - 349
     - 339

int2 input switches
-------------------

The on-resistance of one int2 input switch (10 um NMOS and 20 um PMOS, 0.13 um) was taken
from a one-off operating-point deck at slow_cold with 1 mV across the switch. It is not a
bench of the project. The peak at VCM_MID gives a time constant of 1.6 ns with the 0.25 pF
sampling capacitor, against about 70 ns of ph1, so no bootstrapped switch is needed.

.. list-table::
   :header-rows: 1

   * - node level (V)
     - 0.3
     - 0.4
     - 0.5
     - 0.54
     - 0.6
     - 0.7
     - 0.8
   * - on-resistance (kOhm)
     - 0.23
     - 0.54
     - 2.6
     - 6.3
     - 3.4
     - 0.68
     - 0.32

The same deck gave 13.3 kOhm for int1's former DAC switch (2 um NMOS and 4 um PMOS) at
0.48 V, and 2.7 kOhm for the present one (6 um and 12 um).

Failures and fixes
------------------

DC gain. The unboosted design reached 46 to 54 dB, because sg13_lv_nmos shows an intrinsic
gain of only about 18 to 34 and the folding node sees the sinks' and the pair's output
resistance. Gain boosting of the NMOS cascodes and wider, longer PMOS loads and cascodes
raised the lowest gain to 65 to 75 dB.

Boost input out of saturation. With the boost inputs' wells at their sources, the boost
input's drain-source voltage (its own gate-source voltage less the cascode's) was 0.14 to
0.25 V against a saturation voltage of 0.16 to 0.26 V, so the boost gain was only about 8.
Tying the wells to VDD and widening the cascodes to 60 um (ota1) raised it to about 20.

Folding nodes too low. The first reference resistor (40 um at 5 uA) put vref at 0.14 V at
slow_hot, which left the sinks in triode with a gain of about 3. The reference resistor was lengthened to 125 um (ota1) and 140 um (ota2).

Output common mode over corners. With uncascoded bias mirrors the CMFB error ranged from
-10 to +13 mV over the corners, against the operating-point window of 10 mV, and retrimming
the fixed sinks only moved the spread. The NMOS mirrors that feed the PMOS diodes had 0.6 to
0.9 V across them against 0.27 V on the IB diode, and carried 17 to 37% more current than
intended, with different finger widths adding more. Cascoding those mirrors and using
5 um fingers throughout brought the error within 1.8 mV (ota1) and 5.3 mV (ota2).

Start-up. The first cascoded bias fed the vcasn branch from vbp while vbp's own mirror was
cascoded from vcasn. The loop benches found the right point from their starting guesses,
but the settling bench, which starts from a supply ramp, left vref at 0 V and both OTAs off.
vcasn now has its own mirror branch from IB.

Settling at slow_cold. The first settling run read 0.99% for ota1. The output branch
(20 uA) was smaller than half the tail (30 uA), so the cascode on the side that took the
whole tail current starved during slewing and the output rang. Raising the output branch
to 30 uA gave 0.35%. The rest came from int1's switches. A DAC switch at 0.48 V measured
13.3 kOhm at slow_cold, in series with 0.5 pF, and the ph2 switches to the summing nodes
added to it. With three times wider DAC switches and twice wider summing switches, an
output branch of 25 uA gives 0.033%.

Timestep too small. The settling bench stopped with 'timestep too small' at 1.25 us (tt,
slow_hot) and 2.5 us (fast_cold), with the first clock edges after the supply ramp, naming
node vdd_chip. With `.options reltol=1e-4` in the bench, all four corners finish. Several
sizings tried on the way (20 um ota1 cascodes, four times wider DAC switches, a close
variant of the present ota1 with int1's former switches) stopped the same way at slow_cold, while close neighbours
finished, so the whole-circuit benches must be watched for the same stop.

ota2's gain without its boosters. With the boosters taken out and nothing else changed,
ota2's lowest gain read 49.1 dB at tt and 42.3 dB at slow_hot, and its output common-mode
error grew to -9.3 mV at slow_hot against the bench's 10 mV window. At slow_hot the folding
nodes sat at 0.30 V, so the cascode on the low output side had 0.10 V across it at 0.3 V
of differential output, and even at the centre its intrinsic gain was 14. Cascodes 1 um
long gave about 1.5 dB at the centre, and 2 um long, 40 um wide cascodes about 3 dB at tt,
at the cost of 30 deg of margin and of the operating point at slow_hot. Sinks and CMFB devices 4 um long lost the operating point (output common mode 28 to
52 mV low), because they no longer matched the 2 um IB diode. The sizing in section ota2
without gain boosting holds every row.

ota2's gain under ota1's vcasn. With ota2's 20 um cascodes on ota1's vcasn, the folding
nodes rose by about 0.06 V and ota2's lowest gain read 49.2 dB at slow_hot. Cascodes of
5, 7.5 and 10 um (1.5 um long) read 49.9, 51.1 and 51.3 dB there, and 10 um by 2 um read
51.6 dB at 65.7 deg of margin at fast_cold. 10 um by 1.5 um was kept.

Operating point of ota2_loop with ota1 as its bias source. With ota1's outputs left free
and both of its phases closed, the operating point failed at slow_cold and fell back to a
transient one with ota2's inputs at 0.82 V, and other cascode sizes lost it at tt and
fast_cold. ota1's outputs swung up to 90 mV from VCM_MID through its refresh switches.
A bench source now holds ota1's outputs at half the supply, with starting guesses for its
boost gates and CMFB node, and every corner converges without the transient fallback.

DC sweep at fast_cold. ota2 with 30 um boosted cascodes failed the loop bench's DC sweep at
fast_cold (gmin stepping failed). ota2 keeps 20 um cascodes. The loop benches print no gain
unless the sweep covers at least 30 points of the swing.

Whole-circuit run
-----------------

The modulator bench was run once at tt on the circuit without ota2's boosters and with one
OTA bias network (`signoff sim signoff/taimag.toml modulator --corner tt -j 2`, commit
d228b1a, 2026-12-24), and the same command on commit d9d9099 the same day, in a separate
work tree, while the machine carried about twice the load. Both polarities finished
without a stop. The times are ngspice's transient analysis time for one core.

.. list-table::
   :header-rows: 1

   * - figure
     - d9d9099, +9 / -9 mV
     - d228b1a, +9 / -9 mV
   * - mean error (%FS)
     - +0.436 / -0.436
     - +0.448 / -0.436
   * - power_mw
     - 0.717 / 0.717
     - 0.682 / 0.682
   * - chop_period_clocks
     - 32 / 32
     - 32 / 32
   * - cfia_cm_reset_mv
     - 39.2 / 37.8
     - 39.6 / 39.8
   * - model agreement (%FS)
     - +0.036 / -0.048
     - +0.012 / -0.036
   * - transient analysis time (s)
     - 1395.4 / 1370.9
     - 1128.3 / 1109.5
   * - transient iterations
     - 573 403 / 573 890
     - 575 326 / 574 987
   * - transient time points
     - 177 022 / 177 213
     - 177 617 / 177 528

The iterations moved by 0.3%, so the saving is the device load. Because the two runs saw
different loads, the timed 64-clock run (the bench's deck from each run above with its stop
at 64 clocks after reset, 76.8 running clocks, +9 mV, tt) was run for both side by side
with `ngspice -b`, 2026-12-24:

.. list-table::
   :header-rows: 1

   * - commit
     - MOS (extracted core)
     - transient time (s)
     - Newton iterations
     - time points
     - per running clock
   * - d9d9099
     - 365
     - 339.4
     - 151 731
     - 46 767
     - 4.42 s
   * - d228b1a
     - 339
     - 308.4
     - 151 744
     - 46 765
     - 4.02 s

A running clock costs 91% of what it did, about the ratio of the MOS counts (93%).

noise and cfia_loop, which hold the bias block, were run at the four corners on commit
d228b1a and read 18.7, 18.2, 23.0 and 15.2 nV/rtHz and a loop gain of 57.2, 61.5, 49.0
and 56.3 dB at tt, slow_cold, slow_hot and fast_cold, as in the clean CI run of commit
f2bb03c. The testmode bench, the modulator bench at the other corners and the crossings
were not run with these changes.

