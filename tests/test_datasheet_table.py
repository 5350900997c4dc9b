import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_table as dt  # noqa: E402

LIMITS = """
kind = "models"
[[spec]]
name = "gain_32db"
figure = "gain.error_32db"
min = -0.5
max = 0.5
unit = "dB"
"""

CONFIG = """
include = "{limits}"
[[spec]]
name = "model_gain"
figure = "model.error_32db"
max = 0.5
unit = "dB"
samples = 10

[[spec]]
name = "spread"
figure = "system.out_dc_mv"
max = 10
unit = "mV"
samples = 10
statistic = "sigma"
"""

REPORT = '{"figures": {"spec.gain_32db": 0.2, "spec.spread": 4.5492}}'


VALUES = """row,where,value,unit,netlist
gain_32db,tt temp=0,-0.12,dB,schematic
gain_32db,tt temp=85,0.2,dB,schematic
gain_32db,fast_hot temp=0,0.05,dB,schematic
model_gain,tt sample=1,0.3,dB,schematic
spread,"tt, sigma of 10 samples",4.5492,mV,schematic
"""


def files(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.format(limits=limits))
    values = tmp_path / "values.csv"
    values.write_text(VALUES)
    report = tmp_path / "report.json"
    report.write_text(REPORT)
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text(f"# Sheet\n\n{dt.START}\nPLACEHOLDER\n{dt.END}\n\nafter\n")
    return config, values, report, datasheet


def test_known_table(tmp_path):
    config, values, report, datasheet = files(tmp_path)
    assert dt.main([str(values), str(report), "--config", str(config), "--run", "run X", "--datasheet", str(datasheet)]) == 0
    text = datasheet.read_text()
    assert "PLACEHOLDER" not in text and text.endswith("after\n")
    assert "| gain_32db | min -0.5, max 0.5 | dB | -0.12 to 0.2 | not run | 0.05 | transistors, extracted core |" in text
    assert "| model_gain | max 0.5 | dB | 0.3 (each of 10 samples) | - | - | model, parameters from block runs |" in text
    assert "| spread | max 10 (sigma) | mV | 4.549 (sigma of 10 samples) | - | - |" in text
    # included rows come first
    assert text.index("| gain_32db") < text.index("| model_gain")


def test_garbled_values(tmp_path):
    config, values, report, datasheet = files(tmp_path)
    values.write_text("row,where,value\ngain_32db,tt,abc\n")
    assert dt.main([str(values), str(report), "--config", str(config), "--run", "x", "--datasheet", str(datasheet)]) == 2
    assert dt.main([str(tmp_path / "none.csv"), str(report), "--config", str(config), "--run", "x", "--datasheet", str(datasheet)]) == 2


def test_datasheet_without_section(tmp_path):
    config, values, report, datasheet = files(tmp_path)
    datasheet.write_text("# Sheet\n")
    assert dt.main([str(values), str(report), "--config", str(config), "--run", "x", "--datasheet", str(datasheet)]) == 2


def test_statistic_from_the_report(tmp_path):
    config, values, report, datasheet = files(tmp_path)
    values.write_text("\n".join(line for line in VALUES.splitlines() if not line.startswith("spread")) + "\n")
    assert dt.main([str(values), str(report), "--config", str(config), "--run", "x", "--datasheet", str(datasheet)]) == 0
    assert "| spread | max 10 (sigma) | mV | 4.549 (sigma of 10 samples) |" in datasheet.read_text()


def test_statistic_without_figure(tmp_path):
    config, values, report, datasheet = files(tmp_path)
    values.write_text("\n".join(line for line in VALUES.splitlines() if not line.startswith("spread")) + "\n")
    report.write_text('{"figures": {}}')
    assert dt.main([str(values), str(report), "--config", str(config), "--run", "x", "--datasheet", str(datasheet)]) == 2
