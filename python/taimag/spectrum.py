import numpy
from scipy.signal import windows

# a coherent tone through the periodic 4-term blackman-harris window fills exactly its own bin and 3 on each side
LOBE = 3
MINIMUM_BAND_BINS = 64
BIN_TOLERANCE = 1e-6


class SpectrumError(Exception):
    pass


def check_record(record, bitstream):
    if record.ndim != 1 or len(record) == 0:
        raise SpectrumError("the record must be one non-empty row of samples")
    if not numpy.all(numpy.isfinite(record)):
        raise SpectrumError("the record holds a value that is not finite")
    if bitstream and not numpy.all(numpy.abs(record) == 1.0):
        raise SpectrumError("the bitstream holds a value other than +1 and -1")


def sndr_db(bits, clock, band, frequency, bitstream=True):
    record = numpy.asarray(bits, dtype=float)
    check_record(record, bitstream)
    if not 0.0 < band <= clock / 2:
        raise SpectrumError(f"band {band:g} Hz is not between 0 and half the clock {clock:g} Hz")

    # band and signal in bins
    length = len(record)
    edge = int(numpy.floor(band * length / clock + BIN_TOLERANCE))
    if edge < MINIMUM_BAND_BINS:
        raise SpectrumError(f"{length} samples put {edge} bins in the band, at least {MINIMUM_BAND_BINS} are needed")
    if not 0.0 < frequency <= band:
        raise SpectrumError(f"signal at {frequency:g} Hz is outside the band of {band:g} Hz")
    position = frequency * length / clock
    signal_bin = int(round(position))
    if abs(position - signal_bin) > BIN_TOLERANCE:
        raise SpectrumError(f"signal at {frequency:g} Hz falls at bin {position:.4f}, not on a bin of the record")
    if signal_bin - LOBE <= LOBE or signal_bin + LOBE > edge:
        raise SpectrumError(f"signal lobe around bin {signal_bin} overlaps the dc lobe or the band edge at bin {edge}")

    # windowed power spectrum
    window = windows.blackmanharris(length, sym=False)
    power = numpy.abs(numpy.fft.rfft(record * window)) ** 2

    # signal lobe against the rest of the band
    # the 10 bins under the dc and signal lobes are left out, so white noise reads 10 log(edge / (edge - 10)) dB high, 0.17 dB over 256 bins
    signal = power[signal_bin - LOBE:signal_bin + LOBE + 1].sum()
    rest = numpy.arange(LOBE + 1, edge + 1)
    rest = rest[numpy.abs(rest - signal_bin) > LOBE]
    noise = power[rest].sum()
    if noise <= 0.0:
        raise SpectrumError("no noise or distortion in the band")
    return float(10.0 * numpy.log10(signal / noise))


def power_dbfs(bits, clock):
    record = numpy.asarray(bits, dtype=float)
    check_record(record, True)

    # a coherent full-scale sine reads 0 dBFS in its peak bin
    window = windows.blackmanharris(len(record), sym=False)
    power = numpy.abs(numpy.fft.rfft(record * window)) ** 2
    full_scale = (numpy.sum(window) / 2) ** 2
    frequency = numpy.arange(len(power)) * clock / len(record)
    return frequency, 10.0 * numpy.log10(numpy.maximum(power, 1e-30) / full_scale)
