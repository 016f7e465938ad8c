import numpy
import pytest

from taimag import bitstream

PERIOD = 156.25e-9
VDD = 1.2


def write_record(path, bits, polarity=1.0, valid_late=True, points=40, settle=10e-9):
    time = numpy.arange(len(bits) * points) * PERIOD / points
    phase = (time % PERIOD) / PERIOD
    clock = numpy.where(phase < 0.5, VDD, 0.0)
    enable = numpy.where((time % PERIOD) > PERIOD / 2 + 4e-9, VDD, 0.0)
    index = (time // PERIOD).astype(int)
    level = numpy.where(numpy.asarray(bits)[index] > 0, VDD, 0.0)
    if valid_late:
        # the bit settles after the rising edge, so a sample taken on the rising edge reads the wrong level
        early = (time % PERIOD) < settle
        level = numpy.where(early, VDD - level, level)
    with open(path, "w") as handle:
        handle.write("time v(clk) v(bs) v(pol) v(xchip.ph2d)\n")
        for row in zip(time, clock, level, enable):
            handle.write(f"{row[0]:.6e} {row[1]:.4f} {row[2]:.4f} {polarity:.1f} {row[3]:.4f}\n")
    return path


def quarter_pattern(clocks):
    return [(1 if k % 4 != 3 else -1) for k in range(clocks)]


def test_known_mean(tmp_path):
    path = write_record(tmp_path / "run.data", quarter_pattern(320))
    mean, error = bitstream.measure(str(path))
    assert mean == pytest.approx(0.5, abs=0.01)
    assert abs(error) < 1.0


def test_negative_polarity_sign(tmp_path):
    bits = [-b for b in quarter_pattern(320)]
    path = write_record(tmp_path / "run.data", bits, polarity=-1.0)
    mean, error = bitstream.measure(str(path))
    assert mean == pytest.approx(-0.5, abs=0.01)
    assert abs(error) < 1.0


def test_wrong_polarity_shows_full_error(tmp_path):
    path = write_record(tmp_path / "run.data", quarter_pattern(320), polarity=-1.0)
    mean, error = bitstream.measure(str(path))
    assert error == pytest.approx(100.0, abs=1.0)


def test_falling_edge_sampling(tmp_path):
    path = write_record(tmp_path / "run.data", [1] * 300)
    mean, _ = bitstream.measure(str(path))
    assert mean == pytest.approx(1.0)


def test_triangular_weight():
    bits = numpy.concatenate([numpy.ones(128), -numpy.ones(128)])
    assert bitstream.triangular_mean(bits) == pytest.approx(0.0, abs=1e-12)
    ramp = numpy.where(numpy.arange(256) == 127, 1.0, 0.0)
    assert bitstream.triangular_mean(ramp) == pytest.approx(128 / (128 * 129), rel=1e-9)


def test_window_is_last_256(tmp_path):
    bits = [-1] * 64 + quarter_pattern(256)
    path = write_record(tmp_path / "run.data", bits)
    mean, _ = bitstream.measure(str(path))
    assert mean == pytest.approx(0.5, abs=0.01)


def test_missing_record(tmp_path):
    with pytest.raises(bitstream.BitstreamError):
        bitstream.measure(str(tmp_path / "absent.data"))


def test_garbled_record(tmp_path):
    path = write_record(tmp_path / "run.data", quarter_pattern(320))
    text = path.read_text().splitlines()
    text[100] = "1.0e-6 1.2 garbage 1.0"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(bitstream.BitstreamError):
        bitstream.measure(str(path))


def test_repeated_time_keeps_later_point(tmp_path):
    path = write_record(tmp_path / "run.data", quarter_pattern(320))
    text = path.read_text().splitlines()
    time, clock, level = text[1000].split()[:3]
    text.insert(1000, " ".join([time, "9", "9", "1.0", "9"]))
    path.write_text("\n".join(text) + "\n")
    record = bitstream.read_record(str(path))
    index = numpy.nonzero(record["time"] == float(time))[0]
    assert len(index) == 1
    assert record["v(clk)"][index[0]] == float(clock) and record["v(bs)"][index[0]] == float(level)
    assert bitstream.measure(str(path)) == bitstream.measure(str(write_record(tmp_path / "clean.data", quarter_pattern(320))))


def test_time_going_back(tmp_path):
    path = write_record(tmp_path / "run.data", quarter_pattern(320))
    text = path.read_text().splitlines()
    text[1000], text[1001] = text[1001], text[1000]
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(bitstream.BitstreamError):
        bitstream.measure(str(path))


def test_truncated_record(tmp_path):
    path = write_record(tmp_path / "run.data", quarter_pattern(200))
    with pytest.raises(bitstream.BitstreamError):
        bitstream.measure(str(path))


def test_missing_column(tmp_path):
    path = tmp_path / "run.data"
    path.write_text("time v(clk) v(bs) v(xchip.ph2d)\n0 0 0 0\n1e-9 1.2 1.2 1.2\n")
    with pytest.raises(bitstream.BitstreamError):
        bitstream.measure(str(path))


def test_data_lead(tmp_path):
    path = write_record(tmp_path / "run.data", quarter_pattern(320), settle=10e-9, points=320)
    lead = bitstream.lead_of(str(path))
    assert lead == pytest.approx(PERIOD / 2 + 4e-9 - 10e-9, abs=1e-9)


def test_data_lead_late_is_negative(tmp_path):
    path = write_record(tmp_path / "run.data", quarter_pattern(320), settle=PERIOD / 2 + 10e-9, points=320)
    lead = bitstream.lead_of(str(path))
    assert lead == pytest.approx(-6e-9, abs=1e-9)


def test_data_lead_picks_worst_in_either_order():
    time = numpy.arange(0, 5 * PERIOD, 0.5e-9)
    clock = numpy.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    enable = numpy.where((time % PERIOD) > PERIOD / 2 + 4e-9, VDD, 0.0)
    for first, second in ((10e-9, 30e-9), (30e-9, 10e-9)):
        bits = numpy.zeros_like(time)
        bits[(time > PERIOD + first) & (time < 2 * PERIOD + second)] = VDD
        lead = bitstream.data_lead(time, clock, bits, enable, clocks=3)
        assert lead == pytest.approx(PERIOD / 2 + 4e-9 - 30e-9, abs=1e-9)
