CFIA design notes
=================

The CFIA's first stage folds the PMOS input and feedback pairs into NMOS sinks and takes
the signal up through NMOS cascodes into PMOS cascodes and loads. CH_out sits between the
folding nodes (XP, XN: pair drains and sinks) and the cascode sources (CSP, CSN), and
CH_ld between the PMOS loads and their cascodes. The second stage is an NMOS common source
on a fixed PMOS mirror, Miller compensated with an rppd and a cap_cmim, and a continuous
CMFB sets part of the sinks. cfia_core (choppers CH_in and CH_fb, both pairs, their tails
and the gain network) is drawn; cfia_amp holds the rest.

The NMOS cascodes are gain boosted. Each booster is one NMOS common source in weak
inversion on a 2.5 uA PMOS source. Its gate senses a folding node on the pair side of
CH_out (BX senses XP, BY senses XN), and a gate chopper CH_g, clocked with CH_out, takes
each booster's output to the cascode that CH_out joins to its node. A booster's own offset
therefore moves its folding node in the chopped frame and ends as ripple, and the cascodes'
threshold mismatch and CH_out's on-resistance are divided by the booster's loop gain. All
boosters sit on one node SB, 10 kOhm of rppd to ground, so the folding level is SB plus a
booster's gate voltage. Two replica boosters hold the sink reference's and the CMFB's
replica cascodes at that same level, so the sink currents follow it.

Figures per corner
------------------

Printed by `signoff sim signoff/taimag.toml cfia_loop --corner CORNER` and
`signoff sim signoff/taimag.toml noise --corner CORNER` on 2026-12-23 at commit a5491e5,
with the drawn core extracted. The loop gain is read at 1 kHz with the choppers static,
with the output at 0 V and held at +0.3 V and -0.3 V differential by a bench-only input
offset. The margins are the worst over both int1 phases and the three output levels.

.. list-table::
   :header-rows: 1

   * - corner
     - loop gain at 0 / +0.3 / -0.3 V (dB)
     - differential margin (deg)
     - common-mode margin (deg)
     - noise (nV/rtHz)
     - flicker share
   * - tt
     - 62.3 / 59.0 / 57.4
     - 80.7
     - 67.0
     - 18.7
     - 0.22
   * - slow_cold
     - 64.2 / 61.5 / 62.0
     - 81.9
     - 69.1
     - 18.2
     - 0.20
   * - slow_hot
     - 59.2 / 56.3 / 49.2
     - 81.1
     - 64.7
     - 23.0
     - 0.20
   * - fast_cold
     - 62.3 / 57.0 / 58.5
     - 77.8
     - 64.6
     - 15.2
     - 0.24

The loop gain target of 55 dB holds at every corner and output level except slow_hot at
-0.3 V, where the output at 0.145 V puts the second-stage NMOS in triode (vdsat 0.28 V at
41 uA). The first cut read 34.6 dB at slow_hot at 0 V.

At slow_hot the noise divides as follows (.noise at 200 kHz, shares of the power): the
input pair 26%, the feedback pair 26%, the sinks 24%, CH_in and CH_fb 10%, the PMOS loads
8% and the gain network 5%.

Offset and gain over 40 mismatch samples
----------------------------------------

Printed by the clean CI run of commit da1b818 on 2026-12-24, on the extracted core with
its parallel fingers merged and cfia_amp's parallel units written with m (current), and by
`signoff sim signoff/taimag.toml cfia_dc --corner CORNER` (40 fixed seeds) on 2026-12-23,
on Magic's netlist of the core at commit 579162d and on the schematic core at commit
6227e6c for comparison. The merged netlists draw other mismatch values from the same seeds,
so samples differ one by one and agree in spread. Ripple is the CFIA output's
peak-to-peak square wave at the chopper frequency.

.. list-table::
   :header-rows: 1

   * - corner, core
     - offset (uV)
     - gain
     - gain at the end of ph1
     - raw offset (mV)
     - ripple (mV)
   * - slow_cold, merged (current)
     - -4.9 to 10.3, sigma 3.6
     - 19.840 to 20.170
     - 20.131 to 20.466
     - -1.61 to 1.18, sigma 0.57
     - 64.5 at most
   * - slow_hot, merged (current)
     - -12.2 to 14.7, sigma 6.4
     - 19.865 to 20.112
     - 20.181 to 20.438
     - -1.32 to 1.18, sigma 0.51
     - 52.9 at most
   * - slow_cold, Magic's netlist
     - -6.9 to 9.1, sigma 3.2
     - 19.822 to 20.187
     - 20.110 to 20.493
     - -0.94 to 1.63, sigma 0.63
     - 65.4 at most
   * - slow_hot, Magic's netlist
     - -14.2 to 12.0, sigma 5.8
     - 19.835 to 20.136
     - 20.150 to 20.465
     - -0.93 to 1.45, sigma 0.56
     - 57.9 at most
   * - slow_cold, schematic
     - -12.0 to 9.7, sigma 4.1
     - 19.865 to 20.149
     - 20.168 to 20.473
     - -1.84 to 1.58, sigma 0.72
     - 73.6 at most
   * - slow_hot, schematic
     - -18.0 to 14.8, sigma 7.1
     - 19.865 to 20.126
     - 20.201 to 20.466
     - -1.64 to 1.57, sigma 0.67
     - 65.5 at most

Every sample holds offset_mc (60 uV) and gain_mc (19.6 to 20.4) on every netlist. The
ripple stays within +-60 mV of the output, 33 mV each way at most.

The gain budget splits as follows, over the same 40 seeds on the schematic core, in copies
of the project where every device but the named ones carries the kit's mm_ok=0 (run on
2026-12-23 at commit 579162d, `signoff sim signoff/taimag.toml cfia_dc --corner CORNER
--schematic`):

.. list-table::
   :header-rows: 1

   * - mismatch on
     - slow_cold gain, sigma
     - slow_hot gain, sigma
   * - the 40 Ru units alone
     - 19.912 to 20.111, 0.051 (0.26%)
     - 19.892 to 20.091, 0.051 (0.26%)
   * - the 12 tail units alone
     - 19.872 to 20.113, 0.053 (0.27%)
     - 19.896 to 20.049, 0.033 (0.16%)
   * - every device
     - 19.866 to 20.161, 0.078 (0.39%)
     - 19.870 to 20.132, 0.064 (0.32%)

The two parts add as powers to within 5% of the whole (0.074 against 0.078 at slow_cold,
0.061 against 0.064 at slow_hot), so the rest of the core adds little. The tails reach the
gain through the ratio of the pairs' transconductances.

A bench-only 1 mV source in series with one gate, in copies of cfia_dc at slow_hot with
the choppers running (schematic core, commit 6227e6c), moved the input offset by 2.0 uV at
an NMOS folding cascode, -0.05 uV at a booster (2.3 mV of added ripple) and 7.8 uV at a
PMOS load cascode, each within the 20 uV of the review's finding R10.

The gain at the end of ph1 lies 1.5% above the averaged gain: int1's kick at the start of
ph1 leaves an overshoot that has not decayed when ph1 ends (closed-loop bandwidth 1.9 MHz
at slow_hot against 3 MHz).

Booster loops
-------------

Each booster closes a local loop: folding node, booster, gate chopper, cascode gate,
cascode source, output chopper and back to the folding node. No bench reaches it, because
the break point lies inside cfia_amp. It was read in a copy of the project on 2026-12-23:
in cfia_amp, xmgp's gate was moved from XP to a new node with a zero-volt source from XP
and a current source into it, and the copy of cfia_loop ran double injection (voltage,
then current) at that gate with the choppers static in each state, the output at 0 and
held at +-0.3 V, through `signoff sim signoff/taimag.toml cfia_loop --corner CORNER
--schematic`. The return ratio includes every loop through that gate.

.. list-table::
   :header-rows: 1

   * - corner
     - gain at 1 kHz (dB)
     - crossing (MHz)
     - worst margin (deg)
   * - tt
     - 28.5 to 30.3
     - 7.9 to 19.3
     - 75.6
   * - slow_cold
     - 31.4 to 33.0
     - 8.7 to 17.9
     - 68.9
   * - slow_hot
     - 27.1 to 27.9
     - 8.2 to 14.8
     - 76.0
   * - fast_cold
     - 28.6 to 32.2
     - 5.4 to 23.1
     - 77.9

Both chopper states read the same figures with the output levels swapped, as the
choppers exchange the two sides. The worst margin is at -0.3 V in chopper state 1, where
the loop crosses highest.

Failures and fixes
------------------

Folding cascodes in triode. The first cut held its NMOS cascode gates at a fixed bias.
Their sources sat at the folding level set for the sinks and their drains at the second
stage's gate voltage, which left 0.14 V across them at tt and slow_hot, below vdsat, and a
loop gain of 34.6 dB at slow_hot. A smaller second-stage device raises the gate and gives
the cascodes room, but starved the PMOS cascodes and the second stage's own drain (22 dB);
a wider one lowers the gate further (19 dB). Gain boosting keeps the cascodes working near
triode.

Booster oscillation. Boosters of 80u/5u (400 um2, for matching) on the cascode sources
oscillated at about 1.6 MHz in the cfia_dc transient, although the .ac loop bench showed
81 deg: their gate capacitance on the folding node put a second pole into each booster's
own loop. Boosters of 40u/2.5u settle cleanly.

Common-mode error from the replicas. With the boosters in place but the sink reference's
replica cascode still biased from the old fixed gate, the replica sat at a different
folding level from the sinks, and the CMFB ran out of range at slow_cold (106 mV of output
common-mode error). Boosted replicas on the same SB node fixed it.

Offset of unchopped boosters. A booster that senses the cascode source after CH_out adds
its threshold straight to the folding level: 1 mV at one booster gate moved the input
offset by 64 uV at slow_hot, and the offset over 40 samples grew to sigma 41 uV (5 of 40
outside 60 uV). Sensing the folding nodes before CH_out, with the gate chopper, brought
sigma to 7.1 uV at slow_hot and 4.1 uV at slow_cold.

CH_out's drop inside the cascode's headroom. Once the boosters hold XP and XN, CH_out's
drop at the cascode current lands across the cascodes. CH_out went from 4u to 12u, which
raised the slow_hot loop gain at -0.3 V from 48.8 to 49.3 dB.

Common-mode margin. With the boosters the common-mode loop crossed at 2.7 MHz with 57 deg
at slow_hot. The CMFB degeneration went from 48 to 64 kOhm a side, for 64.6 deg or more.

Start-up run stop. With the boosters, the 1 ms supply ramp at slow_cold stopped with
'timestep too small' at 619 us, where the CFIA leaves its outputs-high state (VDD near
0.66 V) in a fast snap. The first cut leaves that state at the same supply, so the state
itself is not new. A step limit of ramp/10000 in place of ramp/5000 finishes every case at
every corner; ramp/3000 and ramp/7000 also finished at slow_cold.

Loop gain at -0.3 V at slow_hot, three attempts, unmet:

.. list-table::
   :header-rows: 1

   * - attempt
     - loop gain at slow_hot, worst of 0 and +-0.3 V (dB)
   * - boosters on the cascode sources
     - 48.0
   * - second stage 24u/2u in place of 12u/2u, for a lower vdsat
     - 44.5
   * - boosters before CH_out and CH_out of 12u
     - 49.0

The second stage's NMOS must reach down to 0.145 V at 41 uA, which needs a vdsat near
0.1 V, and its gate is also the folding cascodes' drain, which a lower gate voltage starves.
A second stage that sets its input level apart from its output device (a level shift, or a
PMOS common source) would remove the conflict; it changes the architecture and is not
tried yet.
