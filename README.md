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
 clkgen (kit cells): CLK --> ph1, ph1d, ph2, ph2d, CHOP (CLK/32), DAC enables
 ctrl (SystemVerilog): TEST --> short, then step; counts ones of BS over 256 clocks --> COUNT, TDONE
```

## Results

No row of the specification has been met yet. Every block has a first-cut circuit file
except testmux, and the whole-circuit benches have not yet run on transistors. Every row
and every part still to be built is listed in signoff/pending with its reason.

## Use

| command | what it does |
|---|---|
| `make sim` | the whole circuit at the typical corner, at +9 and -9 mV, printing both bitstream means |
| `make test` | pytest on the measurement code, then `signoff run signoff/taimag.toml` |
| `make logic` | the controller's self-checking Icarus testbench |

Each target sets up what it needs: a Python virtual environment in build/ with the
packages in python/requirements.txt, the compiled controller for ngspice's d_cosim, and a
check that ngspice, Icarus Verilog, patch and signoff are on PATH.

The project needs `signoff`, the sign-off command installed on the design machines, which
runs every bench at the specification's corners and holds each figure to its limit. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is listed in signoff/pending with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| circuit/ | one block a file; leaves are sign-off cells, cfia, modulator and taimag are parents |
| benches/ | ngspice decks, one a bench |
| rtl/, tb/ | the test controller and its testbench |
| python/taimag/ | the triangular-weighted bitstream mean |
| signoff/ | configuration, the copy of the locked limits, pending items |
| tests/ | pytest cases and planted faults |
| doc/ | design review, design notes, run times |
