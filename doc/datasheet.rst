taimag datasheet
================

taimag reads a TMR current-sensor bridge and delivers a single-bit bitstream at 6.4 MHz.
A chopped current-feedback instrumentation amplifier (CFIA, gain 20, chopped at 200 kHz)
amplifies the bridge output, and a second-order switched-capacitor delta-sigma modulator
(OSR 128 over a 25 kHz band) converts it. A beta-multiplier bias, a clock generator of
kit standard cells with a hand-written retiming flop and a production test mode complete
the IP. It is built on IHP SG13G2 with sg13_lv MOS, rppd and cap_cmim, and runs from one
supply of 1.08 to 1.32 V from -40 to 105 C.

Full scale is +-18 mV at the input (+-360 mV at the modulator), so +-9 mV gives a bitstream
mean of +-0.5, and -6 dBFS is a sine of 9 mV peak.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.2 V nominal, one domain for analog and logic
   * - INP, INN
     - input
     - bridge outputs, 0.3 V common mode
   * - VREFP, VREFN
     - input
     - reference, 0.48 V and 0.12 V (+-360 mV differential)
   * - CLK
     - input
     - 6.4 MHz master clock, 50% duty
   * - RST_N
     - input
     - reset of the logic and the chopper retiming flop, active low
   * - TEST
     - input
     - high runs the production test
   * - BS
     - output
     - bitstream, one bit a CLK period, 1 is positive
   * - COUNT[8:0], TDONE
     - output
     - test port, ones counted in the window and a valid flag

Modes
-----

In normal mode (TEST low) the series switches connect the bridge to the CFIA, and BS
carries one bit a clock. The mean of BS over a window is the input over full scale; the
figures below use a triangular weighting over 256 clocks.

In test mode (TEST high, level-sensitive through two synchronizing flops) the controller
waits 32 clocks after reset, shorts the CFIA inputs to the common mode, waits 16 clocks and
counts the ones of BS over 256 clocks, then applies a +4.5 mV step from an rppd string on
the reference, waits 16 clocks and counts again. COUNT shows the short count and then the
step count, each with TDONE set. The expected counts are 128 and 160. TEST low or RST_N low
returns the switches to normal mode and clears TDONE. The sequence is in the note Test
mode.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - supply
     - 1.08 to 1.32 V (1.2 V nominal)
   * - temperature
     - -40 to 105 C
   * - clock
     - 6.4 MHz, 50% duty
   * - reference
     - 0.48 V and 0.12 V
   * - bridge
     - four 5 kOhm elements, 0.6 V excitation, 15 mV/V/Oe, +-9 mV at +-1 Oe

RST_N is released within 40 ns after a rising edge of CLK, as the flow times it, because
the logic has no reset synchronizer. TEST passes two synchronizing flops and may change at
any time.

The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, resistors and capacitors
at their worst case), slow_hot (ss, 1.08 V, 105 C, worst case) and fast_cold (ff, 1.32 V,
-40 C, best case).

Results
-------

Every row of the specification, with its limit, its figure at each corner and the least
margin left. The source is the netlist that the figure was read on: transistors means every
block at transistor level with the drawn CFIA core extracted.

Every figure is from the clean CI run of commit d578f4f on 2026-12-24 (`.ci/run` on a
clean clone with an empty HOME, 8 cores), with the drawn CFIA core extracted and its
parallel fingers merged, except model_sndr at tt, which the sign-off judges at slow_hot
only, from `signoff sim signoff/taimag.toml model --corner tt` on the same commit. 'stopped'
marks a run that ended with 'timestep too small' (note Transient stops).

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 12 14

   * - row
     - limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - source, margin
   * - mean_typ, mean: error at +9 / -9 mV (%FS)
     - 2 at tt, 3
     - +0.436 / -0.424
     - +0.569 / -0.545
     - +0.630 / -0.630
     - +0.279 / -0.291
     - transistors; 1.56 %FS (mean_typ at tt)
   * - power (mW)
     - 1.1 at tt
     - 0.682, 0.709 with the logic
     -
     -
     -
     - transistors; the logic's 27 uW is the flow's estimate; 0.39 mW
   * - noise, noise_stretch (nV/rtHz, 175 to 225 kHz)
     - 30, stretch 18
     - 18.7
     - 18.2
     - 23.0
     - 15.2
     - estimate from .noise, extracted core; 7.0 (stretch missed by 5.0)
   * - offset_mc (uV, 40 samples)
     - 60
     -
     - -12.4 to 10.0
     - -19.7 to 13.4
     -
     - extracted core; 40.3 uV
   * - gain_mc (V/V, 40 samples)
     - 19.6 to 20.4
     -
     - 19.843 to 20.186
     - 19.831 to 20.109
     -
     - extracted core; 0.214 V/V
   * - cfia_pm / cfia_cm_pm (deg)
     - 55
     - 80.7 / 67.0
     - 81.9 / 69.1
     - 81.1 / 64.7
     - 77.8 / 64.6
     - transistors; 9.6 deg
   * - ota1_pm / ota1_cm_pm (deg)
     - 60
     - 78.5 / 86.1
     - 76.6 / 84.6
     - 79.1 / 85.5
     - 77.6 / 87.0
     - transistors; 16.6 deg
   * - ota2_pm / ota2_cm_pm (deg)
     - 60
     - 69.4 / 76.3
     - 70.6 / 73.8
     - 70.0 / 75.6
     - 68.9 / 77.0
     - transistors; 8.9 deg
   * - startup, bias core current (uA)
     - 5
     - 12.3
     - 7.6
     - 13.3
     - 11.5
     - transistors; 2.6 uA
   * - test_short / test_step (ones in 256)
     - 128 / 160, +-5
     - 128 / 159
     - 128 / 160
     - 129 / 160
     - 129 / 160
     - transistors with the controller; 4
   * - model_sndr, stretch (dB, -6 dBFS, 25 kHz)
     - 53, stretch 58
     - 64.63
     -
     - 63.32
     -
     - model, parameters from this corner's block runs; 10.32 dB (stretch met by 5.32)
   * - model_agree (%FS, model minus transistors at +9 / -9 mV)
     - +-1
     - +0.036 / -0.061
     -
     - +0.097 / -0.109
     -
     - model and transistors; 0.89 %FS
   * - logic_bench, logic_reset (failures, unknown outputs)
     - 0, 0
     - 0, 0
     -
     -
     -
     - Icarus, 148 134 checks against the reference model
   * - flow_route, flow_derate
     - 0, 5 %
     - 0, 5 %
     -
     -
     -
     - OpenROAD flow, 361 cells
   * - flow_setup / flow_hold, slow and fast (ns)
     - 0
     - slow 37.236 / 0.791, fast 37.616 / 0.210
     -
     -
     -
     - OpenROAD flow with 5 % derate; 0.210 ns

The margin is the least over corners and both polarities, against the nearer limit. The
stretch noise row (18 nV/rtHz) is missed at every corner but fast_cold. The project's own
rows, which guard findings of the design review, are in the README.

Plots
-----

The plots are made by `python -m taimag.plots doc RUN ...` (python/taimag/plots.py) from
the run folder of the clean CI run of commit d578f4f on 2026-12-24
(build/signoff/taimag) and of the model run at tt on the same commit: noise at each corner,
the model at tt and slow_hot, the modulator at both, and testmode at every corner.

.. image:: noise_density.png

The CFIA's input-referred noise with the choppers held in one phase, from .noise. The grey
band is the 175 to 225 kHz average of the noise row. With the choppers running, the flicker
noise below the chopper frequency moves to 200 kHz and its odd harmonics.

.. image:: model_spectrum.png

The model's bitstream at -6 dBFS at slow_hot, with its parameters from the block runs at
that corner and the ripple of a 3-sigma raw offset at 200 kHz.

.. image:: mean_input.png

The bitstream mean error against the bridge output, from the noiseless model at tt and
slow_hot, with the modulator bench's transistor runs at +9 and -9 mV at the same corners. The grey band is the 3 %FS
of the mean row.

.. image:: test_counts.png

The production test counts against their windows of +-5.

.. image:: cfia_core.png

The drawn CFIA core (layout/plot.py, note Drawn CFIA core).
