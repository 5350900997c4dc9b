import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import pex_netlist as pex  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
RAW = os.path.join(CASES, "pex_raw.spice")
SCHEMATIC = os.path.join(CASES, "pex_schematic.spice")


def devices(path):
    return [line.split() for line in open(path) if line.startswith("XM")]


def params(words):
    return {k: float(v) for k, v in (w.split("=") for w in words if "=" in w)}


@pytest.fixture
def written(tmp_path):
    out = tmp_path / "demo.spice"
    pex.write("demo", RAW, SCHEMATIC, out)
    return out


# KNOWN ANSWERS
def test_fingers_in_either_orientation_merge(written):
    nmos = [d for d in devices(written) if d[5] == "sky130_fd_pr__nfet_01v8" and d[2] == "in"]
    assert len(nmos) == 1
    values = params(nmos[0])
    assert values["w"] == 2 and values["nf"] == 2 and values["l"] == 0.15
    assert nmos[0][1:5] == ["out", "in", "vss", "vss"]
    assert values["ad"] == pytest.approx(0.58) and values["as"] == pytest.approx(0.29)
    assert values["pd"] == pytest.approx(5.16) and values["ps"] == pytest.approx(2.58)


def test_other_finger_widths_stay_apart(written):
    pmos = [params(d) for d in devices(written) if d[5] == "sky130_fd_pr__pfet_01v8"]
    assert sorted(p["w"] for p in pmos) == [2, 4]
    assert all(p["nf"] == 1 for p in pmos)


def test_shorted_device_keeps_its_total_area(written):
    dummy = [params(d) for d in devices(written) if d[2] == "en"]
    assert len(dummy) == 1
    assert dummy[0]["ad"] + dummy[0]["as"] == pytest.approx(0.29 + 1200)


def test_ports_follow_the_schematic_and_units_stay(written):
    text = open(written).read()
    assert ".subckt demo in out en vdd vss" in text
    assert text.count("sky130_fd_pr__cap_mim_m3_1") == 2
    assert "C1 out vss 1.25e-12" in text and "C0 in out 5e-16" in text


# BAD INPUT
def test_missing_port_fails(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt demo in out en vdd vss spare\n.ends\n")
    with pytest.raises(pex.NetlistError):
        pex.write("demo", RAW, schematic, tmp_path / "out.spice")


def test_garbled_value_fails(tmp_path):
    raw = tmp_path / "raw.spice"
    raw.write_text(open(RAW).read().replace("w=4 l=0.15", "w=4x l=0.15"))
    with pytest.raises(pex.NetlistError):
        pex.write("demo", raw, SCHEMATIC, tmp_path / "out.spice")


def test_unknown_line_fails(tmp_path):
    raw = tmp_path / "raw.spice"
    raw.write_text(open(RAW).read().replace("C0 in out 0.5f", "R0 in out 10"))
    with pytest.raises(pex.NetlistError):
        pex.write("demo", raw, SCHEMATIC, tmp_path / "out.spice")


def test_missing_file_fails(tmp_path):
    assert pex.main(["demo", str(tmp_path / "none.spice"), SCHEMATIC, str(tmp_path / "out.spice")]) == 1
    assert pex.main(["demo", RAW]) == 2
