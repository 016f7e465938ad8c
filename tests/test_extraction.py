import os

import pytest

from taimag import extraction

CASE = os.path.join(os.path.dirname(__file__), "cases", "extracted_fingers.spice")


def merged_devices():
    with open(CASE) as handle:
        text = extraction.merge(handle.read())
    return {line.split()[0]: extraction.device(line) for line in text.splitlines() if line.startswith("X")}, text


def test_fingers_merge_with_their_junctions_on_the_right_side():
    devices, _ = merged_devices()
    name, nodes, model, parameters = devices["X0"]
    assert nodes == ["OUT", "IN", "mid", "VSS"]
    assert extraction.value(parameters["m"]) == 4
    assert extraction.value(parameters["ad"]) == pytest.approx(1e-12)
    assert extraction.value(parameters["as"]) == pytest.approx(2.25e-12)
    assert extraction.value(parameters["pd"]) == pytest.approx(4e-6)
    assert extraction.value(parameters["ps"]) == pytest.approx(6.5e-6)
    assert "X1" not in devices and "X2" not in devices


def test_series_device_and_wiring_stay():
    devices, text = merged_devices()
    assert devices["X3"][1] == ["mid", "IN", "VSS", "VSS"]
    assert "m" not in devices["X3"][3]
    assert devices["X6"][2] == "rppd"
    assert "Cw0 OUT VSS 1.5e-15" in text
    assert "Rfloat0 stub 0 1e15" in text


def test_shorted_dummies_are_dropped():
    devices, _ = merged_devices()
    assert "X4" not in devices and "X5" not in devices


def test_swapped_orientation_is_not_a_second_device():
    text = ".subckt cell A B G S\nX0 A G B S sg13_lv_pmos ad=1p pd=1u as=3p ps=3u w=1u l=1u\n" \
           "X1 B G A S sg13_lv_pmos ad=1p pd=1u as=3p ps=3u w=1u l=1u\n.ends cell\n"
    lines = [line for line in extraction.merge(text).splitlines() if line.startswith("X")]
    assert len(lines) == 1
    parameters = extraction.device(lines[0])[3]
    assert extraction.value(parameters["ad"]) == pytest.approx(2e-12)
    assert extraction.value(parameters["as"]) == pytest.approx(2e-12)


def test_unequal_lengths_do_not_merge():
    text = ".subckt cell A B G S\nX0 A G B S sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u\n" \
           "X1 A G B S sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=2u\n.ends cell\n"
    assert len([line for line in extraction.merge(text).splitlines() if line.startswith("X")]) == 2


@pytest.mark.parametrize("text", [
    "X0 A G B S sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u\n",
    ".subckt cell A B G S\nX0 A G B S sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u\n",
    ".subckt cell A B G S\nX0 A G B S sg13_lv_nmos ad=1p pd=1u as=1x ps=1u w=1u l=1u\n.ends cell\n",
    ".subckt cell A B G S\nX0 A G B S sg13_lv_nmos ad=1p pd=1u ps=1u w=1u l=1u\n.ends cell\n",
    ".subckt cell A B G S\nX0 A G B S sg13_lv_nmos ad=1p pd=1u as=1p ps=1u\n+ w=1u l=1u\n.ends cell\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(extraction.ExtractionError):
        extraction.merge(text)


def test_missing_file_fails(tmp_path):
    assert extraction.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
