# taimag

taimag is a readout IP on IHP SG13G2 for the TMR current sensor of a motor-control chip.
A chopped current-feedback instrumentation amplifier (CFIA, gain 20) reads the sensor
bridge, and a second-order single-bit switched-capacitor delta-sigma modulator turns its
output into a bitstream at 6.4 MHz (OSR 128 over a 25 kHz band). A beta-multiplier bias,
a clock generator of kit standard cells with a hand-written retiming flop and a production
test mode with a SystemVerilog controller complete the IP. It runs from one 1.2 V supply (1.08 to 1.32 V)
from -40 to 105 C. Every block is hand-written SPICE with sg13_lv MOS, rppd and cap_cmim.

```
 bridge    testmux        cfia (gain 20, chopped at 200 kHz)        modulator
 INP ---[series]---+--CH_in--Gm_in--CH_out--folded cascode--+--> int1 (ota1) --> int2 (ota2) --> StrongARM --> BS
 INN ---[series]---+   ^                                    |     ^ DAC          ^ DAC
     short, step --+   +--CH_fb--Gm_fb <-- R2 R1 R2 rppd <---+     VREFP, VREFN (bench reference)
 bias: beta multiplier with start-up --> every block, VCM_MID divider
 clkgen (kit cells, RC delays, own flop): CLK --> ph1, ph1d, ph2, ph2d, DAC enables; CHOP_D retimed on ph1's fall --> CHOP
 digital (SystemVerilog): chop_divider, CLK/32 --> CHOP_D
                          ctrl, TEST --> short, then step; counts ones of BS over 256 clocks --> COUNT, TDONE
```

## Results

The figures are from the clean CI run of commit d578f4f on 2026-12-24 (`.ci/run` on a
clean clone with an empty HOME, 8 cores), with the drawn CFIA core extracted and its
parallel fingers merged in every bench that holds it. Rows not met, and every part still to
be built, are listed in signoff/pending with their reasons. 'stopped' marks a run that
ended with 'timestep too small' before its stop time; the rows that it feeds are pending.

| row | limit | tt | slow_cold | slow_hot | fast_cold | bench |
|---|---|---|---|---|---|---|
| mean_typ, mean: error at +9 / -9 mV (%FS) | 2 at tt, 3 | +0.436 / -0.424 | +0.569 / -0.545 | +0.630 / -0.630 | +0.279 / -0.291 | modulator |
| power (mW) | 1.1 at tt | 0.682 | | | | modulator |
| noise (nV/rtHz, estimate from .noise) | 30 | 18.7 | 18.2 | 23.0 | 15.2 | noise |
| cfia_pm / cfia_cm_pm (deg) | 55 | 80.7 / 67.0 | 81.9 / 69.1 | 81.1 / 64.7 | 77.8 / 64.6 | cfia_loop |
| ota1_pm / ota1_cm_pm (deg) | 60 | 78.5 / 86.1 | 76.6 / 84.6 | 79.1 / 85.5 | 77.6 / 87.0 | ota1_loop |
| ota2_pm / ota2_cm_pm (deg) | 60 | 69.4 / 76.3 | 70.6 / 73.8 | 70.0 / 75.6 | 68.9 / 77.0 | ota2_loop |
| startup, core current (uA) | 5 | 12.3 | 7.6 | 13.3 | 11.5 | startup |
| test_short / test_step (ones in 256) | 128 / 160, +-5 | 128 / 159 | 128 / 160 | 129 / 160 | 129 / 160 | testmode |
| offset_mc (uV, 40 samples) | 60 | | -12.4 to 10.0 | -19.7 to 13.4 | | cfia_dc |
| gain_mc (V/V, 40 samples) | 19.6 to 20.4 | | 19.843 to 20.186 | 19.831 to 20.109 | | cfia_dc |

The project's own rows, which guard findings of the design review and the architecture's
budgets:

| row | limit | tt | slow_cold | slow_hot | fast_cold | bench |
|---|---|---|---|---|---|---|
| clock_gap (ns) | 2 | 2.96 | 4.26 | 3.91 | 2.21 | clkgen |
| chopper_after_ph1 / chopper_before_ph2 (ns) | 0 / 0 | 0.121 / 2.64 | 0.189 / 3.86 | 0.189 / 3.48 | 0.087 / 2.07 | clkgen |
| test_switch_edge / bitstream_edge (ns) | 5 / 10 | 0.39 / 1.56 | 0.40 / 2.26 | 0.45 / 2.32 | 0.32 / 1.09 | clkgen |
| test_step_level (mV) | 4.365 to 4.635 | 4.495 | 4.489 | 4.450 | 4.545 | testmux |
| chopper_period (clocks) | 32 | 32.0 | 32.0 | 32.0 | 32.0 | modulator |
| cfia_reset_common_mode (mV, worse polarity) | 50 | 39.7 | 56.4, not met (pending) | 39.1 | 42.4 | modulator |
| startup_cfia_common_mode (mV, six cases) | 50 | 11.5 | 15.3 | 7.8 | 14.6 | startup |
| cfia_loop_gain (dB) | 55 | 57.2 | 61.5 | 49.0 | 56.3 | cfia_loop |
| ota1_dc_gain / ota2_dc_gain (dB) | 66 / 50 | 71.6 / 56.0 | 73.0 / 57.0 | 67.0 / 51.3 | 74.2 / 58.5 | ota1_loop, ota2_loop |
| ota1_settling / ota2_settling / int2_sampling (%) | 0.1 / 1 / 1 | | 0.047 / 0.014 / 0.005 | | | ota_settling |

The model, the logic and its flow, from the same run:

| row | limit | tt | slow_hot | bench |
|---|---|---|---|---|
| model_sndr (dB, -6 dBFS in 25 kHz; stretch 58) | 53 | 64.63 (judged at slow_hot only; `signoff sim` at tt) | 63.32 | model |
| model_agree (%FS, model minus transistors at +9 / -9 mV) | +-1 | +0.036 / -0.061 | +0.097 / -0.109 | modulator |
| logic_bench, logic_reset (failures, unknown outputs) | 0, 0 | 0, 0 | | logic_bench |
| flow_route, flow_derate | 0, 5 % | 0, 5 % | | logic_flow |
| flow setup / hold slack, slow and fast (ns) | 0 | slow 37.236 / 0.791, fast 37.616 / 0.210 | | logic_flow |

The datasheet (doc/datasheet.rst) gives every row with its margin, and its plots. The same
short benches at four crossings outside the locked corners are in the note Crossings of the
corners. The drawn CFIA core passes DRC and LVS in its own configuration
(signoff/cfia_core.toml). The clean CI run of commit d578f4f took 50 minutes on 8 cores:
under a minute of set-up and cfia_core, 46 minutes of spec check, in which the modulator
runs took 1108 to 1236 s of transient analysis and the testmode runs 2321 to 2635 s, none
stopped, and 3 minutes for the planted faults (note Simulation time). That is within the
120 minutes of CI; on a machine 2.4 times slower than this one it would take about 119
minutes, over the 110 aimed at.

Four faults are planted, each a patch in tests/faults/ that signoff applies to a copy: the
bias start-up injector on the wrong node (startup), a chopper gate with its clock phases
swapped in the layout script (LVS of cfia_core), the count window latching one sample short
(logic_bench) and int1's integrating capacitors drawn at half size (model_sndr). The clean
CI run of commit d578f4f caught three: LVS named the swapped gates on CK and CKB,
logic_bench printed 42631 failures and the model bench printed 50.14 dB at slow_hot
against 53. The start-up fault was not caught there: with the fault in place, the
startup run at fast_cold with the 1 ms ramp stopped with 'timestep too small' at 0.404 ms,
and a row with a run that gives no value is an error, not a fail. The startup bench now
caps its step at ramp/20000 in place of ramp/10000, and that run finishes (note Simulation
time).

## Use

| command | what it does |
|---|---|
| `make sim` | the whole circuit at the typical corner, at +9 and -9 mV, printing both bitstream means and the model's means at the same inputs |
| `make layout` | the drawn CFIA core, build/layout/cfia_core.gds, from the layout script, and its extracted netlist with parallel fingers merged, build/layout/cfia_core.spice (see the note Drawn CFIA core) |
| `make test` | pytest on the measurement code and `make layout`, then `signoff run` on signoff/cfia_core.toml and signoff/taimag.toml |
| `make crossings` | the short benches at four crossings outside the locked corners, logs in build/crossings/ (note Crossings of the corners) |
| `make mismatch` | the modulator over 8 mismatch samples at both slow corners and both polarities, logs in build/mismatch/ (MISMATCH_CORNERS, MISMATCH_POLARITIES and MISMATCH_JOBS narrow it; results in the note Modulator over mismatch) |
| `make logic` | the digital top's self-checking Icarus testbench against its reference model, and the reset test |
| `make stops` | each run that stopped with 'timestep too small' in the last `signoff run`, again in a copy of the project with a 0.5 ns maximum step (STOP_STEP), logs in build/stops/ (note Transient stops) |
| `python -m taimag.plots doc RUN ...` | the datasheet's plots from the run folders of `signoff sim` or `signoff run` (with PYTHONPATH=python) |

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
| python/taimag/ | the triangular-weighted bitstream mean, the modulator model, its SNDR code, the modulator and model benches, the rerun of stopped runs, the datasheet plots and the finger merge of the extracted core |
| flow/ | the controller through the kit's stock OpenROAD flow, and its timing at the slow and fast corners |
| signoff/ | configuration, the copy of the locked limits, pending items |
| tests/ | pytest cases, planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, run times |
