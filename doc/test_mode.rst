Test mode
=========

The production test runs from the TEST pin. The digital top (rtl/digital.sv) holds the
chopper divider and the test controller ctrl. TEST is level-sensitive and passes two
synchronizing flops. While TEST is high, ctrl shorts the CFIA inputs to VCM_LO, counts the
ones of BS over 256 clocks, then applies the +4.5 mV step from the testmux string and
counts again. COUNT shows the short count and then the step count, each with TDONE set.
TEST low or RST_N low returns the switches to normal mode and clears TDONE. Every change
that TEST makes passes through one clock with all switches off. RST_N low turns the series
switches on at once.

.. list-table::
   :header-rows: 1

   * - state
     - switches on
     - clocks
   * - wait after reset
     - series
     - 32
   * - break
     - none
     - 1
   * - short settle
     - short
     - 16
   * - short count
     - short
     - 256
   * - break
     - none
     - 1
   * - step settle
     - step
     - 16
   * - step count
     - step
     - 256
   * - done
     - step
     - until TEST falls

The expected counts are 128 for the short and 128 (1 + 20 x 4.5 mV / 360 mV) = 160 for the
step. The step tracks the reference, because the testmux string divides VREFP - VREFN.

Waits
-----

The waits are the shortest that the runs support, because every clock of testmode costs about
4 s of one core at tt (the timed 64-clock run in the note Simulation time).

.. list-table::
   :header-rows: 1

   * - wait
     - figure behind it
     - run
   * - 32 clocks after RST_N rises
     - The tester clock and the supply start together, RST_N rises 1 us after the supply
       ramp ends, and the CFIA output common mode is within 12.4 to 26.1 mV of 0.3 V by
       then (cfia_cm_reset_mv). The bias core runs at 7.6 uA or more 20 us after either
       ramp (startup). The 32 clocks (5 us) let the OTAs' switched-capacitor CMFB and the
       integrators leave their start-up state.
     - modulator at tt, slow_cold and slow_hot; startup at every corner
   * - 16 clocks before each count
     - At tt the CFIA output averaged over the first chopper period of each count window
       differs from its average over the last by less than 0.001 mV (short_settle_mv,
       step_settle_mv). The clean sign-off run counted 128 and 160 at tt, 128 and 159 at
       slow_hot and 128 and 161 at fast_cold; its slow_cold run stopped with 'timestep
       too small' at 44.46 us (see the note Transient stops).
     - testmode at tt; the clean sign-off run of 2026-12-23
