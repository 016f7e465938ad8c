Design review
=============

The architecture was reviewed before any circuit was designed, by reviewers who read only
the specification, the plan and the locked limits and worked concrete cases through it. The
table keeps each finding, the fix taken into the plan, and the run or test meant to cover
it. The first cut is not finished: no bench named here has yet run on the whole set of
blocks, so every finding is still open.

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
     - open
   * - R2
     - In ph1 the feedback factor rises and the load falls, so a margin found in ph2 can be
       far lower in ph1.
     - costs margin
     - pm_deg and cm_pm_deg are the worse of the ph1 and ph2 connections.
     - ota1_loop, ota2_loop
     - open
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
     - open
   * - R5
     - A 3-sigma raw CFIA offset gives ripple that, with the signal, exceeds the output
       swing.
     - can block gain_mc
     - Large sinks, output linear over +-0.3 V, ripple and raw offset printed.
     - cfia_dc prints ripple_mv
     - open, mismatch work
   * - R6
     - TGs at int2's input see about 0.54 V, where their on-resistance rises steeply at
       slow_cold.
     - costs margin
     - Switches sized at slow_cold, bootstrapped if a TG cannot settle int2 to 1%.
     - none yet
     - open, corner work
   * - R7
     - If the CFIA outputs come up high, a CMFB on the second-stage load cannot leave the
       state with both outputs at VDD.
     - blocks every row where it latches
     - The CMFB sets the first stage's sink current; startup ramps bias and CFIA and
       starts the outputs from each rail.
     - startup (cm_error_mv)
     - open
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
     - open, corner work
   * - R10
     - A folding cascode's threshold error is divided only by about 50, so cascode
       mismatch reaches the input offset.
     - blocks offset_mc
     - Cascodes of 80 um2 or more, folding nodes of 250 kOhm or more, chopped sinks and
       loads.
     - none yet
     - open, mismatch work
   * - R11
     - With the choppers static, .noise counts full flicker noise at 200 kHz.
     - blocks noise
     - Pair devices 260 um2 or more, sinks and loads 90 um2 or more.
     - noise
     - open, corner work
   * - R12
     - Gain error at natural sizes is about 1.1% sigma.
     - blocks gain_mc
     - Units 2 um wide, tails 60 um2 with four repeated instances.
     - none yet
     - open, mismatch work
   * - R13
     - A clean CI run could exceed the time limit.
     - endangers CI
     - Polarity is a row condition, faults aim at short rows, a whole-circuit clock is held
       to 1.5 s of one core.
     - timed 64-clock run, CI wall time
     - open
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
     - model bench, not built
     - open, model work
