import dataclasses
import sys

import numpy

from taimag import spectrum
from taimag.bitstream import WINDOW, triangular_mean

BOLTZMANN = 1.380649e-23
CHOPPER_HALF_PERIOD = 16
SINE_FREQUENCY = 5e3
SINE_SETTLE = 256


@dataclasses.dataclass
class Parameters:
    gain: float = 20.0
    amplifier_noise: float = 0.0
    bridge_noise: float = 9.1e-9
    ripple: float = 0.0
    ota1_gain: float = 1e6
    ota2_gain: float = 1e6
    comparator_offset: float = 0.0
    comparator_hysteresis: float = 0.0
    temperature: float = 300.0
    int1_input_capacitance: float = 0.5e-12
    int1_dac_capacitance: float = 0.5e-12
    int1_integrating_capacitance: float = 2e-12
    int2_input_capacitance: float = 0.25e-12
    int2_dac_capacitance: float = 0.125e-12
    int2_integrating_capacitance: float = 0.5e-12
    reference: float = 0.36
    clock: float = 6.4e6


def integrator(cs, cd, ci, gain):
    # charge at the summing node, held at -y/A, in ph2:
    # (Ci (1 + 1/A) + (Cs + Cd)/A) y[n+1] = Ci (1 + 1/A) y[n] + Cs x[n] - Cd v[n]
    if min(cs, cd, ci, gain) <= 0.0:
        raise ValueError("capacitances and ota gain must be positive")
    divisor = ci * (1.0 + 1.0 / gain) + (cs + cd) / gain
    leak = ci * (1.0 + 1.0 / gain) / divisor
    return leak, cs / divisor, cd / divisor


def ktc_noise(capacitance, parameters, generator, clocks):
    # sigma^2 = 2 halves x 2 phases x kT/C, each clock
    sigma = numpy.sqrt(4.0 * BOLTZMANN * parameters.temperature / capacitance)
    return sigma / parameters.reference * generator.standard_normal(clocks)


def simulate(parameters, inputs, seed=0, noise=True):
    p = parameters
    vin = numpy.asarray(inputs, dtype=float)
    if vin.ndim != 1 or not numpy.all(numpy.isfinite(vin)):
        raise ValueError("inputs must be one row of finite voltages")
    if p.temperature < 0.0 or p.reference <= 0.0 or p.clock <= 0.0:
        raise ValueError("temperature must not be negative, reference and clock must be positive")
    clocks = len(vin)
    n = numpy.arange(clocks)

    # coefficients from capacitor ratios and ota gain
    leak1, a1, b1 = integrator(p.int1_input_capacitance, p.int1_dac_capacitance,
                               p.int1_integrating_capacitance, p.ota1_gain)
    leak2, a2, b2 = integrator(p.int2_input_capacitance, p.int2_dac_capacitance,
                               p.int2_integrating_capacitance, p.ota2_gain)
    offset = p.comparator_offset / p.reference
    hysteresis = p.comparator_hysteresis / p.reference

    # noise sources
    generator = numpy.random.default_rng(seed)
    if noise:
        # sigma = density x sqrt(fs / 2)
        density = numpy.hypot(p.amplifier_noise, p.bridge_noise)
        vin = vin + density * numpy.sqrt(p.clock / 2.0) * generator.standard_normal(clocks)
        e1 = ktc_noise(p.int1_input_capacitance, p, generator, clocks)
        d1 = ktc_noise(p.int1_dac_capacitance, p, generator, clocks)
        e2 = ktc_noise(p.int2_input_capacitance, p, generator, clocks)
        d2 = ktc_noise(p.int2_dac_capacitance, p, generator, clocks)
    else:
        e1 = d1 = e2 = d2 = numpy.zeros(clocks)

    # cfia output with chopper ripple
    chopper = numpy.where(n % (2 * CHOPPER_HALF_PERIOD) < CHOPPER_HALF_PERIOD, 1.0, -1.0)
    x = (p.gain * vin + p.ripple * chopper) / p.reference

    # loop, the comparator fires on ph1 and both integrators take ph2
    # index plain lists, numpy scalars one at a time are several times slower
    x, e1, d1, e2, d2 = x.tolist(), e1.tolist(), d1.tolist(), e2.tolist(), d2.tolist()
    bits = numpy.empty(clocks)
    # the latch holds its last decision, so the threshold moves half the hysteresis against a change
    y1 = y2 = 0.0
    v = 1.0
    for k in range(clocks):
        v = 1.0 if y2 + offset + hysteresis / 2.0 * v >= 0.0 else -1.0
        y1, y2 = (leak1 * y1 + a1 * (x[k] + e1[k]) - b1 * (v + d1[k]),
                  leak2 * y2 + a2 * (y1 + e2[k]) - b2 * (v + d2[k]))
        bits[k] = v
    return bits


def dc_mean(parameters, volts, settle=64, seed=0, noise=False):
    inputs = numpy.full(settle + WINDOW, float(volts))
    return triangular_mean(simulate(parameters, inputs, seed=seed, noise=noise))


def sine_bits(parameters, amplitude=9e-3, clocks=65536, seed=0):
    # odd whole number of cycles in the record, near 5 kHz
    cycles = 2 * round((SINE_FREQUENCY * clocks / parameters.clock - 1.0) / 2.0) + 1
    frequency = cycles * parameters.clock / clocks

    n = numpy.arange(SINE_SETTLE + clocks)
    inputs = amplitude * numpy.sin(2.0 * numpy.pi * frequency * n / parameters.clock)
    bits = simulate(parameters, inputs, seed=seed, noise=True)
    return bits[SINE_SETTLE:], frequency


def sndr(parameters, amplitude=9e-3, band=25e3, clocks=65536, seed=0):
    bits, frequency = sine_bits(parameters, amplitude, clocks, seed)
    return spectrum.sndr_db(bits, parameters.clock, band, frequency)


def main():
    parameters = Parameters()
    print(f"sndr_db = {sndr(parameters):.2f}")
    print(f"mean = {dc_mean(parameters, 9e-3):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
