# taimag

taimag is a readout IP on IHP SG13G2 for the TMR current sensor of a motor-control chip.
A chopped current-feedback instrumentation amplifier (CFIA, gain 20) reads the sensor
bridge, and a second-order single-bit switched-capacitor delta-sigma modulator turns its
output into a bitstream at 6.4 MHz (OSR 128 over a 25 kHz band). A beta-multiplier bias,
a clock generator built from kit standard cells and a production test mode with a
SystemVerilog controller complete the IP. It runs from one 1.2 V supply (1.08 to 1.32 V)
from -40 to 105 C. Every block is hand-written SPICE with sg13_lv MOS, rppd and cap_cmim.

```
 bridge    testmux        cfia (gain 20, chopped at 200 kHz)        modulator
 INP ---[series]---+--CH_in--Gm_in--CH_out--folded cascode--+--> int1 (ota1) --> int2 (ota2) --> StrongARM --> BS
 INN ---[series]---+   ^                                    |     ^ DAC          ^ DAC
     short, step --+   +--CH_fb--Gm_fb <-- R2 R1 R2 rppd <---+     VREFP, VREFN (bench reference)
 bias: beta multiplier with start-up --> every block, VCM_MID divider
 clkgen (kit cells, RC delays): CLK --> ph1, ph1d, ph2, ph2d, DAC enables; CHOP_D retimed on ph1's fall --> CHOP
 digital (SystemVerilog): chop_divider, CLK/32 --> CHOP_D
                          ctrl, TEST --> short, then step; counts ones of BS over 256 clocks --> COUNT, TDONE
```

## Results

The figures are from the schematic (the drawn CFIA core is not yet simulated here), from
one clean sign-off run: `.ci/run` on a clean clone, which ends in
`signoff run signoff/taimag.toml`, on 2026-12-23. Rows not met, and every part still to be built, are listed in signoff/pending
with their reasons. 'stopped' marks a run that ended with 'timestep too small' before its
stop time (see the note Transient stops); the rows that it feeds are pending.

| row | limit | tt | slow_cold | slow_hot | fast_cold | bench |
|---|---|---|---|---|---|---|
| mean_typ, mean: error at +9 / -9 mV (%FS) | 2 at tt, 3 | -0.024 / +0.012 | +0.339 / stopped | -0.533 / +0.509 | -0.036 / +0.061 | modulator |
| power (mW) | 1.1 at tt | 0.714 | | | | modulator |
| noise (nV/rtHz, estimate from .noise) | 30 | 18.8 | 18.1 | 23.1 | 15.2 | noise |
| cfia_pm / cfia_cm_pm (deg) | 55 | 82.4 / 66.2 | 83.3 / 68.3 | 83.4 / 64.1 | 81.5 / 66.3 | cfia_loop |
| ota1_pm / ota1_cm_pm (deg) | 60 | 75.4 / 80.0 | 74.1 / 81.6 | 75.2 / 79.8 | 74.4 / 80.3 | ota1_loop |
| ota2_pm / ota2_cm_pm (deg) | 60 | 71.9 / 82.2 | 70.3 / 83.7 | 72.9 / 82.6 | 70.6 / 82.3 | ota2_loop |
| startup, core current (uA) | 5 | 12.3 | 7.6 | 13.3 | 11.5 | startup |
| test_short / test_step (ones in 256) | 128 / 160, +-5 | 128 / 160 | stopped | 128 / 159 | 128 / 161 | testmode |
| offset_mc (uV, 40 samples) | 60 | | 1 of 40 outside | 6 of 40 outside, worst -88.8 | | cfia_dc |
| gain_mc (V/V, 40 samples) | 19.6 to 20.4 | | met | 27 of 40 outside, worst 19.418 | | cfia_dc |

The project's own rows, which guard findings of the design review:

| row | limit | tt | slow_cold | slow_hot | fast_cold | bench |
|---|---|---|---|---|---|---|
| clock_gap (ns) | 2 | 2.95 | 4.31 | 3.92 | 2.22 | clkgen |
| test_step_level (mV) | 4.365 to 4.635 | 4.495 | 4.489 | 4.450 | 4.545 | testmux |
| chopper_period (clocks) | 32 | 32.0 | 32.0 / stopped | 32.0 | 32.0 | modulator |
| cfia_reset_common_mode (mV) | 50 | 23.8 | 26.1 / stopped | 12.8 | 28.9 | modulator |

A whole-circuit clock costs about 4.1 s of one core at tt (the timed 64-clock run in the
note Simulation time), and the clean run took 68 minutes of wall time on 8 cores. The
model, the logic's sign-off benches and flow and the planted faults in circuits and logic are
not built. The drawn CFIA core passes DRC and LVS in its own configuration, but the rows
above do not yet simulate its extracted netlist.

## Use

| command | what it does |
|---|---|
| `make sim` | the whole circuit at the typical corner, at +9 and -9 mV, printing both bitstream means |
| `make layout` | the drawn CFIA core, build/layout/cfia_core.gds, from the layout script (see the note Drawn CFIA core) |
| `make test` | pytest on the measurement code and `make layout`, then `signoff run` on signoff/cfia_core.toml and signoff/taimag.toml |
| `make logic` | the digital top's self-checking Icarus testbench (divider and controller) |

Each target sets up what it needs: a Python virtual environment in build/ with the
packages in python/requirements.txt, the digital top compiled for ngspice's d_cosim
(build/digital.vvp, through the simulation-only wrapper in tb/), and a
check that ngspice, Icarus Verilog, KLayout, patch and signoff are on PATH.

The project needs `signoff`, the sign-off command installed on the design machines, which
runs every bench at the specification's corners and holds each figure to its limit. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is listed in signoff/pending with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| circuit/ | one block a file; leaves are sign-off cells, cfia, modulator and taimag are parents |
| benches/ | ngspice decks, one a bench |
| layout/ | the klayout.db script that draws cfia_core, and its plot |
| rtl/, tb/ | the digital top (chopper divider and test controller), its d_cosim wrapper and its testbench |
| python/taimag/ | the triangular-weighted bitstream mean |
| signoff/ | configuration, the copy of the locked limits, pending items |
| tests/ | pytest cases, planted faults in tests/faults/ |
| doc/ | design review, design notes, run times |
