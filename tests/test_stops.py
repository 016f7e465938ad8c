import pytest

from taimag import stops


def write_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_stopped_runs_named_by_bench_corner_and_polarity(tmp_path):
    spec = tmp_path / "spec"
    write_log(spec / "modulator" / "slow_cold_polarity_-1.0", "transient stopped at 3.85942E-05 s, before its stop time\n")
    (spec / "modulator" / "slow_cold_polarity_-1.0" / "command.log").write_text("ngspice: transient stopped at 3.85942E-05 s\n")
    write_log(spec / "modulator" / "tt_polarity_1.0", "mean = 0.5046\n")
    write_log(spec / "testmode" / "slow_cold", "transient stopped at 6.10942e-05 s, before its stop time\n")
    found = stops.stopped_runs(spec)
    assert found == [("modulator", "slow_cold", {"polarity": "-1.0"}, 3.85942e-05),
                     ("testmode", "slow_cold", {}, 6.10942e-05)]


def test_folder_of_unknown_corner_fails():
    with pytest.raises(stops.StopsError):
        stops.case_of("nokit_polarity_1.0")


def test_missing_spec_folder_fails(tmp_path):
    with pytest.raises(stops.StopsError):
        stops.stopped_runs(tmp_path / "spec")


def test_stopped_mismatch_sample_fails(tmp_path):
    spec = tmp_path / "spec"
    write_log(spec / "modulator" / "slow_hot_sample_3", "transient stopped at 2.45300e-05 s, before its stop time\n")
    with pytest.raises(stops.StopsError):
        stops.stopped_runs(spec)
