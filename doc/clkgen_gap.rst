Clock generator non-overlap gap
===============================

clkgen makes ph1 and ph2 from cross-coupled NOR gates, each waiting for the other side's
delayed phase to fall. The delay cells (sg13g2_dlygate4sd3_1) delay by about 0.35 ns each
in simulation at the typical corner, far less than their name suggests.

Failure and fix: a version with two delay cells in each gap chain, tried in a scratch deck
to save simulation time, left a gap of 2.1 ns between ph1 falling and ph2 rising at the
typical corner, so the 2 ns gap at fast_cold could not hold. The six-cell chains were kept.
They give a gap of 3.0 ns at the typical corner (ph1 falling to ph2 rising, and ph2 falling
to ph1 rising), with ph1d about 0.8 ns after ph1. The gap at fast_cold has not been measured.
