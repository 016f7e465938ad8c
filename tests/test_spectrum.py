import numpy
import pytest

from taimag import spectrum

CLOCK = 6.4e6
CLOCKS = 65536
BIN = CLOCK / CLOCKS


def tone(bin_number, amplitude=1.0, phase=0.3):
    n = numpy.arange(CLOCKS)
    return amplitude * numpy.sin(2 * numpy.pi * bin_number * n / CLOCKS + phase)


def test_sine_in_white_noise():
    # snr = (A^2 / 2) / (sigma^2 x 2 band / fs), 60 dB with A = 1 over 24576 bins
    band = 24576 * BIN
    sigma = numpy.sqrt(0.5 / (1e6 * 2 * band / CLOCK))
    noise = sigma * numpy.random.default_rng(1).standard_normal(CLOCKS)
    record = tone(1001) + noise
    result = spectrum.sndr_db(record, CLOCK, band, 1001 * BIN, bitstream=False)
    assert result == pytest.approx(60.0, abs=0.2)

    # twice the noise power or half the signal power
    assert spectrum.sndr_db(tone(1001) + numpy.sqrt(2) * noise, CLOCK, band, 1001 * BIN,
                            bitstream=False) == pytest.approx(60.0 - 3.01, abs=0.2)
    assert spectrum.sndr_db(tone(1001, numpy.sqrt(0.5)) + noise, CLOCK, band, 1001 * BIN,
                            bitstream=False) == pytest.approx(60.0 - 3.01, abs=0.2)


def test_neighbour_bin_is_not_the_signal():
    band = 24576 * BIN
    sigma = numpy.sqrt(0.5 / (1e6 * 2 * band / CLOCK))
    record = tone(1001) + sigma * numpy.random.default_rng(1).standard_normal(CLOCKS)
    for neighbour in (1000, 1002):
        assert spectrum.sndr_db(record, CLOCK, band, neighbour * BIN, bitstream=False) < 45.0


def test_spur_against_signal_in_both_orders():
    # the signal is the named bin, not the largest one
    band = 256 * BIN
    for signal, spur, expected in ((1.0, 0.1, 20.0), (0.1, 1.0, -20.0)):
        record = tone(51, signal) + tone(153, spur)
        assert spectrum.sndr_db(record, CLOCK, band, 51 * BIN, bitstream=False) == pytest.approx(expected, abs=1e-6)
        record = tone(153, signal) + tone(51, spur)
        assert spectrum.sndr_db(record, CLOCK, band, 153 * BIN, bitstream=False) == pytest.approx(expected, abs=1e-6)


def test_dc_is_excluded():
    band = 256 * BIN
    record = tone(51) + tone(153, 0.01) + 0.5
    assert spectrum.sndr_db(record, CLOCK, band, 51 * BIN, bitstream=False) == pytest.approx(40.0, abs=1e-6)


def bitstream():
    return numpy.where(tone(51) + numpy.random.default_rng(2).uniform(-1, 1, CLOCKS) > 0, 1.0, -1.0)


def test_bitstream_is_accepted():
    assert numpy.isfinite(spectrum.sndr_db(bitstream(), CLOCK, 25e3, 51 * BIN))


def test_truncated_bitstream_fails():
    with pytest.raises(spectrum.SpectrumError, match="bins in the band"):
        spectrum.sndr_db(bitstream()[:8192], CLOCK, 25e3, 51 * 8 * BIN)


@pytest.mark.parametrize("bad", [numpy.nan, numpy.inf, 0.0, 0.5, 2.0, -3.0])
def test_garbled_bitstream_fails(bad):
    bits = bitstream()
    bits[1000] = bad
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(bits, CLOCK, 25e3, 51 * BIN)


def test_garbled_record_fails():
    record = tone(51)
    record[7] = numpy.nan
    with pytest.raises(spectrum.SpectrumError, match="not finite"):
        spectrum.sndr_db(record, CLOCK, 25e3, 51 * BIN, bitstream=False)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(numpy.ones((2, CLOCKS)), CLOCK, 25e3, 51 * BIN)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db([], CLOCK, 25e3, 51 * BIN)


@pytest.mark.parametrize("frequency", [30e3, 0.0, -51 * BIN])
def test_frequency_outside_band_fails(frequency):
    with pytest.raises(spectrum.SpectrumError, match="outside the band"):
        spectrum.sndr_db(bitstream(), CLOCK, 25e3, frequency)


def test_frequency_off_the_bins_fails():
    with pytest.raises(spectrum.SpectrumError, match="not on a bin"):
        spectrum.sndr_db(bitstream(), CLOCK, 25e3, 5e3)


def test_signal_lobe_on_dc_or_band_edge_fails():
    for bin_number in (3, 6, 254):
        with pytest.raises(spectrum.SpectrumError, match="overlaps"):
            spectrum.sndr_db(bitstream(), CLOCK, 256 * BIN, bin_number * BIN)


def test_band_beyond_half_clock_fails():
    with pytest.raises(spectrum.SpectrumError, match="half the clock"):
        spectrum.sndr_db(bitstream(), CLOCK, 0.6 * CLOCK, 51 * BIN)


def test_power_dbfs_reads_a_square_wave_fundamental():
    length = 16384
    cycles = 13
    n = numpy.arange(length)
    square = numpy.where(numpy.sin(2 * numpy.pi * cycles * (n + 0.5) / length) >= 0, 1.0, -1.0)
    frequency, power = spectrum.power_dbfs(square, CLOCK)

    # the fundamental of a +-1 square wave is 4/pi
    assert abs(power[cycles] - 20 * numpy.log10(4 / numpy.pi)) < 0.05
    assert abs(power[cycles + 1] - power[cycles]) > 3
    assert frequency[cycles] == pytest.approx(cycles * CLOCK / length)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.power_dbfs(square * 0.5, CLOCK)
