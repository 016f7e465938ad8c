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
digital top; a hand-written master-slave flop retimes CHOP_D as ph1 falls, about 77 ns
from either CHOP_D edge, and drives CHOP and CHOPB from its slave node and the slave's
inverter through inv_4. Its clock is an inv_1 on the ph1 NOR output, and the NOR output
itself is the other clock phase, one inverter earlier. Each latch is a transmission gate
into a clocked keeper, so the flop is static. The master's output stage is a NAND with
RST_N; the NAND's pull-down and the slave keeper's pull-down share one reset foot, and a
PMOS on RST_N pulls the slave node high, so RST_N low holds CHOP low and CHOPB high with
the clock running, the same phase as the kit's dfrbp_1 that the flop replaces. For one
inverter delay at each edge both latches pass through one device type; CHOP_D is steady
for 77 ns either side, so nothing races through. CHOP and CHOPB cross half the supply
0.09 to 0.33 ns after ph1 falls, long before ph1d falls; int1 and int2 sample as ph1
falls, so a chopper step should reach the sample only through the parasitic capacitance
of the right plates (reasoned, not simulated).

clkgen holds 67 MOS, 2 rppd and 2 cap_cmim. The flop is 19 hand-written MOS where the
dfrbp_1 was 34, both behind the same inv_1 clock (82 MOS in all before). The first cut held
388 MOS, of which six dfrbp_1 flops (204) and sixteen dlygate4sd3_1 delay cells (128).

The test switch drives and the bitstream pin are in the taimag netlist, not in clkgen.
Each of SER, SHORT and STEP is an inverter pair: the first inverter drives the complement
pin and the second inverter's gate, the second drives the true pin. SER takes inv_2 for its
40 um of series NMOS gates and 16 um of PMOS gates; SHORT and STEP take inv_1 for two 2 um
gates each. BS is one inv_4 from BITB, so BS follows BIT into the 1 pF pin. They hold
14 MOS where the kit buffers, buf_2 and inv_2 for each switch and buf_4 for BS, held 22.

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
through 50 Ohm with 1 ns edges from time zero, RST_N released at 1.5 us and pulsed low for
30 ns at 3.145 us while CHOP is high, CHOP_D high for two clocks while RST_N is low, then
rising 3 ns after a CLK rise at 1.878 us and falling 16 clocks later, and BS toggling 5 ns
after each CLK rise through 2 kOhm. SER_D, SHORT_D and STEP_D rise 1 ns after CLK rises, at
clocks 14, 16 and 18, and fall eight clocks later, into the taimag drivers on their own
supply branch; these drive the testmux switches with the taimag wire loads, and the BS
driver drives 1 pF. Each output carries a capacitor for the switch gates it drives in place (int1,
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
   * - chop_after_ph1_ns
     - ph1 fall to CHOP and CHOPB at half the supply, least of both edges
   * - chop_before_ph2_ns
     - CHOP and CHOPB at 10% or 90% of the supply to ph2's rise, least of both edges
   * - chop_crossing_low_pct, chop_crossing_high_pct
     - CHOP where it crosses CHOPB, in % of the supply, least and most of both edges
   * - chop_reset_ns
     - RST_N fall to CHOP fall during the reset pulse
   * - test_edge_ns, bs_edge_ns
     - 10% to 90% rise or fall of SER, SHORT, STEP and their complements, and of BS, slowest
   * - supply_ua, driver_ua
     - supply current of clkgen and of the drivers, mean over the measured clocks

It prints no figure if any measure fails, if the delayed phase has not fallen when the
other phase rises, if CHOP is not below 10% (CHOPB above 90%) of the supply while RST_N
holds it with CHOP_D high, if CHOP does not follow CHOP_D at the next ph1 fall, if CHOP or
CHOPB moves between a CHOP_D edge and 1 ns before its retiming edge, if the reset pulse
does not pull CHOP low within 5 ns or CHOP does not rise again within 5 ns of the next
retiming edge, or if a driver output has the wrong level with its input high or low. Checked
once each in a scratch copy with the kit flop and the earlier bench: with the ph2 driver's
input tied high, and with ph2's NOR fed by ph1 instead of ph1d, the bench printed no gap.
The checks of the flop and the drivers were not tried on faults.

Results
-------

Each row is one run of `signoff sim signoff/taimag.toml clkgen --corner CORNER` from the
project root on the schematic at commit 3dd0bb1, 2026-12-24, ngspice 45 on one core, two
runs at a time. CPU is the transient analysis time of the whole run, 32 clocks from time
zero, on a machine shared with other runs. No check failed at any corner.

.. list-table::
   :header-rows: 1

   * - corner
     - gap_ns
     - ph1 to ph2 / ph2 to ph1 (ns)
     - switch gap (ns)
     - ph1d / ph2d delay (ns)
     - clkgen / drivers supply (uA)
     - CPU (s)
   * - tt
     - 2.96
     - 2.99 / 2.96
     - 2.86
     - 2.71 / 2.65
     - 9.4 / 4.1
     - 20.8
   * - fast_cold
     - 2.21
     - 2.27 / 2.21
     - 2.15
     - 2.09 / 2.01
     - 10.9 / 4.5
     - 26.8
   * - slow_cold
     - 4.26
     - 4.38 / 4.26
     - 4.10
     - 3.93 / 3.77
     - 8.1 / 3.9
     - 21.2
   * - slow_hot
     - 3.91
     - 4.01 / 3.91
     - 3.75
     - 3.57 / 3.43
     - 8.3 / 3.9
     - 20.0

The chopper and the drivers in the same runs, times in ns:

.. list-table::
   :header-rows: 1

   * - corner
     - chop delay
     - after ph1 fall
     - settled before ph2 rise
     - skew
     - crossing (%)
     - reset
     - test edge
     - BS edge
   * - tt
     - 0.20
     - 0.12
     - 2.64
     - 0.05
     - 41 to 59
     - 0.54
     - 0.39
     - 1.56
   * - fast_cold
     - 0.13
     - 0.09
     - 2.07
     - 0.04
     - 38 to 58
     - 0.39
     - 0.32
     - 1.09
   * - slow_cold
     - 0.33
     - 0.19
     - 3.86
     - 0.08
     - 40 to 59
     - 0.78
     - 0.40
     - 2.26
   * - slow_hot
     - 0.32
     - 0.19
     - 3.48
     - 0.08
     - 41 to 58
     - 0.74
     - 0.45
     - 2.32

With the flop's second clock phase from an inverter of its own (two MOS more), at commit
79e6948 and in the same bench, gap_ns read 2.94 ns at tt, 2.22 ns at fast_cold, 4.23 ns at
slow_cold and 3.92 ns at slow_hot, and the chop delay 0.17 to 0.40 ns; taking that phase
from the NOR output moved the gap by 0.01 to 0.03 ns. The kit's dfrbp_1 read a chop delay
of 0.13 to 0.30 ns in the earlier bench.

The gap at the slow corners is 3.9 to 4.3 ns rather than the 3.4 ns of the taimag
architecture (section Blocks): the five gates in the gap path slow down more from ff at
1.32 V to ss at 1.08 V than the RC does (1.5 times from the best to the worst resistor and
capacitor corner), and the RC was set to keep 10% over the 2 ns floor at fast_cold. The
supply currents include charging the bench loads.

The bench now also holds the testmux and the drivers, so its CPU time is not comparable
with the 14.4 s at tt of the block alone with the kit flop (0.45 s a clock, 9016 time
points). The first cut in that earlier bench, run in a scratch copy with CHOP_D left open,
took 103 s (3.2 s a clock, 15236 time points, 65482 iterations).

Not run: the whole circuit with the new flop and drivers (modulator and testmode benches),
clkgen's outputs with real switch gates as loads, mismatch between the two RCs, and a 1 ms
supply ramp.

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
