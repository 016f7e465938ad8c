import os
from pathlib import Path

import pytest

from taimag import bitstream, model, model_bench, modulator_bench
from test_bitstream import quarter_pattern, write_record

CASES = Path(__file__).parent / "cases"
FAKE_NGSPICE = """#!/bin/sh
cat "$FAKE_LOG"
if [ -n "$FAKE_RECORD" ]; then cp "$FAKE_RECORD" modulator.data; fi
"""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    # ngspice stands in: it prints a case log and writes the record given
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    folder = tmp_path / "run"
    folder.mkdir()
    for name in ("header", "cells"):
        (tmp_path / f"{name}.spice").write_text(f"* {name}\n")
    settings = {"DIR": folder, "HEADER": tmp_path / "header.spice", "NETLIST": tmp_path / "cells.spice",
                "CORNER": "slow_cold", "POLARITY": "1", "VEXC": "0.6", "DR_FS": "0.015"}
    for name, value in settings.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setenv("FAKE_LOG", str(CASES / "modulator_finished.log"))
    monkeypatch.setenv("FAKE_RECORD", str(write_record(tmp_path / "record.data", quarter_pattern(320))))
    return folder


def run(capsys):
    code = model_bench.run_bench("modulator bench", modulator_bench.modulator_figures)
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    return code, {name: float(value) for name, value in printed}, [name for name, _ in printed]


def no_blocks(folder):
    raise AssertionError("block decks run at a corner that model_agree does not read")


def test_whole_circuit_figures_first(bench, capsys, monkeypatch):
    monkeypatch.setattr(model_bench, "block_figures", no_blocks)
    code, figures, order = run(capsys)
    assert code == 0
    assert order[:5] == ["power_mw", "chop_period_clocks", "cfia_cm_reset_mv", "mean", "err_pct"]
    assert figures["power_mw"] == pytest.approx(0.717669, rel=1e-5)
    assert figures["chop_period_clocks"] == 32
    assert figures["cfia_cm_reset_mv"] == pytest.approx(39.3368, rel=1e-5)
    expected = bitstream.triangular_mean(quarter_pattern(320))
    assert figures["mean"] == pytest.approx(expected, abs=1e-6)
    assert figures["err_pct"] == pytest.approx(100 * (expected - 0.5), abs=1e-4)
    assert figures["modulator_tran_s"] == pytest.approx(1229.41)
    assert "agree_pct" not in figures


def test_agreement_at_typical(bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    ideal = model.Parameters(bridge_noise=0.0, temperature=0.0)
    monkeypatch.setattr(model_bench, "block_figures", lambda folder: ideal)
    code, figures, order = run(capsys)
    assert code == 0
    model_mean = model.dc_mean(ideal, 9e-3, settle=model_bench.SETTLE)
    assert figures["model_mean"] == pytest.approx(model_mean, abs=1e-6)
    assert figures["agree_pct"] == pytest.approx(100 * (model_mean - figures["mean"]), abs=1e-3)
    assert order.index("agree_pct") > order.index("err_pct")


def test_negative_polarity_takes_the_model_to_minus_9_mv(bench, capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_hot")
    monkeypatch.setenv("SIGNOFF_POLARITY", "-1.0")
    bits = [-bit for bit in quarter_pattern(320)]
    monkeypatch.setenv("FAKE_RECORD", str(write_record(tmp_path / "negative.data", bits, polarity=-1.0)))
    monkeypatch.setattr(model_bench, "block_figures", lambda folder: model.Parameters(bridge_noise=0.0))
    code, figures, _ = run(capsys)
    assert code == 0
    assert figures["mean"] == pytest.approx(-0.5, abs=0.01)
    assert figures["model_mean"] == pytest.approx(-0.5, abs=0.002)


def test_stopped_run_prints_no_whole_circuit_figure(bench, capsys, monkeypatch):
    monkeypatch.setenv("FAKE_LOG", str(CASES / "modulator_stopped.log"))
    code, figures, _ = run(capsys)
    assert code != 0
    assert not {"power_mw", "chop_period_clocks", "cfia_cm_reset_mv", "mean", "err_pct"} & set(figures)


def test_earlier_record_is_not_read(bench, capsys, monkeypatch):
    (bench / "modulator.data").write_text(Path(os.environ["FAKE_RECORD"]).read_text())
    monkeypatch.setenv("FAKE_RECORD", "")
    code, figures, _ = run(capsys)
    assert code != 0
    assert "mean" not in figures


def test_short_record_fails(bench, capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("FAKE_RECORD", str(write_record(tmp_path / "short.data", quarter_pattern(200))))
    code, figures, _ = run(capsys)
    assert code != 0
    assert "mean" not in figures


def test_record_of_the_other_polarity_fails(bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_POLARITY", "-1")
    code, figures, _ = run(capsys)
    assert code != 0
    assert "err_pct" not in figures


@pytest.mark.parametrize("value", [None, "", "0.5", "plus"])
def test_polarity_must_be_plus_or_minus_one(bench, capsys, monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_POLARITY")
    else:
        monkeypatch.setenv("SIGNOFF_POLARITY", value)
    code, figures, _ = run(capsys)
    assert code != 0
    assert not (bench / "modulator.sp").exists()


def test_failed_block_deck_fails_the_run(bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_hot")

    def failed(folder):
        raise model_bench.BenchError("ota1_loop printed no dc_gain_db")

    monkeypatch.setattr(model_bench, "block_figures", failed)
    code, figures, _ = run(capsys)
    assert code != 0
    assert "agree_pct" not in figures
