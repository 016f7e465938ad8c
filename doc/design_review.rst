Design review
=============

The architecture was reviewed before any circuit was designed, in three independent
readings of the specification, the plan and the locked limits alone, each working concrete
cases through the plan. The first landing and the later change of the plan were reviewed
the same way, in one independent reading each. The tables keep each finding, the fix taken
into the plan, the run or test that covers it, and its status.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 12 8

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - status
   * - R1
     - An SC integrator held in one phase leaves the OTA inputs and the SC CMFB node on
       capacitors only, so .op has no defined point and .ac margins mean nothing.
     - blocks the OTA margin rows
     - Loop benches add bench-only DC paths that open above 1 Hz and assert the operating
       point before reading margins.
     - ota1_loop, ota2_loop
     - met: both loop benches assert the operating point, 67.3 deg or more
   * - R2
     - In ph1 the feedback factor rises and the load falls, so a margin found in ph2 can be
       far lower in ph1.
     - costs margin
     - pm_deg and cm_pm_deg are the worse of the ph1 and ph2 connections.
     - ota1_loop, ota2_loop
     - met: worse of both phases at every corner
   * - R3
     - With a1 = b1 = 0.5, int1 swings to about 1 Vref at +-9 mV and reaches the edges of
       the folded cascode. VCM_MID is VDD/2, not 0.60 V.
     - costs margin
     - a1 = b1 = 0.25, a2 = 0.5, b2 = 0.25, VCM_MID = VDD/2.
     - modulator (y1_peak_mv)
     - open
   * - R4
     - Fired when ph1 falls, the comparator and latch settle after ph2d at the slow corners.
     - costs margin
     - The comparator fires when ph1 rises; BS settles 10 ns before ph2d.
     - modulator (bs_lead_ns)
     - met: BS settles 79.1 ns or more before ph2d at every corner (bs_lead_ns)
   * - R5
     - A 3-sigma raw CFIA offset gives ripple that, with the signal, exceeds the output
       swing.
     - can block gain_mc
     - Large sinks, output linear over +-0.3 V, ripple and raw offset printed.
     - cfia_dc prints ripple_mv
     - ripple_mv 65.4 mV peak to peak at most over 40 samples at slow_cold (33 mV each
       way), raw offset sigma 0.63 mV (cfia_dc, extracted core, 2026-12-23); open for the
       modulator: of the make mismatch runs at +9 mV (2026-12-23, stopped after 70
       minutes), sample 1 reads +3.29 %FS at slow_hot and +2.94 %FS at slow_cold, and samples
       2 and 3 at slow_cold stopped with 'timestep too small' (note Modulator over mismatch).
       On the merged netlist of commit da1b818 (2026-12-24), eight samples at slow_hot and
       +9 mV read -0.024 to +2.762 %FS, all within 3; slow_cold and -9 mV not run
   * - R6
     - TGs at int2's input see about 0.54 V, where their on-resistance rises steeply at
       slow_cold.
     - costs margin
     - Switches sized at slow_cold, bootstrapped if a TG cannot settle int2 to 1%.
     - ota_settling (int2_sampling_pct)
     - met: TGs kept, int2 samples int1's output within 0.003% at slow_cold
   * - R7
     - If the CFIA outputs come up high, a CMFB on the second-stage load cannot leave the
       state with both outputs at VDD.
     - blocks every row where it latches
     - The CMFB sets the first stage's sink current; startup ramps bias and CFIA and
       starts the outputs from each rail.
     - startup (cm_error_mv)
     - met: six of six cases a run each at every corner, output common mode within 15.3 mV
       (row startup_cfia_common_mode)
   * - R8
     - An edge-triggered controller with TEST high through the supply ramp starts too early
       or never; TEST dropped in the step window leaves TDONE set.
     - blocks the production test
     - TEST level-sensitive through two flops, 128-clock wait after reset, TEST low or reset
       clears TDONE.
     - tb/ctrl_tb.sv, testmode
     - open
   * - R9
     - A beta multiplier's current is lowest at -40 C with high rppd, near the 5 uA floor.
     - costs margin
     - Core current at least 7 uA at every corner.
     - startup at every corner
     - met at the four corners, 7.58 uA at slow_cold, and at the four crossings, 8.47 uA
       or more (note Crossings of the corners)
   * - R10
     - A folding cascode's threshold error is divided only by about 50, so cascode
       mismatch reaches the input offset.
     - blocks offset_mc
     - Cascodes of 80 um2 or more, folding nodes of 250 kOhm or more, chopped sinks and
       loads.
     - cfia_dc over 40 samples at both slow corners; 1 mV in series with one booster gate
       and with one cascode gate, in a copy (note CFIA design notes)
     - met on the extracted core: offset sigma 5.8 uV at slow_hot and 3.2 uV at slow_cold,
       every sample within 15 uV; 1 mV at a cascode gate moves the offset by 7.8 uV at most
       (schematic core, note CFIA design notes)
   * - R11
     - With the choppers static, .noise counts full flicker noise at 200 kHz.
     - blocks noise
     - Pair devices 260 um2 or more, sinks and loads 90 um2 or more.
     - noise (vn_nv, flicker_share)
     - noise row met, 15.2 to 23.0 nV/rtHz; the 22 nV/rtHz aim at slow_hot is missed
       (23.0, flicker share 0.20)
   * - R12
     - Gain error at natural sizes is about 1.1% sigma.
     - blocks gain_mc
     - Units 2 um wide, tails 60 um2 with four repeated instances.
     - cfia_dc over 40 samples
     - gain_mc met on the extracted core, 19.822 to 20.187; split on the schematic core:
       sigma 0.26% resistors alone, 0.16 to 0.27% tails alone, 0.32 to 0.39% all (note CFIA
       design notes)
   * - R13
     - A clean CI run could exceed the time limit.
     - endangers CI
     - Polarity is a row condition, faults aim at short rows, a whole-circuit clock is held
       to 1.5 s of one core.
     - timed 64-clock run, CI wall time
     - open: the clean run of commit da1b818 took 90 minutes on 8 cores, after the core's fingers
       were merged and the modulator settled for 32 clocks; the CI run of commit 8ffbc2e
       did not end within 120 minutes. Over the 60 minutes aimed at; the model fault runs
       only with --release, because its whole-circuit run would add about 25 minutes (note
       Simulation time)
   * - R14
     - int1's sampling kick leaves a gain error at the end of ph1 that an averaged gain
       cannot see.
     - costs margin
     - CFIA closed-loop bandwidth 3 MHz with int1 as load; the sampled gain is printed.
     - cfia_dc (gain, gain_sampled)
     - open
   * - R15
     - -6 dBFS was undefined.
     - minor
     - Full scale is the modulator's, so -6 dBFS is 9 mV peak at the input.
     - model bench (sndr_db)
     - met: the model bench drives a 9 mV peak sine

Review of the first landing and of the plan change
--------------------------------------------------

The first landing was run at the typical corner and read against the plan, and the plan
change that followed (divider into the RTL, RC delays, a shorter testmux string, a banded
input bridge) was read against the whole plan. Findings continue the numbering.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 12 8

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - status
   * - R16
     - A whole-circuit clock cost 15 s of one core, so the modulator bench needed about
       80 minutes and testmode over 3 hours.
     - blocks the whole-circuit rows
     - Divider in the RTL, one retiming flop, RC delays in clkgen (388 to 82 MOS), 12 rppd
       in the testmux string, klu.
     - modulator run times (note Simulation time)
     - not met: 4.1 s a clock at tt in the timed 64-clock run with the 1 ns step, against
       a goal of 2.5 s, and 88% of that with the 4 ns cap and 339 MOS (R49); the attempts
       are recorded
   * - R17
     - Whole-circuit runs stopped with 'timestep too small' at clock edges.
     - blocks every whole-circuit row
     - The input bridge has a band. The stop was traced to ngspice retrying a rejected
       step from a solution that the OSDI models blew up; the benches keep trtol at 1,
       cap the step at 4 ns and build each tester clock edge from ten 0.1 ns pieces, so no
       step inside an edge exceeds 0.1 ns (it was a 1 ns cap until commit dd449d0).
     - modulator and testmode at every corner (note Transient stops)
     - open: rarer, but the slow_cold -9 mV modulator run stopped at 30.16 us and the
       slow_cold testmode run at 44.46 us; a 0.5 ns step moved the stop to slow_cold at
       +9 mV
   * - R18
     - The CFIA outputs sat at VDD through the ramp until the tester clock started.
     - hides R7 at power-up
     - The tester clock runs from time zero and the wrapper gives RST_N an edge at time
       zero, so the series switches are on from the ramp.
     - modulator (cfia_cm_reset_mv, row cfia_reset_common_mode)
     - met at tt, 23.8 mV against 50 mV
   * - R19
     - CFIA loop gain 35 dB at slow_hot, gain 19.60 before mismatch.
     - blocks gain_mc
     - Loop gain of 55 dB or more at every corner, read at 0 and +-0.3 V of output.
     - cfia_loop (loop_gain_db, project row cfia_loop_gain), cfia_dc
     - met at 0 V at every corner (59.2 dB or more) and at +-0.3 V except slow_hot at
       -0.3 V, 49.0 dB after three attempts (note CFIA design notes)
   * - R20
     - cfia_dc read ripple and raw offset at half their value.
     - hides R5
     - Windows start on the chopper edges that the bench sets.
     - cfia_dc, a planted 1 mV gate source in a copy (bench-check note)
     - met at tt: 0.942 mV read for 1 mV
   * - R21
     - startup dropped a case that failed and started its worst-of from passing values.
     - blocks the meaning of the startup row
     - Each case is its own run from its ramp and pull, so a case that stops or fails is
       a run that signoff counts; the bench prints nothing from a run that stops short.
     - startup at every corner and case (bench-check note)
     - met: 24 of 24 runs finish
   * - R22
     - int1's kick leaves a slow tail; closed-loop bandwidth 1.8 to 2.8 MHz.
     - costs margin in mean and model_agree
     - Bandwidth of 3 MHz or more at slow_hot.
     - cfia_dc (gain, gain_sampled)
     - open: gain_sampled 1.5% above gain at both slow corners, bandwidth 1.9 MHz at
       slow_hot
   * - R23
     - The CFIA benches used an ideal 10 uA bias.
     - costs margin
     - cfia_dc, noise and cfia_loop take IB_CFIA from the bias block.
     - those benches (bench-check note)
     - met
   * - R24
     - The .ac and .noise benches printed figures whatever their operating point.
     - costs margin
     - A wrong operating point prints no figure.
     - noise, cfia_loop, ota1_loop, ota2_loop, each once with the point moved in a copy
       (bench-check note)
     - met: no figure in each of the four
   * - R25
     - Inside its band the input bridge passes an unknown, which Verilog counts as an edge.
     - corrupts the chopper and the test counts
     - tb/digital_cosim.sv passes only 0 and 1 to the logic.
     - digital_tb (every pin change passes through an unknown), modulator
       (chop_period_clocks, row chopper_period)
     - met: 32 clocks at tt
   * - R26
     - At the planned waits testmode needed about 790 running clocks.
     - blocks the test rows by time-out
     - Waits of 32 clocks after reset and 16 before each count, about 590 clocks.
     - digital_tb, testmode
     - met: about 590 clocks, 128 and 159 to 161 counted where the run finished
   * - R27
     - In 12 instances the 1/80 ratio cannot come from a count of equal units.
     - blocks test_step
     - Lengths solved with the 35 Ohm head of each instance, Rb/2 of 552 Ohm.
     - testmux (step_mv, row test_step_level) at every corner; the same bench prints
       step_cold_mv and step_hot_mv, the corner's resistors at -40 and 105 C
     - met: 4.450 to 4.545 mV at the four corners; wcs resistors 4.489 and 4.450 mV, bcs
       4.545 and 4.498 mV at -40 and 105 C (signoff sim at each corner, 2026-12-23)
   * - R28
     - A reset held low from time zero is no edge in Icarus, so the switches were undefined
       until the first clock.
     - hides R7 at power-up
     - The wrapper reads its pins once after time zero.
     - digital_tb (rst_n low and test high from time zero), modulator
     - met

Review of the cascode booster change
------------------------------------

Gain boosting of the CFIA's folding cascodes with the boosters moved before CH_out and a
gate chopper (note CFIA design notes) changed cfia_amp beyond the plan, so it was read
against the specification and the architecture alone, in one independent reading, with
the reader's own decks of the first stage at ss and 1.08 V. The reading found no fault that
blocks a row. Its decks read the sensitivities about 1.4 times higher than the project's
benches, evenly, so its ratios were used rather than its absolute values.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 12 8

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - status
   * - R29
     - The cascodes' threshold mismatch is not chopped: it stays an offset, divided by the
       booster's loop gain (about 27 dB at slow_hot), about 1 uV sigma. CH_out's
       on-resistance mismatch is suppressed the same way.
     - minor
     - The notes say divided by the booster's gain; no change to the design.
     - 1 mV in series with one cascode gate in a copy: 2 uV at slow_hot
     - met
   * - R30
     - Sensing the folding nodes puts CH_out's drop at the cascode current (about 11 mV
       at 483 Ohm at slow_hot, up to 32 mV at slow_cold) across the cascode.
     - costs margin
     - CH_out widened from 4u to 12u.
     - cfia_loop at +-0.3 V
     - met: slow_hot at -0.3 V rose from 48.8 to 49.3 dB
   * - R31
     - The NMOS stack does not fit at slow_hot: sinks, switch and cascode need about 0.41 V
       below a second-stage gate at 0.41 V, and the low output at 0.145 V puts the second
       stage in triode.
     - misses a design target, not a row
     - None in this change; the second stage's input level would have to be set apart
       from its output device.
     - cfia_loop (project row cfia_loop_gain)
     - open: 49.0 dB at slow_hot at -0.3 V after three attempts
   * - R32
     - CH_out's on-resistance is 450 to 615 Ohm at the folding level at the slow corners,
       above the 200 Ohm budget.
     - minor once the boosters hold the nodes
     - Widened to 12u; its mismatch no longer reaches the offset (R29).
     - cfia_dc over 40 samples
     - met
   * - R33
     - No bench shows the boosters' own loops: the CFIA loop bench read 81 deg while 80u/5u
       boosters oscillated. The reader's decks gave 74 deg at slow_hot and 83 deg at
       slow_cold for 40u/2.5u boosters before CH_out, crossing near 10.5 MHz.
     - costs margin
     - A return ratio at a booster gate in both chopper states, read in a copy of
       cfia_amp with a break source at the gate (note CFIA design notes).
     - the copy's loop deck at the four corners, output at 0 and +-0.3 V
     - met: 68.9 deg or more, worst at slow_cold and -0.3 V; 27 to 33 dB at 1 kHz,
       crossing 5.4 to 23 MHz (schematic)
   * - R34
     - The booster offset becomes a 200 kHz square wave at the CFIA output, which only the
       window averages out; the wording said the CFIA removes it.
     - minor
     - Wording in the notes.
     - cfia_dc ripple_mv
     - met
   * - R35
     - CH_g adds 8 MOS, about 2 to 3% of a whole-circuit run.
     - minor
     - None needed.
     - the timed whole-circuit runs
     - met
   * - R36
     - The planned PMOS common-source second stage (note CFIA second stage, planned change)
       gives 23.7 dB of differential stage gain at slow_hot with the output at -0.3 V,
       against 22.7 dB for the NMOS common source: 1.0 dB of the 6 dB that the loop gain
       lacks. At 0 V the two stages are equal (25.8 against 25.3 dB).
     - the change misses its purpose
     - Not built. The reader's levers were an output common mode of 0.45 V (+3.0 dB, needs
       int1's input range checked) and a 96u/1u PMOS (+2.2 dB, less headroom for the PMOS
       loads); both together gave 28.9 dB.
     - the reader's two-device stage decks at five corners (kit models, 2026-12-24)
     - open: cfia_loop_gain stays at 49.0 dB at slow_hot
   * - R37
     - No NMOS sink reaches a vdsat under 0.1 V at 105 C: the planned 120u/3u reads 0.164 V
       at slow_hot, and 240u/1u and 480u/3u reach 0.140 to 0.142 V, near the 4 Ut floor. With
       the output at 0.145 V its output resistance falls to 20 kOhm against 52 kOhm at
       0.3 V, and sets the stage's gain, since the PMOS device's is 10 to 30 times higher.
     - bounds any second stage with a current-source device at the low output
     - None in the plan; the low output level, not the device, limits the gain.
     - the reader's sink size sweep at slow_hot
     - open: recorded for the loop-gain row's attempts
   * - R38
     - The kit's sg13_lv models hold for fingers of 0.15 to 10 um: a single 48u/1u finger
       reads a threshold of 0.56 V at tt against 0.355 V, and a single-finger 4:1 mirror
       gives 58 to 79 uA in place of 40 uA.
     - would corrupt a new device's bias
     - New devices take fingers of 10 um or less. The drawn core's 13 um pair fingers
       (l=1.3u) read 0.3516 V at tt against 0.3511 V at 8 um, so no jump was seen there.
     - the reader's width deck; a single-device deck of 8, 10, 13 and 16 x 13 um fingers
     - met for the existing circuit; binding on the plan
   * - R39
     - With a PMOS common source the first stage's output follows VDD: 0.535 to 0.868 V over
       the corners against 0.365 to 0.464 V now, and the PMOS loads and cascodes keep only
       0.40 V at fast_hot_lv (ff, 1.08 V, 105 C) against 0.72 V now.
     - costs the first stage's headroom
     - Recheck the first stage at fast_hot_lv and fast_cold before any such change, and
       add that crossing to the loop runs.
     - the reader's stage decks
     - open with the plan
   * - R40
     - The plan covers only the outputs-high power-up state; with a PMOS common source an
       outputs-low state (first-stage output high, PMOS off) must also recover through
       the CMFB. The CMFB sign is unchanged (both stages invert), as the plan says.
     - blocks startup if the plan is built
     - An outputs-low start in the startup bench with the change.
     - not run
     - open with the plan

Review of the third landing and of its plan change
--------------------------------------------------

The design as landed was read in one independent reading of the netlists, benches and
notes, with short runs of ota1 in unity feedback over 100 fixed-seed samples, cfia_dc and
cfia_loop at slow_hot, and the simulator's source read for the transient stops. The fixes
for R41 to R48 changed the plan (ota1 chopped, the model's agreement on the modulator
bench, the test-mode rows first in the lock, one startup case a run, an int1 offset bench,
a CPU plan for the slower machines), and that change was read once more against the
specification and the lock. Findings continue the numbering.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 12 8

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - status
   * - R41
     - ota1 is not chopped and int1 has no offset sampling, so ota1's offset (1.19 mV
       sigma at slow_hot) reaches the modulator input twice over, 120 uV at the CFIA input.
     - the mean row fails under mismatch
     - ota1 chopped by CHOP and CHOPB at its input, folding nodes, booster gates and loads.
     - int1 offset bench over 40 samples at both slow corners; `make mismatch`
     - open: for the work on ota1 chopped
   * - R42
     - gain_mc judged the averaged CFIA gain, but int1 samples the output at the end of
       ph1, where the gain is 20.131 to 20.466 over 40 samples.
     - a binding row passes on a figure the chain does not use
     - cfia_dc prints the gain at the end of ph1 as gain; int1's kick settles within ph1.
     - gain_mc over 40 samples at both slow corners
     - open: for the work on the sampled CFIA gain
   * - R43
     - cfia_loop built its return ratio from the P side alone.
     - the loop-gain row chased the wrong figure
     - Both ratios from P minus N differences.
     - cfia_loop at every corner, output at 0 and +-0.3 V
     - open: for the work on the sampled CFIA gain
   * - R44
     - Whole-circuit runs stop with 'timestep too small' about once in 2,500 clocks,
       because ngspice retries a rejected step from the rejected solve and the compiled
       PSP103 has no Newton limiting.
     - a met row can fail a landing at random
     - Rows that a stopped run voids stand in pending with a 'tool:' reason; `make
       stops` reruns the stopped cases with a 0.5 ns step; the stops of each clean run
       are counted.
     - note Transient stops
     - met as planned: the clean CI run of commit f2bb03c stopped once in 12 long runs,
       and that of commit d578f4f, with the tester clock's edges in ten pieces, in none of
       12; with the start-up fault planted, one startup run stopped (R46)
   * - R45
     - ota1's flicker noise is in band and in neither the noise row nor the model.
     - in-band noise 1.4 times the figure given
     - Chopping ota1 moves it to 200 kHz; its white noise enters the model.
     - noise bench, model_sndr
     - open: for the work on ota1 chopped
   * - R46
     - The int1 capacitor fault ran only with --release, and the start-up fault's runs
       stopped instead of failing, so two of four faults were not caught in CI.
     - two planted faults unchecked
     - The model bench lost its whole-circuit run and the int1 fault runs in every CI;
       the startup bench runs one case a run on the sparse solver, so the faulty runs finish
       and fail the row.
     - signoff's fault check in every CI
     - open: the clean CI run of commit f2bb03c caught all four faults; that of commit
       d578f4f caught three, and the start-up fault's run at fast_cold with the 1 ms ramp
       stopped, so its row was an error; the startup bench's step cap is halved for it,
       shown on `signoff sim` runs and not yet in a whole clean CI run
   * - R47
     - A clean CI run took 90 minutes on one machine and 179 on one 2.4 times slower,
       where the startup bench also passed its run limit.
     - no landing from a slower machine
     - Test-mode rows first in the lock, model_agree on the modulator bench's own runs,
       one startup case a run, fewer devices in clkgen and the buffers, 16 clocks of
       settling in the modulator bench; simulator settings measured.
     - the clean CI run (note Simulation time)
     - open: the clean CI run of commit d578f4f took 49.7 minutes on a machine about 10%
       slower than the one of commit f2bb03c's 51 minutes, about 119 minutes on one 2.4
       times slower than this one and about 109 on one 2.4 times slower than the earlier;
       the fault check took 3 minutes
   * - R48
     - ota1_loop's operating point converged only through ngspice's transient fallback.
     - can hide a wrong ota1 margin
     - Find the node and give the bench a defined operating point.
     - ota1_loop with no fallback note
     - open: for the work on ota1 chopped
   * - R49
     - testmode runs 601 clocks, so no packing of runs brings CI under 120 minutes on the
       slower machine unless a running clock costs 75% or less of today's.
     - no landing from a slower machine
     - Simulator settings and fewer devices where timing is not analog, measured on
       timed runs.
     - timed 64-clock runs before and after (note Simulation time)
     - open: a running clock costs 88% of commit aa5b146's (timed 64-clock runs of
       aa5b146 and 142cc8f: the 4 ns cap, 26 MOS fewer in ota2 and the bias block), and
       aa5b146's cost 94% of 9a5f0ee's, so about 83%; xtrtol=2 stopped one whole run in
       four and is not taken (note Simulation time). ota2's boosters and second bias
       network, which the architecture also counted against ota1's choppers, are spent
       here
   * - R50
     - Unchopped ota1 loads and cascodes leave about 19 uV sigma at the CFIA input.
     - the int1 offset row fails as planned
     - A load chopper in ota1.
     - int1 offset bench
     - open: for the work on ota1 chopped
   * - R51
     - A block deck that fails in the modulator bench would void the whole-circuit rows.
     - a binding row voided by a block bench
     - The whole-circuit figures are printed first and the block decks run only at tt and
       slow_hot.
     - the modulator bench at all four corners
     - open: signoff keeps no figure of a command that exits non-zero (probe of
       2026-12-24, note Model), so a failing block deck still voids the whole-circuit rows;
       the block decks run only at tt and slow_hot, and none has failed there
   * - R52
     - The int1 offset bench's right answer is about 0, and a +, -, +, - DAC pattern
       leaves int1's output off zero.
     - the offset row reads with a bias
     - A known unchopped input and a +, -, -, + pattern.
     - the int1 bench's known-input cases
     - open: for the work on ota1 chopped
   * - R53
     - With one startup case a run, nothing checks that the CFIA leaves the state with
       both outputs at a rail.
     - a start-up failure of the CFIA passes
     - A project row on the startup bench's CFIA output common-mode error, 50 mV.
     - startup at every corner and case (row startup_cfia_common_mode)
     - met: 15.3 mV at most (slow_cold) over 24 runs in the clean CI run of commit
       f2bb03c
   * - R54
     - RST_N low in a test phase turns the series switches on at once, with no clock all
       off, against the note Test mode.
     - a false claim
     - The claim is narrowed to changes that TEST makes.
     - ctrl's reset, read
     - met
