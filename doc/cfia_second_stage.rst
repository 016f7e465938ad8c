CFIA second stage, planned change
=================================

This note plans a change to the CFIA's second stage. It is not built yet. The circuit,
benches and figures elsewhere are those of the NMOS common source described in the CFIA
design notes.

Reason
------

The loop gain at 1 kHz is 49.0 dB at slow_hot with the output held at -0.3 V
differential, against the 55 dB of the budget, after three recorded attempts. The lower
output then sits at 0.145 V, and the second stage's NMOS common source (12u/2u, 41 uA at
slow_hot, vdsat about 0.28 V) is in triode there. A wider device lowers its vdsat but also
its gate voltage, and that gate is the first stage's output, the drain node of the
folding NMOS cascodes, which then lose their headroom (44.5 dB with 24u/2u). The output
device's level and the first stage's output level are one voltage, and no size satisfies
both at 1.08 V and 105 C.

Change
------

Each side's second stage becomes a PMOS common source with an NMOS current sink as its
load:

- The PMOS common source has its gate on the first stage's output (O1P, O1N), its source on
  VDD and its drain on the CFIA output. Starting size 48u/1u at about 40 uA, so that the
  source-gate voltage is about 0.5 to 0.6 V over the corners.
- The NMOS sink is mirrored 4:1 from the 10 uA unit of IB_CFIA and drawn wide and long
  (starting size 120u/3u), for a vdsat under 0.1 V at 40 uA at slow_hot, so it stays in
  saturation with the output at 0.145 V.
- The Miller compensation keeps its form, an rppd nulling resistor and a cap_cmim from
  each first-stage output to its CFIA output, sized again for a 3 MHz closed loop with
  int1 as load.
- The first stage, the choppers, the boosters, the CMFB on the first stage's sinks, the
  core and the gain network do not change.

Levels
------

The first stage's output moves from one NMOS gate-source voltage above VSS (about 0.45
to 0.55 V) to one PMOS source-gate voltage below VDD. At 1.08 V that puts it near 0.5 to
0.6 V, so the NMOS cascodes above the folding nodes gain about 0.1 V, and the PMOS load
cascodes and loads share the 0.5 to 0.6 V that is left to VDD, against about 0.6 V now.
The output swing is set by the NMOS sink at the bottom (vdsat under 0.1 V) and by the PMOS
common source at the top (0.45 V out of 1.08 V leaves it more than 0.6 V).

Both stages still invert, so the differential polarity and the sign of the CMFB loop are
unchanged: an output common mode that rises asks for less sink current in the first
stage, as now.

Checks when built
-----------------

The change reruns every CFIA bench and the whole circuit: cfia_loop (loop gain at 0 and
+-0.3 V, both margins), cfia_dc (offset, gain, gain_sampled and ripple over 40 samples at
both slow corners), noise, startup (the outputs-high state of the supply ramp), the
modulator and testmode benches and the model bench. The 55 dB loop-gain row then holds at
every corner, or keeps its best figure in the pending list.

Review
------

One independent reading of the specification and this note, with decks of the two-device
stages on the kit's models at tt, slow_cold, slow_hot, fast_cold and fast_hot_lv, found
that the change recovers only 1.0 dB of the 6 dB at slow_hot (findings R36 to R40 of the
design review). The NMOS sink, not the output device, then sets the gain at the low
output, because no sink reaches a vdsat under 0.1 V at 105 C. The change is not built.
