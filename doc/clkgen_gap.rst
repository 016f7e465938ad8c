Clock generator
===============

clkgen makes the non-overlapping phases ph1 and ph2, their delayed copies ph1d and ph2d
for bottom-plate sampling, the DAC gating and the retimed chopper clock. ph1 is high while
CLK is high. Two cross-coupled kit NOR gates turn a phase on only when the other side's
delayed pin has fallen, so the gap holds under any load on the pins. Each NOR drives the
complement pin through an inv_4 and the phase pin through a second inv_4.

The gap and the delays come from one RC on each side: the complement pin's inv_4 drives an
rppd (0.5 by 55 um, about 29 kOhm) into a cap_cmim (8 by 8 um, 97 fF), and an inv_1, the
smallest gate on the slow edge, senses it and drives the delayed pins through two inv_4.
The delayed phase pin switches last and feeds the other NOR. The gap is therefore the RC
delay plus five gate delays, so it is least at fast_cold, where both the RC and the gates
are fastest.

DP and DN are BS and BSB gated by ph2d (nand2_2 and inv_2). The divide-by-32 is in the
digital top; one sg13g2_dfrbp_1, clocked by its own inv_1 on the NOR output, retimes
CHOP_D as ph1 falls, about 77 ns from either CHOP_D edge, and drives CHOP and CHOPB from
Q_N and Q through inv_4. RST_N low holds CHOP low. CHOP moves 0.13 to 0.30 ns after ph1
falls, before ph1d falls; int1 and int2 sample as ph1 falls, so a chopper step should reach
the sample only through the parasitic capacitance of the right plates (reasoned, not
simulated).

clkgen holds 82 MOS, 2 rppd and 2 cap_cmim. The first cut held 388 MOS, of which six
dfrbp_1 flops (204) and sixteen dlygate4sd3_1 delay cells (128).

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.2 V
   * - CLK
     - input
     - master clock, 6.4 MHz
   * - RST_N
     - input
     - resets the retiming flop, CHOP low
   * - CHOP_D
     - input
     - CLK/32 from the digital top, a few ns after a CLK rise
   * - BS, BSB
     - input
     - latched comparator bit and its complement
   * - PH1, PH1B, PH2, PH2B
     - output
     - non-overlapping phases and complements
   * - PH1D, PH1DB, PH2D, PH2DB
     - output
     - delayed phases and complements
   * - DP, DPB, DN, DNB
     - output
     - DAC switch drives, BS or BSB during ph2d
   * - CHOP, CHOPB
     - output
     - chopper clock, 200 kHz

Bench
-----

The clkgen bench runs the block alone from a 1 us supply ramp through 0.2 Ohm, with CLK
through 50 Ohm with 1 ns edges from time zero, RST_N released at 1.5 us, CHOP_D changing
3 ns after a CLK rise every 16 clocks and BS toggling 5 ns after each CLK rise through
2 kOhm. Each output carries a capacitor for the switch gates it drives in place (int1,
int2, ota1, ota2, comparator, cfia_core and cfia_amp, at the gate charge of a kit switch
over a full swing at tt) and the wire loads of the parents; the bench lists each estimate.
Over the 20 clocks from 1.875 us it measures every edge at half the supply and prints:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - gap_ns
     - lesser of the two gaps, worst clock
   * - gap_ph1_ph2_ns, gap_ph2_ph1_ns
     - ph1 fall to ph2 rise, ph2 fall to ph1 rise, worst clock
   * - switch_gap_ns
     - later of a phase and its complement turning off to the earlier of the other pair turning on
   * - ph1d_delay_ns, ph2d_delay_ns
     - phase fall to delayed phase fall, least over the clocks
   * - chop_delay_ns, chop_skew_ns
     - ph1 fall to CHOP and CHOPB, largest of both edges, and CHOP to CHOPB
   * - supply_ua
     - supply current, mean over the measured clocks

It prints no figure if any measure fails, if the delayed phase has not fallen when the
other phase rises, if CHOP is not low before its first retiming edge, or if CHOP does not
follow CHOP_D at the next ph1 fall. Checked once each in a scratch copy: with the ph2
driver's input tied high, and with ph2's NOR fed by ph1 instead of ph1d, the bench printed
no gap.

Results
-------

Each row is one run of `signoff sim signoff/taimag.toml clkgen --corner CORNER` from the
project root on the schematic, ngspice 45 on one core. CPU is the transient analysis time
of the whole run, 32 clocks from time zero, on a machine shared with other runs.

.. list-table::
   :header-rows: 1

   * - corner
     - gap_ns
     - ph1 to ph2 / ph2 to ph1 (ns)
     - switch gap (ns)
     - ph1d / ph2d delay (ns)
     - chop delay (ns)
     - supply (uA)
     - CPU (s)
   * - tt
     - 2.95
     - 2.98 / 2.95
     - 2.85
     - 2.71 / 2.66
     - 0.19
     - 9.1
     - 14.4
   * - fast_cold
     - 2.22
     - 2.24 / 2.22
     - 2.16
     - 2.07 / 2.04
     - 0.13
     - 10.5
     - 14.7
   * - slow_cold
     - 4.31
     - 4.35 / 4.31
     - 4.15
     - 3.92 / 3.84
     - 0.29
     - 7.7
     - 13.2
   * - slow_hot
     - 3.92
     - 3.98 / 3.92
     - 3.76
     - 3.55 / 3.46
     - 0.30
     - 8.0
     - 13.5

int1's ph2 and DAC switches were later widened, and the bench's loads grew to 63 fF on ph2,
73 fF on ph2b, 44 fF on dp and dn, and 52 fF on dpb and dnb. The same command then read a
gap_ns of 2.94 ns at tt, 2.22 ns at fast_cold, 4.23 ns at slow_cold and 3.91 ns at slow_hot,
with no failed check. The other columns were not recorded again.

The gap at the slow corners is 3.9 to 4.3 ns rather than the 3.4 ns of the taimag
architecture (section Blocks): the five gates in the gap path slow down more from ff at
1.32 V to ss at 1.08 V than the RC does (1.5 times from the best to the worst resistor and
capacitor corner), and the RC was set to keep 10% over the 2 ns floor at fast_cold. The supply current includes charging the
bench loads.

At tt the block costs 0.45 s of CPU a clock alone (14.4 s, 9016 time points, 39668
iterations). The first cut in the same bench, run in a scratch copy with CHOP_D left
open, took 103 s (3.2 s a clock, 15236 time points, 65482 iterations).

Not run: the whole circuit with this block, the block with real switch gates as loads,
mismatch between the two RCs, and a 1 ms supply ramp.

Failures and fixes
------------------

Retiming flop clock. Clocked from the PH1B pin, every tt run stopped with 'timestep too
small', 'trouble with node vdd_chip', within 3 ns after a CLK edge, between 1.6 and
5.0 us: four runs with the clock shifted by 0, 0.13, 0.29 and 0.41 ns, one with the final
sizes, and one each with an ideal resistor or capacitor in place of the rppd or cap_cmim
or with 20 pF on the supply. The first of these decks finished with method=trap, and with
the flop's clock tied low. The flop now takes its clock from its own inv_1 on the NOR
output; the four shifted runs then finished at each of the four corners. With the flop on PH1B and the
bench load on PH1B removed, the tt run also finished, so the stop depends on the
trajectory and its cause was not found; the fix rests on these runs alone.

Gap at fast_cold. The first RC, a 46 um rppd, gave 1.92 ns at fast_cold (2.55 ns at tt,
3.77 ns at slow_cold). The rppd was lengthened to 55 um.
