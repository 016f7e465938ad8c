Transient stops
===============

The whole-circuit benches stopped with 'timestep too small' a fraction of a nanosecond
after a clock edge, with the time step falling to 2.5e-21 s at one time point. This note
keeps what was traced and the fix that the benches carry.

Cause
-----

A large time step across a clock edge converges, but is rejected for its truncation error:
its solution lies about 0.4 ns further along the edge, with the clock input, the non-overlap
NOR outputs and the retiming clock already swung from rail to rail. ngspice retries the
shorter step starting Newton from that rejected solution, not from the last accepted
point. The kit's PSP103 and r3_cmc models are compiled OSDI devices without Newton voltage
limiting, so the first retry sent every MOS node to 1e14 V or more, and two devices
returned NaN currents. ngspice does not restore the accepted solution after a failed step,
so every later retry starts from the blown-up values and fails at every step size.

The node that ngspice names ('vdd_chip', 'bridge_p') is only the first node in its order
that is not held by a source. The rppd 'voltage is greater than vmax' and 'singular
matrix' warnings before a stop are consequences of the same iteration.

Runs that show it
-----------------

The runs used a copy of the modulator deck at tt with every logic signal replaced by a
fixed source, so no XSPICE device was present; it stopped at 2.03155 us, 0.3 ns into a
falling clock edge, like the deck with the digital top. A Python driver over libngspice
that stepped in when ngspice rejected a step showed the blow-up in the retry, and changing
only the first retry step (to 0.1, 0.2 or 0.3 ns) carried the run past the edge to 3 us.

.. list-table::
   :header-rows: 1

   * - change to the deck
     - result
   * - none (klu, gear, trtol 7)
     - stop at 2.03155 us
   * - sparse solver in place of klu
     - stop at 2.03155 us
   * - rshunt=1e12, itl4=200, gmin=1e-10 or delmin=3e-11
     - stop at 2.03155 us
   * - cshunt=1e-17
     - stop at 1.01861 us
   * - reset held low, so the retiming flop never clocks
     - stop at 2.42485 us
   * - 0.2 Ohm supply resistor shorted
     - stop at 1.40676 us
   * - 1 pF on the clock pin, with or without 100 pF on the supply
     - stop at 3.83 us, or 1.64 us
   * - method=trap
     - stop at 1.02 us
   * - maximum step 0.2 ns, with and without reset held low
     - reached 10 us
   * - maximum step 0.3 ns
     - reached 10 us

Settings
--------

The whole-circuit benches capped the step at 1 ns and kept trtol at 1, the value that
ngspice sets whenever an XSPICE device is present, until they took a 4 ns cap (note
Simulation time, section Maximum step between edges). That made the stop rarer than the settings
before it but does not remove it: in the clean sign-off run, seven of the eight modulator
runs finished and slow_cold at -9 mV stopped at 30.16 us, 0.5 ns into a falling clock edge,
and the slow_cold testmode run stopped at 44.46 us. The runs that led to these settings,
each of the modulator bench:

.. list-table::
   :header-rows: 1

   * - trtol and maximum step
     - result
   * - xtrtol=7, 2 ns
     - stopped at tt within 3 us, both polarities
   * - xtrtol=7, 0.5 ns
     - stopped at tt at 9.1 and 1.8 us
   * - xtrtol=7, 0.3 ns
     - finished at tt; stopped at fast_cold at 5.8 and 5.5 us
   * - xtrtol=7, 0.2 ns
     - stopped at fast_cold at 4.2 and 18.0 us
   * - trtol 1, 2 ns
     - finished at tt, slow_cold and slow_hot; stopped at fast_cold at 50.5 and 33.0 us
   * - trtol 1, 1 ns
     - finished at fast_cold; in the clean sign-off run, finished at every corner and
       polarity but slow_cold at -9 mV, which stopped at 30.16 us
   * - trtol 1, 0.5 ns
     - finished at fast_cold; in a run of the whole specification on 2026-12-23, slow_cold
       at +9 mV stopped at 29.53 us, 0.45 ns after a falling clock edge, where the 1 ns
       step had finished, and slow_hot at -9 mV finished (the run was stopped there)
   * - trtol 1, 4 ns
     - finished at tt and slow_cold at both polarities on a copy of commit d9d9099, the
       slow_cold run at -9 mV among them, which stopped at 34.2192 us with 1 ns

A shorter step moves the stop to another run rather than removing it, because rejected
steps are common everywhere, not only at the clock edges. Over the first 36.8 clocks of the
modulator bench (`rusage all`, polarity -1, 1 ns step), ngspice rejected 4969 of 21172 time
points at slow_cold and 5128 of 21772 at tt, about 135 a clock. A grid of breakpoints
every 0.1 ns through the 1.5 ns after each tester clock edge left 4513 rejected at
slow_cold, and reltol=1e-4 doubled them (9054 and 9780) and the time. Every rejection
restarts Newton from the rejected solution, and the clean sign-off run stopped twice in
about 5000 running clocks (eight modulator runs of 333 clocks, four testmode runs of 588), so the stop is a rare outcome of a common event and no step
setting tried makes it go away.

A run that retries its transient after a stop is not a fix either: the sign-off voids any
run whose ngspice log holds an error, and a retried run would still hold the first one.

The stop is a property of the simulator and the compiled models, not of a device or node of
the design, so no circuit was changed for it. The log of the stopped 0.5 ns run holds six
'singular matrix' warnings at xchip.xcfia.fbp, with no time on them; they were not traced.
A fix that removes the stop has to restart a rejected step from the last accepted
solution, or give the compiled models Newton voltage limiting; both lie in the simulator
and the model compilation (the kit's PSP103 Verilog-A source calls no $limit). Until then the rows that a
stopped run voids stay pending with this reason.

With the drawn core
-------------------

Once the benches simulated the extracted cfia_core (104 MOS and 489 capacitors in place
of the schematic), the stops moved again. In the runs of 2026-12-23 at commit 579162d
(`signoff sim signoff/taimag.toml modulator --corner CORNER --at polarity=P` and the same
for testmode, one run a core), all eight modulator runs ended at their stop time, and the
slow_cold testmode run stopped at 25.0004 us, 0.4 ns after a clock edge, like the stops
above. The three other testmode runs finished. test_short and test_step stay pending at
slow_cold with this reason.

With the merged core
--------------------

Merging the drawn core's parallel fingers and cfia_amp's parallel units (note Simulation
time) leaves the circuit's equations as they were, but not the rounding of their sums, so
every run took another path through its clock edges. In the clean CI run of commit da1b818
on 2026-12-24, seven of the eight modulator runs ended at their stop time, and slow_cold at
-9 mV stopped at 38.5942 us, 0.45 ns after a falling clock edge. The slow_cold testmode run
now stops at 61.0942 us, also 0.45 ns after a falling edge, in the step window after the
short count; the three other testmode runs finished. The rows that the two runs feed at
slow_cold (mean, chopper_period, cfia_reset_common_mode, test_short and test_step) are
pending with this reason.

The planted start-up fault also stopped. With the injector on the wrong node the bias
core stays off, and in the same CI run the faulty copy's startup runs at tt and fast_cold
stopped at the end of the 1 us supply ramp (trouble named at bridge_p), while slow_cold
finished with 4e-5 uA and failed the row. signoff counts a run that stops as an error, not
as a failed row, so the fault was not counted as caught and stood in signoff/pending as a
listed miss. With Magic's netlist of the core (clean run of commit abb3053) the same fault
was caught. Those stops were the KLU solver's: with the startup bench on sparse 1.3 and
one case a run, all 24 faulty runs finish, and the startup row fails at tt, slow_cold and
fast_cold (Bench checks, Start-up cases one a run).

Repeated time point
-------------------

The tt run at +9 mV finished, but the bitstream reader refused its record: two rows at
24.53225 us, at a chopper edge, printed the same time with
slightly different node voltages. Either the two points lie closer than the 1 fs that the
record's 11 digits resolve, or ngspice accepted two points at one time; which of the two
was not traced. The modulator bench now writes the record with 16 digits, and the reader keeps the
later of two rows at one time and still refuses a time that goes back (tests
test_repeated_time_keeps_later_point and test_time_going_back). The record of that run,
read again with the changed reader, gives a mean of 0.50460, +0.460 %FS.

With the hand-written flop
--------------------------

The hand-written retiming flop and the inverter drivers (note Clock generator) changed the
circuit again, and with it every run's path through its clock edges. In the whole-circuit
runs of commit aa5b146 on 2026-12-24 (`signoff sim signoff/taimag.toml modulator --corner
tt,slow_cold,slow_hot,fast_cold`, both polarities, and the same for testmode, eight or
nine runs at a time on eight cores), the slow_cold modulator run at -9 mV stopped at
34.2192 us, 0.45 ns after a falling clock edge, and the eleven other runs finished, the
four testmode runs among them: test_short and test_step are met at every corner (127 to
128 and 160 to 161 ones). The rows that the stopped run feeds at slow_cold (mean,
chopper_period and cfia_reset_common_mode) stand in signoff/pending with 'tool:' reasons.

Edges in pieces
---------------

The circuit with the merged OTAs (note Simulation time, section Fewer OTA devices) and the
4 ns cap stopped at tt and -9 mV at 6.2503 us, 0.25 ns into a falling edge of the tester
clock, in the timed 64-clock run and again alone: ngspice entered the edge at 50 ps, grew
the step towards 0.4 ns while the clock inverter and the non-overlap gates switched inside
the 1 ns edge, and the retry of the rejected long step blew up as in section Cause. The
whole-circuit benches now build the tester clock from ten PULSE sources in series, each a
tenth of VDD with 0.1 ns edges one after the other, so the clock is the same 1 ns ramp but
has a breakpoint every 0.1 ns along each edge. No step inside an edge can then be longer
than 0.1 ns, the retry steps that section Runs that show it found to carry a run through.
The same deck, 40 clocks after reset, ran past 6.2503 us at the same iterations a clock
(note Simulation time, section Tester clock edges in pieces). A PWL source repeated every
period drew the same waveform first, but its repeat spiked the clock at a period boundary
and was dropped.

Rerun with another step
-----------------------

`make stops` finds each run of the last `signoff run` whose log says that the transient
stopped, and runs it again with `signoff sim` at the same corner and parameters in a copy
of the project whose whole-circuit decks cap the step at 0.5 ns (STOP_STEP) in place of
their own cap. It refuses a stopped mismatch sample, since `signoff sim` draws samples by
count and cannot rerun one alone. The stopped run above, rerun so on the run folder of the runs of commit aa5b146
(`python -m taimag.stops` on that spec folder, 2026-12-24, beside eight other runs):

.. list-table::
   :header-rows: 1

   * - run
     - stop at 1 ns
     - with 0.5 ns
     - figures
   * - modulator, slow_cold, -9 mV
     - 34.2192 us
     - finished, 1553.5 s of transient analysis
     - mean -0.557 %FS, chopper period 32.0 clocks, CFIA reset common mode 42.6 mV,
       power 0.380 mW

Stop counts
-----------

A long run is a whole-circuit run: the modulator bench (both polarities at four corners),
testmode (four corners) and, until commit 9726567, the model bench's two runs at +9 mV.
Every run in the table used klu, gear and trtol 1 (which XSPICE sets), and a 1 ns maximum
step unless the circuit column names another.

.. list-table::
   :header-rows: 1

   * - run
     - circuit
     - long runs stopped / made
     - stops
   * - clean CI run of commit da1b818, 2026-12-24
     - 388 MOS, 32 clocks of settling
     - 2 / 14
     - modulator slow_cold -9 mV at 38.5942 us; testmode slow_cold at 61.0942 us
   * - whole-circuit runs of commit aa5b146, 2026-12-24
     - 365 MOS, 16 clocks of settling
     - 1 / 12
     - modulator slow_cold -9 mV at 34.2192 us
   * - clean CI run of commit f2bb03c, 2026-12-24
     - 365 MOS, 16 clocks of settling
     - 1 / 12
     - modulator slow_cold -9 mV at 34.2192 us, as in the runs of commit aa5b146
   * - modulator at tt and slow_cold on a copy of commit d9d9099 with the 4 ns cap,
       2026-12-24
     - 365 MOS, 4 ns maximum step
     - 0 / 4
     - none
   * - clean CI run of commit d578f4f, 2026-12-24
     - 339 MOS, 4 ns maximum step, tester clock edges in ten pieces
     - 0 / 12
     - none; with the start-up fault planted, one startup run stopped (note Simulation
       time, section Clean run with the merged OTAs)

The clean CI run stopped where the runs of the same circuit before it had stopped, at the
same time point, as the note on repeatable runs says. The model bench's runs and the
planted faults' runs are short and are not counted; none of them stopped.
