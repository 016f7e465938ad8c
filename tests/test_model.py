import numpy
import pytest

from taimag import model, spectrum
from taimag.bitstream import BitstreamError


def ideal(**changes):
    values = {"bridge_noise": 0.0, "temperature": 0.0}
    values.update(changes)
    return model.Parameters(**values)


def noise_limited_sndr(density):
    # snr = (A^2 / 2) / (density^2 x band) at the cfia input
    return 10 * numpy.log10((9e-3 ** 2 / 2) / (density ** 2 * 25e3))


def test_coefficients_from_capacitors():
    p = model.Parameters()
    leak1, a1, b1 = model.integrator(p.int1_input_capacitance, p.int1_dac_capacitance,
                                     p.int1_integrating_capacitance, 1e12)
    leak2, a2, b2 = model.integrator(p.int2_input_capacitance, p.int2_dac_capacitance,
                                     p.int2_integrating_capacitance, 1e12)
    assert (a1, b1, a2, b2) == pytest.approx((0.25, 0.25, 0.5, 0.25), rel=1e-9)
    assert (leak1, leak2) == pytest.approx((1.0, 1.0), abs=1e-9)


def test_finite_ota_gain_coefficients():
    # A = 50: divisor = 2 pF x 1.02 + 1 pF / 50 = 2.06 pF
    leak, a, b = model.integrator(0.5e-12, 0.5e-12, 2e-12, 50.0)
    assert leak == pytest.approx(2.04 / 2.06, rel=1e-12)
    assert (a, b) == pytest.approx((0.5 / 2.06, 0.5 / 2.06), rel=1e-12)


@pytest.mark.parametrize("volts, expected", [(9e-3, 0.5), (-9e-3, -0.5), (3.7e-3, 0.20556), (-6.1e-3, -0.33889)])
def test_ideal_mean_follows_input(volts, expected):
    # a swapped dac sign in int1 gives +-1 here, in int2 0.448 and -0.594
    assert model.dc_mean(ideal(), volts) == pytest.approx(expected, abs=0.002)


def test_ota1_gain_leak_moves_mean():
    # mean = x / (1 + (Cs + Cd) / (Cd A) x b2 / a2) = x / (1 + 1 / A), 0.4902 at A = 50
    for volts in (9e-3, -9e-3):
        expected = 20 * volts / 0.36 / (1 + 1 / 50)
        assert model.dc_mean(ideal(ota1_gain=50.0), volts) == pytest.approx(expected, abs=0.0015)
    expected = 20 * 3.7e-3 / 0.36 / (1 + 1 / 200)
    assert model.dc_mean(ideal(ota1_gain=200.0), 3.7e-3) == pytest.approx(expected, abs=0.0015)


def test_gain_errors_scale_mean():
    # mean = G vin / Vref x Cs1 / Cd1
    assert model.dc_mean(ideal(gain=19.6), 9e-3) == pytest.approx(19.6 * 9e-3 / 0.36, abs=0.002)
    assert model.dc_mean(ideal(int1_dac_capacitance=0.55e-12), 9e-3) == pytest.approx(0.5 / 1.1, abs=0.002)
    assert model.dc_mean(ideal(reference=0.40), 9e-3) == pytest.approx(0.45, abs=0.002)


def test_comparator_offset_is_held_by_the_loop():
    inputs = numpy.full(320, 3.7e-3)
    plain = model.simulate(ideal(), inputs, noise=False)
    shifted = model.simulate(ideal(comparator_offset=0.1), inputs, noise=False)
    assert numpy.any(plain != shifted)
    assert model.dc_mean(ideal(comparator_offset=0.1), 3.7e-3) == pytest.approx(0.20556, abs=0.002)
    assert model.dc_mean(ideal(comparator_offset=-0.1), -3.7e-3) == pytest.approx(-0.20556, abs=0.002)


def test_comparator_hysteresis_delays_changes_but_keeps_the_mean():
    inputs = numpy.full(64 + 256, 9e-3)
    plain = model.simulate(model.Parameters(), inputs, noise=False)
    held = model.simulate(model.Parameters(comparator_hysteresis=16e-3), inputs, noise=False)
    assert numpy.count_nonzero(plain != held) > 10
    assert numpy.count_nonzero(numpy.diff(held)) < numpy.count_nonzero(numpy.diff(plain))
    assert abs(model.dc_mean(model.Parameters(comparator_hysteresis=16e-3), 9e-3) - 0.5) < 0.01


def test_chopper_ripple_square_wave():
    # no signal, ripple of 90 mV is x = +-0.25 for 16 clocks each
    bits = model.simulate(ideal(ripple=0.09), numpy.zeros(64 + 256), noise=False)
    halves = bits[64:].reshape(-1, 16).mean(axis=1)
    assert numpy.all(halves[0::2] > 0.1) and numpy.all(halves[1::2] < -0.1)
    assert model.dc_mean(ideal(ripple=0.06), 3.7e-3) == pytest.approx(0.20556, abs=0.002)


def test_noise_switch_and_seed():
    p = model.Parameters(amplifier_noise=30e-9)
    inputs = numpy.full(2000, 3.7e-3)
    first = model.simulate(p, inputs, seed=3)
    assert numpy.array_equal(first, model.simulate(p, inputs, seed=3))
    assert not numpy.array_equal(first, model.simulate(p, inputs, seed=4))
    assert numpy.array_equal(model.simulate(p, inputs, seed=3, noise=False),
                             model.simulate(p, inputs, seed=4, noise=False))
    assert set(numpy.unique(first)) == {-1.0, 1.0}


def test_ideal_sndr_at_minus_6_dbfs():
    # 84.6 dB with seed 0
    assert model.sndr(ideal()) > 80.0


def test_amplifier_noise_sets_sndr():
    # 100 nV/rtHz gives 52.10 dB, a sigma of density x sqrt(fs) would give 49.09
    result = model.sndr(ideal(amplifier_noise=100e-9), clocks=262144)
    assert result == pytest.approx(noise_limited_sndr(100e-9), abs=0.5)


def test_bridge_noise_adds_to_amplifier_noise():
    result = model.sndr(ideal(amplifier_noise=80e-9, bridge_noise=60e-9), clocks=262144)
    assert result == pytest.approx(noise_limited_sndr(100e-9), abs=0.5)


def test_ktc_noise():
    # int1 input and dac caps of 0.5 pF, 4 kT/C each, give 257 uV a clock at the modulator input
    # 180 mV peak against 257 uV / sqrt(128) is 74.96 dB
    sigma = numpy.sqrt(2 * 4 * 1.380649e-23 * 300.0 / 0.5e-12) / numpy.sqrt(128)
    expected = 20 * numpy.log10(0.18 / numpy.sqrt(2) / sigma)
    assert model.sndr(ideal(temperature=300.0), clocks=262144) == pytest.approx(expected, abs=0.5)


def test_truncated_bitstream_fails():
    with pytest.raises(spectrum.SpectrumError):
        model.sndr(ideal(), clocks=8192)
    with pytest.raises(BitstreamError):
        model.dc_mean(ideal(), 9e-3, settle=-1)


def test_garbled_input_fails():
    for bad in (numpy.nan, numpy.inf):
        inputs = numpy.full(320, 9e-3)
        inputs[100] = bad
        with pytest.raises(ValueError):
            model.simulate(ideal(), inputs)
    with pytest.raises(ValueError):
        model.simulate(ideal(ota1_gain=0.0), numpy.full(320, 9e-3))
