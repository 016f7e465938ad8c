Simulation time
===============

The whole-circuit benches (modulator and testmode) are long transients of every analog
block at transistor level, with the digital top in Icarus through d_cosim. Loading the
devices takes most of the time, so a run costs its device count times its Newton
iterations, and the iterations follow the time points, which crowd at the clock edges.

As simulated, the circuit holds 365 MOS (67 of them in clkgen, 14 in the test-switch and
bitstream drivers, 22 in the drawn core once its fingers are merged) and 69 rppd (40 in
the cfia_core divider, 12 in the testmux string). Magic's netlist of the drawn core alone
holds 104 MOS, one a finger, and 44 rppd. One Newton iteration costs about 1.8 ms of one
core on the machines of the earlier runs, and a clock takes about 1900 iterations. The
PSP103 model code takes about 80% of the time (`perf record` over a 25-clock run on
2026-12-23: 64% in psp103.osdi and 16% in the maths library that it calls).

Timed runs
----------

Each figure is the transient analysis time that ngspice reports (`rusage`), one core,
ngspice 45, on a machine shared with other runs. A running clock is a period of the
6.4 MHz master clock; the modulator bench runs 333 of them (2 us of supply ramp and reset,
64 clocks of settling, the 256-clock window), and each figure is taken over the whole run,
not over a separate 64-clock run. Every run is `signoff sim signoff/taimag.toml modulator
--corner CORNER` on a copy of the project with the change named, on 2026-12-22 and 23.

.. list-table::
   :header-rows: 1

   * - circuit and options
     - corner
     - result
     - CPU time, both polarities
     - per clock
   * - first cut: six-flop divider and delay-cell chains in clkgen, 160-unit testmux string,
       default trtol
     - tt
     - stopped at 35.3 us (review of the first landing)
     - not recorded
     - 15 s
   * - first cut of clkgen without its divider, digital top in RTL, 12-unit string, klu,
       xtrtol=7, 2 ns maximum step
     - tt
     - stopped at 36.5 and 33.7 us
     - about 1200 s each to the stop
     - 5.3 s
   * - rebuilt clkgen (RC delays, 82 MOS), klu, xtrtol=7, 2 ns
     - tt
     - stopped at 2.03 and 2.74 us
     - not measured
     -
   * - the same with a 0.5 ns maximum step
     - tt
     - stopped at 9.1 and 1.8 us
     - not measured
     -
   * - the same with a 0.3 ns maximum step
     - tt, fast_cold
     - finished at tt; stopped at 5.8 and 5.5 us at fast_cold
     - 1203 and 1195 s at tt, 226 000 time points
     - 3.6 s
   * - the same with a 0.2 ns maximum step
     - fast_cold
     - stopped at 4.2 and 18.0 us
     - not measured
     -
   * - rebuilt clkgen, klu, reltol=1e-4, trtol 1, 2 ns
     - tt
     - finished
     - 1340 and 1318 s, 208 000 time points
     - 4.0 s
   * - rebuilt clkgen, klu, trtol 1, 2 ns
     - tt, slow_cold, slow_hot, fast_cold
     - finished at tt, slow_cold and slow_hot; stopped at 50.5 and 33.0 us at fast_cold
     - 1170 and 1190 s at tt (187 000 time points), 1199 and 1206 s at slow_cold, 1095
       and 1081 s at slow_hot
     - 3.5 s at tt
   * - rebuilt clkgen, klu, trtol 1, 0.5 ns
     - fast_cold
     - finished
     - 1398 and 1410 s, 261 000 time points
     - 4.2 s
   * - rebuilt clkgen, klu, trtol 1, 1 ns (the benches as committed)
     - fast_cold
     - finished
     - 1258 and 1261 s, 216 000 time points
     - 3.8 s

The timed 64-clock run is the modulator bench with its stop moved to 64 clocks after reset
(2 us + 64 periods, 76.8 running clocks, because the tester clock runs through the ramp),
at tt with the committed settings (klu, trtol 1, 1 ns), both polarities side by side on an
otherwise idle machine, on 2026-12-23: 311 and 319 s, 46 800 and 47 000 time points, so
4.05 and 4.15 s a clock. The same run with a 0.5 ns step, beside eight other ngspice runs
on eight cores, took 382 and 389 s (5.0 s a clock).

The benches kept trtol at 1, the value that ngspice sets whenever an XSPICE device is
present, and capped the step at 1 ns until the change in section Maximum step between
edges. Of the points that a run keeps, about 345 a clock lie
within 12 ns after a clock edge and about 75 in the rest of the period. The goal of 2.5 s a
clock is not met: the best settings that finish cost 3.5 s at tt with a 2 ns step, and
3.8 s at fast_cold and 4.1 s at tt (the timed 64-clock run) with the 1 ns step that every
corner needs. The attempts after the first
cut are the rows above: the rebuilt clock generator with the divider in the RTL, then
xtrtol=7 with shorter maximum steps, then trtol 1 with a 2 ns, 1 ns and 0.5 ns step.
Settings that would have been faster stopped with 'timestep too small' (see the note
Transient stops).

The testmode bench runs about 600 clocks, so it costs about twice the modulator bench. In
the clean sign-off run of 2026-12-23 on the committed benches (`.ci/run` on a clean clone,
8 cores, eight runs at a time), the finished testmode runs took 2384 to 2619 s and the
finished modulator runs 1161 to 1284 s each. The whole run took 68 minutes of wall time
(4094 s in the spec check); an earlier clean run the same day, before the benches stopped
printing figures from stopped runs, took 64 minutes. Both are over the 30-minute aim of the
specification and within the 120-minute limit of CI.

With the drawn core extracted (104 MOS and 489 capacitors in place of the schematic core)
and the bias start-up fault planted, the clean run of commit abb3053 (`.ci/run` on a clean
clone with an empty HOME, 2026-12-23) took 89 minutes of wall time (5319 s): 4480 s in the
spec check and 820 s for the planted fault. The finished testmode runs took 2395 to 2611 s
of transient analysis each, the modulator runs 1337 to 1473 s, 4.0 to 4.4 s a running
clock for both (333 clocks a modulator run, about 588 a testmode run). It is within the 120-minute
limit of CI and over the 60 minutes aimed at.

On the machine of a later session the same day, the timed 64-clock run (the same deck and
settings, at commit 7f34ad1, both polarities side by side, with four other whole-circuit
runs on the machine) took 641 and 655 s, 8.4 s a clock, twice the figure above. The
whole-circuit runs of that session took 2160 to 2440 s of transient analysis a modulator
run, against 1337 to 1473 s in the clean run of abb3053. At that speed a clean CI run
would take about three hours. One was started on a clean clone of commit 9d97db3 with an
empty HOME and stopped before its end, so that session has no whole clean run.

The whole-circuit runs of that session, each one core beside five to nine other runs:

.. list-table::
   :header-rows: 1

   * - run
     - result
     - transient analysis time
     - per clock
   * - model bench at tt and slow_hot, commit 3513a69 (333 clocks of the modulator deck)
     - finished
     - 2178 and 2036 s
     - 6.5 and 6.1 s
   * - the same at slow_hot with the planted int1 capacitor fault
     - finished
     - 2025 s
     - 6.1 s
   * - testmode at tt, slow_hot and fast_cold, commit 3513a69 (about 588 clocks)
     - finished, 128 / 161, 128 / 161 and 128 / 160
     - 4091, 3896 and 4231 s
     - 7.0, 6.6 and 7.2 s
   * - modulator in `.ci/run` on a clean clone of commit 9d97db3, eight runs at a time
     - finished at every corner and polarity, figures equal to the clean run of abb3053
     - 1927 to 2128 s
     - 5.8 to 6.4 s
   * - modulator, make mismatch at +9 mV, nominal and sample 1, both slow corners
     - finished
     - 2163 to 2314 s
     - 6.5 to 6.9 s
   * - modulator, make mismatch, samples 2 and 3 at slow_cold
     - stopped at 24.53 and 34.22 us ('timestep too small')
     - 2439 and 3460 s to the stop
     -

The model bench then added two whole-circuit runs at +9 mV (tt and slow_hot), which
started beside the testmode runs, and its planted fault would have rerun a third, of about
25 minutes, so that fault ran only with `signoff run --release`. The model bench now holds
no whole-circuit run: model_agree reads the modulator bench's own runs, and the fault
reruns about one minute of block decks (see the note Model, Figures).

Device loads and run length
---------------------------

The CI run of commit 8ffbc2e did not end within the 120 minutes of CI on the slower
machine. The spec check starts its runs in the order of the rows, so the eight modulator
runs fill the cores first, the 84 cfia_dc runs and the other short benches follow, and the
four testmode runs, the longest, start last. The wall time is therefore about one modulator
run, the short benches and one testmode run end to end, and each of the three had to get
shorter.

Three changes cut the work without changing the circuit:

- The drawn core is simulated with its parallel fingers merged (see the note Drawn CFIA
  core): 22 MOS in place of Magic's 104, and 40 rppd in place of 44.
- cfia_amp's parallel units (sinks, CMFB sinks, first-stage loads and second-stage
  sources) are written as one instance with m, 18 MOS fewer.
- The modulator bench settles for 16 clocks after reset in place of 64, so a run is 285
  running clocks (it settled for 32, 301 clocks, in the runs of commit da1b818). In the
  two 333-clock records of the model bench at commit 3513a69 (+9 mV), the triangular
  mean over a window that starts 16, 24, 32 or 48 clocks after reset differs from the
  mean over the last 256 clocks by 0.012 %FS or less (50.448 against 50.460 % at tt,
  50.630 to 50.654 against 50.642 % at slow_hot).

The runs that measured them were 25-clock copies of the modulator bench at tt and +9 mV
(2 us of ramp and reset and 12 clocks), on 2026-12-23, with ngspice run on the deck that
`signoff sim` wrote. Rows of one block ran side by side, so only times within a block
compare.

.. list-table::
   :header-rows: 1

   * - netlist and options
     - result
     - wall time
     - Newton iterations
     - accepted / rejected points
   * - Magic's core, cfia_amp as committed before, klu, trtol 1, 1 ns (three runs side by side)
     - finished
     - 143.3 s
     - 46 121
     - 10 894 / 3278
   * - the same with every parallel MOS merged
     - finished
     - 116.4 s
     - 45 981
     - 10 883 / 3253
   * - the same with `set xtrtol=2`
     - finished
     - 103.1 s
     - 40 894
     - 9341 / 2570
   * - Magic's core, committed options (eight runs side by side)
     - finished
     - 115.5 s
     - 46 121
     - 10 894 / 3278
   * - 2 ns maximum step
     - finished
     - 110.3 s
     - 42 919
     - 9335 / 3275
   * - `option reltol=2e-3`
     - stopped at 3.04907 us
     -
     -
     -
   * - `option abstol=1e-10`
     - finished
     - 118.3 s
     - 44 739
     - 10 885 / 3250
   * - `option chgtol=1e-13`
     - stopped at 3.04938 us
     -
     -
     -
   * - `set xtrtol=2`
     - finished
     - 105.1 s
     - 40 993
     - 9364 / 2595
   * - `option vntol=1e-5`
     - finished
     - 118.1 s
     - 45 602
     - 10 875 / 3237
   * - abstol, vntol and chgtol together
     - finished
     - 86.5 s
     - 33 863
     - 7367 / 1609

The benches keep the committed options. The looser charge and relative tolerances cut the
time points most, but both stopped with 'timestep too small' 2.2 ns after the clock edge at
3.047 us, where the committed options run on, and the small gains of xtrtol=2 and the 2 ns
step do not pay for settings that the earlier attempts showed to stop more often (note
Transient stops).

A profile of the committed 25-clock run (`perf record`, 100 s) put 64% of the samples in
psp103.osdi, 16% in the maths library that it calls and 16% in ngspice itself, so the
device count sets the cost of an iteration. With the three changes committed, the same
25-clock run took 107.9 s of transient analysis, against 138.5 s before, each beside at
most one other run.

The testmode bench drives its nine count bits and TDONE into analog nodes through a
dac_bridge. A 113-clock copy of it at tt with only TDONE bridged took the same 69 627 time
points and 225 577 iterations as the bench (443 s of transient analysis for either, 3.9 s a
running clock), so the bridges cost nothing and stay.

The clean CI run of commit da1b818 (`.ci/run` on a clean clone with an empty HOME, 8 cores,
2026-12-24) took 89.6 minutes of wall time: set-up and the cfia_core configuration in
about 2 minutes, 4125 s in taimag's spec check and 1215 s for the planted faults. The eight
modulator runs took 1229 to 1334 s of transient analysis each (4.1 to 4.4 s a running
clock), and the one that stopped ran 1056 s of wall time to its stop; the testmode runs
that finished took 2408 to 2572 s (4.1 to 4.4 s a clock), and the slow_cold one ran 1637 s
to its stop; the model bench's whole-circuit runs took 1232 and 1127 s. The short
benches, with 84 cfia_dc runs, took about 4 minutes of wall time between the modulator and
testmode runs. For a run that stops, ngspice reports about twice its wall time as
transient analysis time (2110 and 3272 s for these two), so stopped runs are given here by
the times of their run folders' files. The planted start-up
fault reruns the startup bench at four corners, and its runs took about 20 minutes, as long
as the whole fault check. The run is within the 120 minutes of CI and over the 60 minutes
aimed at.

Simulator settings
------------------

The settings were measured on 25-clock copies of the modulator bench (2 us of ramp and
reset, then 12 clocks, +9 mV), run with ngspice on the decks that `signoff sim` wrote at
commit ccdbc0e, tt and slow_cold, on 2026-12-24. The runs of one block ran side by side, so
times compare only within a block; the iteration and point counts do not depend on the
load. xtrtol2 is `set xtrtol=2`, tolerances are abstol=1e-10, vntol=1e-5 and chgtol=1e-13
together, delay is d_cosim's `delay=2e-9`, Newton tolerances are abstol=1e-10 and
vntol=1e-5 alone, chgtol is chgtol=3e-14 alone and 2 ns is the maximum step.

.. list-table::
   :header-rows: 1

   * - settings
     - corner
     - result
     - transient time (s)
     - Newton iterations
     - accepted / rejected points
   * - as committed (first block)
     - tt, slow_cold
     - finished
     - 108.2, 107.8
     - 45 928, 45 655
     - 14 101, 13 784
   * - xtrtol2
     - tt, slow_cold
     - stopped at 1.48663 us at tt; finished at slow_cold
     - -, 96.5
     - -, 40 109
     - -, 11 544
   * - tolerances
     - tt, slow_cold
     - finished
     - 89.5, 72.8
     - 33 696, 32 442
     - 8976, 8764
   * - delay
     - tt, slow_cold
     - finished
     - 112.5, 101.6
     - 46 033, 45 836
     - 14 153, 13 781
   * - xtrtol2, tolerances and delay
     - tt, slow_cold
     - stopped at 3.20598 and 2.73839 us
     -
     -
     -
   * - as committed (second block)
     - tt, slow_cold
     - finished
     - 118.9, 134.3
     - 45 928, 45 655
     - 14 101 / 3231, 13 784 / 3176
   * - Newton tolerances
     - tt, slow_cold
     - finished
     - 110.0, 125.1
     - 43 949, 43 912
     - 14 092 / 3235, 13 777 / 3162
   * - 2 ns
     - tt, slow_cold
     - finished
     - 115.4, 122.4
     - 43 076, 42 656
     - 12 660 / 3311, 12 327 / 3185
   * - chgtol
     - tt, slow_cold
     - stopped at 1.95572 us at tt; finished at slow_cold
     - -, 113.9
     - -, 40 137
     - -, 11 439 / 2545
   * - Newton tolerances and 2 ns
     - tt, slow_cold
     - finished
     - 111.6, 126.5
     - 41 263, 41 019
     - 12 635 / 3287, 12 339 / 3200

The fastest candidate that finished both, the three tolerances together (27% and 29%
fewer iterations), was then run as the whole modulator bench at tt and slow_cold at both
polarities (`signoff sim signoff/taimag.toml modulator --corner tt,slow_cold --at
polarity=1,-1` on a copy with the option line in the deck). All four runs stopped with
'timestep too small': tt at +9 mV at 14.2994 us and at -9 mV at 2.73742 us, slow_cold at
+9 mV at 6.33183 us and at -9 mV at 5.23808 us, against one stop in eight at the
committed settings. The looser charge tolerance lets the step grow into the edges, where
every rejected step restarts Newton from the rejected solve (note Transient stops), so the
tolerances are not taken. xtrtol2 and chgtol alone each stopped in one of two short runs,
and a 2 ns maximum step stopped both fast_cold runs in the earlier attempts, so neither
is taken. d_cosim's delay changed nothing that was counted.

The Newton tolerances alone, the next candidate that finished both short runs, were run
the same way on a copy of commit ccdbc0e (2026-12-24, four runs side by side beside five
other ngspice runs on eight cores). All four finished. They took 583 358 to 592 376
iterations for 301 running clocks, about 2% fewer a clock than the 25-clock copies of the
committed deck, and 1414 to 1472 s of transient analysis. The means were +0.436 and
-0.497 %FS at tt and +0.545 and -0.557 %FS at slow_cold, against +0.436, -0.436, +0.545 and
a stopped run in the clean CI run of commit da1b818 on the same circuit, so the mean at tt
and -9 mV moved by 0.061 %FS, more than the 0.05 %FS allowed. They are not taken, and the
whole-circuit benches keep the committed settings.

The timed 64-clock run of commit ccdbc0e on the machine of these runs (the modulator deck
stopped 64 clocks after reset, 76.8 running clocks, tt, both polarities side by side on an
otherwise idle machine, 2026-12-24) took 346.4 and 335.8 s of transient analysis, 152 377
and 152 318 iterations and 47 014 and 46 966 points, 4.51 and 4.37 s a running clock. Of
the accepted points after reset, about 170 lie within 10 ns after each edge of the tester
clock and about one a nanosecond elsewhere, where the 1 ns maximum step sets the step.
No simulator setting was taken, so a running clock costs what it did; the goal of 75% of
today's cost is not met.

Fewer devices where timing is not analog
----------------------------------------

The retiming flop in clkgen is hand-written, 19 MOS in place of the kit's dfrbp_1 of 34,
and the test-switch and bitstream drivers are inverter pairs and one inv_4, 14 MOS in
place of 22, so the circuit holds 365 MOS in place of 388 (note Clock generator). The
timed 64-clock run (the modulator deck stopped 64 clocks after reset, tt, both polarities)
ran on copies of commit 9a5f0ee (before) and aa5b146 (after), the four runs side by side
beside four testmode runs on eight cores, 2026-12-24:

.. list-table::
   :header-rows: 1

   * - circuit
     - transient time (s), +9 / -9 mV
     - Newton iterations
     - time points
     - per running clock
   * - 388 MOS, kit flop and buffers
     - 331.0 / 325.6
     - 152 318 / 152 377
     - 46 966 / 47 014
     - 4.31 / 4.24 s
   * - 365 MOS, hand-written flop, inverter drivers
     - 303.9 / 311.7
     - 151 731 / 152 090
     - 46 767 / 46 882
     - 3.96 / 4.06 s

A running clock costs 94% of what it did, and the iterations moved by 0.4%, so the saving
is the device load alone. With no simulator setting taken (section Simulator settings),
the goal of 75% is not met. ota2's boost amplifiers and its own bias network have since
gone (OTA design notes, section One bias network for both OTAs), 339 MOS in place of 365,
and the same timed run read 4.02 s a running clock against 4.42 s side by side (OTA design
notes, section Whole-circuit run). The architecture also counted those devices against
ota1's choppers; taken here for the running clock, the choppers must be paid for by other
devices. The controller's waits (32 and 16 clocks, 64 of testmode's 601) were not
shortened: the architecture sets them, and no bench measures how long the bias and the
CFIA take to settle after a reset released as the supply reaches its level.

Clean run with the hand-written flop
------------------------------------

The clean CI run of commit f2bb03c (`.ci/run` on a clean clone with an empty HOME, 8 cores,
2026-12-24, on the machine of the timed runs above) took 51.4 minutes of wall time (3083 s):

.. list-table::
   :header-rows: 1

   * - part
     - wall time
   * - set-up (virtual environment, Icarus image, pytest, layout and extraction) and the
       cfia_core configuration
     - 38 s
   * - taimag's spec check
     - 48.0 minutes (2878 s)
   * - taimag's fault check (startup at four corners and six cases, model at slow_hot,
       logic_bench)
     - 2.8 minutes (166 s)

The spec check started the four testmode runs and four modulator runs at once; the other
four modulator runs followed as the first ended, and the short benches, with the 80
cfia_dc mismatch runs, ran last, between 20.5 and 48 minutes. The longest run was testmode
at fast_cold, 43.7 minutes of wall time and 2621 s of transient analysis. The finished
modulator runs took 1068 to 1224 s of transient analysis each (285 running clocks, 3.7 to
4.3 s a clock) and the testmode runs 2348 to 2621 s (601 running clocks, 3.9 to 4.4 s a
clock); the slow_cold modulator run at -9 mV ran 15.7 minutes of wall time to its stop.
The whole-circuit runs took about 19 100 s of one core in all (the transient analysis of
the eleven that finished and the stopped one's wall time), of the 23 000 core-seconds of
the spec check (48 minutes on eight cores).

With eight cores busy from start to end, the spec check is bound by its CPU time and not by
its longest run: the eight modulator runs and the short benches take as long as the
testmode runs. On a machine 2.4 times slower, the same run would take about 1.5 minutes of
set-up, 115 minutes of spec check and 7 minutes of fault check, about 123 minutes, over the
120 minutes of CI and the 110 aimed at; the fault check is within the 8 minutes aimed at on
this machine. Within 110 minutes there needs the spec check's CPU time down by about 12%,
to about 102 minutes; the 75% a running clock of the plan would leave room for ota1's
choppers.

Maximum step between edges
--------------------------

The tester clock's corners are breakpoints, so ngspice lands a step on the start of every
clock edge and takes the first step into it at a tenth of the edge's 1 ns or less, whatever
the maximum step. On a 25-clock copy of the modulator deck of commit aa5b146 (tt, +9 mV,
the same circuit as commit d9d9099, ngspice run on the deck that `signoff sim` wrote,
2026-12-24), one clock 8 clocks after reset held 484 accepted points: 50 ps, 101 ps and
202 ps into each edge, then 8 to 30 ps steps through each gate's switching (clock
inverter, non-overlap NOR, phase drivers, the RC delays' sense gates, delayed phases, DAC
gating, comparator, BS), and 1 ns steps from about 14 ns after each edge to the next, 126
points a clock where the maximum step alone set the step.

Runs of that copy with only the maximum step changed, three to six side by side, so that
the iteration and point counts compare and the times less so; `option itl4=6` and
`itl4=15` left the counts unchanged to the point, so no step is cut for Newton's iteration
limit and every rejection is one of truncation error:

.. list-table::
   :header-rows: 1

   * - maximum step
     - corner
     - result
     - transient time (s)
     - Newton iterations
     - accepted / rejected points
   * - 1 ns (as committed before)
     - tt
     - finished
     - 131.0
     - 46 127
     - 10 872 / 3293
   * - 2 ns
     - tt
     - finished
     - 102.6
     - 43 208
     - 9350 / 3325
   * - 4 ns
     - tt
     - finished
     - 98.7
     - 42 054
     - 8701 / 3307
   * - 8 ns
     - tt
     - finished
     - 104.3
     - 41 612
     - 8464 / 3324
   * - 1 ns
     - fast_cold
     - finished
     - 112.5
     - 48 284
     - 11 310 / 3517
   * - 4 ns
     - fast_cold
     - finished
     - 112.7
     - 44 672
     - 9074 / 3553
   * - 1 ns
     - slow_cold
     - finished
     - 100.7
     - 45 191
     - 10 530 / 3150
   * - 4 ns
     - slow_cold
     - finished
     - 97.6
     - 41 037
     - 8459 / 3214

Beyond 4 ns the truncation error, not the cap, sets the step in the quiet part. The 4 ns
cap then ran as the whole modulator bench (`signoff sim signoff/taimag.toml modulator
--corner tt,slow_cold -j 4` on a copy of commit d9d9099 with the cap in both whole-circuit
decks, four runs side by side beside three other ngspice runs, 2026-12-24). All four
finished, the slow_cold run at -9 mV among them, which stops at 34.2192 us with the 1 ns
cap:

.. list-table::
   :header-rows: 1

   * - corner, input
     - mean with 1 ns (%FS)
     - mean with 4 ns (%FS)
     - Newton iterations, 1 ns / 4 ns
   * - tt, +9 mV
     - +0.436
     - +0.484
     - 573 403 / 531 054
   * - tt, -9 mV
     - -0.436
     - -0.448
     - 573 890 / 531 008
   * - slow_cold, +9 mV
     - +0.581
     - +0.581
     - 577 081 / 529 172
   * - slow_cold, -9 mV
     - stopped; -0.557 with 0.5 ns (`make stops`)
     - -0.569
     - stopped / 530 149

The 1 ns figures are the clean CI run of commit f2bb03c, on the same circuit. The means
moved by 0.048 %FS at most, within the 0.05 %FS allowed, and the other figures of the runs
held (power 0.717 and 0.380 mW, chopper period 32 clocks, CFIA reset common mode 37.9 to
42.6 mV), so the whole-circuit benches take the 4 ns cap: 7.4% to 8.3% fewer iterations a
run.

`set xtrtol=2` on top of the 4 ns cap took 36 710 iterations on the 25-clock copy at tt
(8701 / 3307 points became 7148 / 2599), 13% fewer again. Run as the whole modulator bench
the same way (a copy of commit dd449d0 with the line in both whole-circuit decks,
2026-12-24), three runs finished with 453 876 to 457 498 iterations and means of -0.460 %FS
at tt and -9 mV and +0.594 and -0.557 %FS at slow_cold, within 0.05 %FS of the 1 ns
figures, but the run at tt and +9 mV stopped with 'timestep too small' at 15.3929 us, as
the 25-clock copy at tt had stopped in the earlier measurements (section Simulator
settings). One stop in four runs against none in four with trtol 1, so xtrtol=2 is not
taken.

Shorter gain windows in cfia_dc
-------------------------------

The 80 cfia_dc runs of the mismatch rows took about 2550 s of one core in the clean CI run
of commit f2bb03c, 11% of the spec check. Each ran 236 clocks: the offset and the chopper
ripple at zero input, then two whole chopper periods at +9 mV and two at -9 mV. The gain
now averages one whole chopper period each way, after the same 12 clocks of settling, so a
run is 172 clocks. The same eight samples at slow_hot (`signoff sim signoff/taimag.toml
cfia_dc --corner slow_hot --samples 8 -j 2` on copies of commit dd449d0 with and without
the change, side by side, 2026-12-24) read the same offsets to the last digit, gains
within 0.00003 of each other (19.904 to 20.077 both), gain_sampled within 0.002 (20.239
to 20.397 with the change, 20.237 to 20.396 without) and the same ripple, in 182.7 s of
run time against 246.0 s, 26% less.

Fewer OTA devices
-----------------

ota2 lost its gain-boost amplifiers and its own bias chain: its NMOS cascodes take a fixed
gate bias, and it takes its tail, load and cascode gate voltages and its sink mirror from
ota1's bias chain, so the bias block has one OTA output in place of two (note OTA design
notes, sections ota2 without gain boosting and after it). ota2 holds 29 MOS in place of
54 and the bias block 9 in place of 10, so the circuit holds 339 MOS as simulated, with the
drawn core's 22, in place of 365.

Tester clock edges in pieces
----------------------------

With the merged OTAs and the 4 ns cap, the modulator deck at tt and -9 mV stopped with
'timestep too small' at 6.2503 us, 0.25 ns into a falling edge of the tester clock, and
stopped there again when rerun alone. The whole-circuit benches now draw each 1 ns edge of
the tester clock as ten pieces of 0.1 ns: ten PULSE sources in series, each a tenth of VDD,
each edge 0.1 ns after the one before, the same waveform as the single PULSE source. Every
corner is a breakpoint, and ngspice takes the first step after a breakpoint at a tenth of
the distance to the next one, so no step inside an edge is longer than 0.1 ns. The same
deck run 30 and 40 clocks after reset (tt, -9 mV, ngspice on the deck that `signoff sim`
wrote for commit 5ecd48d, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - tester clock
     - result
     - Newton iterations
     - accepted / rejected points
   * - one PULSE source, 30 clocks
     - stopped at 6.2503 us
     - 140 746 to the stop
     - 14 551 / 5602 to the stop
   * - PWL source repeated every period, ten pieces an edge, 30 clocks
     - finished at 6.6875 us
     - 77 396
     - 18 097 / 5279
   * - ten PULSE sources in series, 40 clocks
     - finished at 8.25 us, one clock rise a period, 1.2001 V at most
     - 96 307
     - 22 549 / 6564

The PWL source came first and was dropped. Its repeat (`r=`) returned VDD for one time
point at a period boundary, 17.109375 us into the tt run at -9 mV of the whole modulator
bench, so the clock pin spiked to 1.15 V just before a rising edge and the bench found a
clock period without a ph2d edge. The series PULSE sources have no repeat of their own to
get wrong, and the three runs cost the same a clock within 1%.

Timed 64-clock runs
-------------------

The timed 64-clock run (the modulator deck stopped 64 clocks after reset, 76.8 running
clocks, tt, both polarities) ran on a copy of commit aa5b146 (365 MOS, 1 ns cap, PULSE
clock) and a copy of commit 142cc8f (339 MOS, 4 ns cap, the PWL clock of section Tester
clock edges in pieces, which the series PULSE sources replaced at the same cost), the four
runs side by side beside the eight whole-circuit runs of commit 142cc8f and two other
ngspice runs, about twelve runs on eight cores, 2026-12-24:

.. list-table::
   :header-rows: 1

   * - circuit and settings
     - transient time (s), +9 / -9 mV
     - Newton iterations
     - time points
   * - 365 MOS, 1 ns cap (commit aa5b146)
     - 741.0 / 758.1
     - 151 731 / 152 090
     - 46 767 / 46 882
   * - 339 MOS, 4 ns cap, PWL clock in pieces (commit 142cc8f)
     - 661.4 / 665.4
     - 141 742 / 141 973
     - 42 827 / 42 900

A running clock costs 88% of the one of commit aa5b146 (6.6% fewer iterations and 7.1%
fewer MOS), and with the 94% of section Fewer devices where timing is not analog, about
83% of the one of commit 9a5f0ee. The goal of 75% is not met. The times are twice those of
an idle machine, since twelve runs shared eight cores; the ratio between the two rows, run
side by side, is the figure.

Clean run with the merged OTAs
------------------------------

The clean CI run of commit d578f4f (`.ci/run` on a clean clone with an empty HOME, 8 cores,
2026-12-24) took 49.7 minutes of wall time (2981 s): about 42 s of set-up and cfia_core,
2786 s of spec check and 153 s of fault check. All twelve whole-circuit runs finished: the
modulator runs took 1108 to 1236 s of transient analysis (285 running clocks, 3.9 to
4.3 s a clock) and the testmode runs 2321 to 2635 s (601 clocks, 3.9 to 4.4 s a clock).
This machine ran the timed 64-clock deck of commit aa5b146 alone at 4.4 and 4.7 s a
clock, about 10% slower than the machine of the runs of commit f2bb03c. On a machine 2.4
times slower than this one, the run would take about 119 minutes, over the 110 aimed at;
2.4 times slower than the machine of commit f2bb03c's run, about 109.

The run ended SIGNOFF FAIL, rc 2. The spec check was open: cfia_reset_common_mode read
56.4 mV at slow_cold and +9 mV and 55.6 mV at -9 mV against 50, where the circuit before
this work read 42.4 and 42.6 mV with the 4 ns cap; it stands in signoff/pending with those
figures, not yet traced. The fault check caught three faults (LVS on CK and CKB,
logic_bench 42631 failures, model_sndr 50.14 dB at slow_hot) but not the start-up fault:
with the fault in place, the startup run at fast_cold with the 1 ms ramp stopped with
'timestep too small' at 0.404 ms (node bridge_p) and the row was an error, not a fail.
The startup bench now caps its step at ramp/20000 in place of ramp/10000. With that cap,
`signoff sim signoff/taimag.toml startup` on copies of commit d578f4f, 2026-12-24, read
12 of 24 runs under 5 uA with the fault in place (4.2e-5 uA at slow_cold), all finished, and, without the fault, every run met, 7.58 to 13.31 uA, and startup_cfia_common_mode 15.3 mV at most. No whole clean CI run was made after
that change.

