Simulation time
===============

The whole-circuit benches are long transients, so the cost of a clock period decides
whether a clean sign-off run fits its time. The figures below come from scratch decks
run with ngspice 45 on one core at the typical corner. Those decks are not part of the
project, and the timed 64-clock run of the whole circuit has not been made yet.

.. list-table::
   :header-rows: 1

   * - run
     - clocks
     - options
     - CPU time
   * - clkgen alone, 1 ns edges
     - 17
     - method=gear reltol=1e-4
     - 40 s
   * - clkgen alone, 1 ns edges
     - 17
     - method=trap reltol=1e-4
     - 28 s
   * - clkgen alone, 1 ns edges
     - 17
     - method=gear, default reltol
     - 17.5 s
   * - int1, int2, comparator and clkgen, behavioural stand-ins for both OTAs
     - 140
     - method=gear reltol=1e-4, 0.5 ns maximum step
     - 20 min

Device evaluation takes over 90% of the analysis time (matrix load 37 s of 40 s in the
first run), and the PSP model is evaluated for every device at every iteration. The
standard cells of clkgen alone (about 370 devices, of which the six dfrbp flip-flops hold
204) cost about 1 s a clock at the default reltol, which is most of the 1.5 s a clock
that the plan allows for the whole circuit.

Failure and fix: the first configuration set reltol=1e-4 for every run, which more than
doubled the iterations of the clock generator. The configuration now sets method=gear
alone. Whether the default reltol keeps the bitstream mean within its limit is still to be
shown by the modulator bench.
