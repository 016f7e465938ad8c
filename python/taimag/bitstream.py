import os

import numpy

WINDOW = 256
PHASE = "v(xchip.ph2d)"


class BitstreamError(Exception):
    pass


def read_table(path):
    if not os.path.isfile(path):
        raise BitstreamError(f"{path}: no such record")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise BitstreamError(f"{path}: empty record")
    names = [name.lower() for name in lines[0]]
    try:
        table = numpy.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise BitstreamError(f"{path}: unreadable value ({error})")
    if table.ndim != 2 or table.shape[1] != len(names):
        raise BitstreamError(f"{path}: ragged rows")
    if not numpy.all(numpy.isfinite(table)):
        raise BitstreamError(f"{path}: value that is not finite")
    return names, table


def read_record(path):
    names, table = read_table(path)
    for needed in ("time", "v(clk)", "v(bs)", "v(pol)", PHASE):
        if needed not in names:
            raise BitstreamError(f"{path}: no column {needed}")
    step = numpy.diff(table[:, names.index("time")])
    if numpy.any(step < 0):
        raise BitstreamError(f"{path}: time goes back")
    # keep the later of two rows printed at one time, a record can hold both
    table = table[numpy.append(step > 0, True)]
    return {name: table[:, index] for index, name in enumerate(names)}


def falling_edges(time, clock):
    threshold = 0.5 * (clock.max() + clock.min())
    above = clock > threshold
    index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (clock[index] - threshold) / (clock[index] - clock[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_bits(time, clock, bits):
    swing = clock.max() - clock.min()
    if swing <= 0:
        raise BitstreamError("clock does not toggle")
    threshold = clock.min() + 0.5 * swing
    edges = falling_edges(time, clock)
    return numpy.where(numpy.interp(edges, time, bits) > threshold, 1.0, -1.0)


def triangular_mean(bits):
    if len(bits) < WINDOW:
        raise BitstreamError(f"{len(bits)} clocks, the window needs {WINDOW}")
    window = numpy.asarray(bits[-WINDOW:], dtype=float)
    index = numpy.arange(WINDOW)
    weight = numpy.minimum(index + 1, WINDOW - index)
    return float(numpy.sum(weight * window) / numpy.sum(weight))


def crossings(time, signal, threshold, rising):
    above = signal > threshold
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] != above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def data_lead(time, clock, bits, phase, clocks=WINDOW):
    threshold = 0.5 * (clock.max() + clock.min())
    starts = crossings(time, clock, threshold, rising=True)
    if len(starts) < clocks + 1:
        raise BitstreamError(f"{len(starts)} clocks, the window needs {clocks + 1}")
    enables = crossings(time, phase, threshold, rising=True)
    changes = crossings(time, bits, threshold, rising=False)
    leads = []
    for begin, end in zip(starts[-clocks - 1:-1], starts[-clocks:]):
        enable = enables[(enables > begin) & (enables < end)]
        change = changes[(changes > begin) & (changes < end)]
        if len(enable) != 1:
            raise BitstreamError(f"{len(enable)} rising edges of ph2d in the period at {begin:.4e} s")
        if len(change):
            leads.append(enable[0] - change[-1])
    if not leads:
        raise BitstreamError("the bitstream does not change in the window")
    return float(min(leads))


def polarity_of(record):
    values = numpy.unique(numpy.round(record["v(pol)"], 6))
    if len(values) != 1 or values[0] not in (1.0, -1.0):
        raise BitstreamError(f"polarity is {values}, not +1 or -1")
    return values[0]


def mean_of(record):
    bits = sample_bits(record["time"], record["v(clk)"], record["v(bs)"])
    mean = triangular_mean(bits)
    error = (mean - 0.5 * polarity_of(record)) * 100.0
    return mean, error


def lead_in(record):
    return data_lead(record["time"], record["v(clk)"], record["v(bs)"], record[PHASE])


def measure(path):
    return mean_of(read_record(path))


def lead_of(path):
    return lead_in(read_record(path))
