import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure_gain_change as mg  # noqa: E402
from waveform import MeasurementError  # noqa: E402

VDD = 1.8
ECHO_START = 3.1e-6


def step(time, when, low, high, edge=1e-9):
    return low + (high - low) * np.clip((time - when) / edge, 0, 1)


def synthetic(gain=10.0, blip=0.0, latch_early=False, tx_en_rise=1.6125e-6):
    time = np.arange(0, 4e-6, 0.25e-9)
    change, release = 1.2003e-6, 2.8e-6
    echo = np.where(time > ECHO_START, 6e-3 * np.sin(2 * np.pi * 10e6 * (time - ECHO_START)), 0.0)
    out = 0.45 + gain * echo + np.where((time > change + 100e-9) & (time < change + 150e-9), blip, 0.0)
    latched = step(time, change if latch_early else 2.0e-6, 0, VDD)
    waves = {
        "time": time,
        "clk": VDD * ((time % 25e-9) < 12.5e-9),
        "pd": step(time, 0.1125e-6, VDD, 0),
        "tx_en": step(time, tx_en_rise, 0, VDD) - step(time, 1.9125e-6, 0, VDD),
        "g0": step(time, change, 0, VDD),
        "g1": step(time, change, 0, VDD),
        "latched0": latched,
        "latched1": latched,
        "rst": VDD - step(time, 0.8e-6, 0, VDD) + step(time, tx_en_rise, 0, VDD) - step(time, release, 0, VDD),
        "vdd": np.full_like(time, VDD),
        "vdd5": np.full_like(time, 5.0),
        "tx": echo,
        "out": out,
        "hold": out,
    }
    return waves


def test_known_answer():
    figures = mg.measure(synthetic(), ECHO_START)
    assert figures["echo_gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["error_20db"] == pytest.approx(0.0, abs=0.01)
    assert figures["change_step_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["code_held_while_listening"] == 1.0
    assert figures["code_after_transmit"] == 3


@pytest.mark.parametrize("gain, error", [(5.0, -6.02), (20.0, 6.02)])
def test_gain_error_sign(gain, error):
    assert mg.measure(synthetic(gain=gain), ECHO_START)["error_20db"] == pytest.approx(error, abs=0.02)


@pytest.mark.parametrize("blip", [0.37, -0.37])
def test_excursion_either_way(blip):
    figures = mg.measure(synthetic(blip=blip), ECHO_START)
    assert figures["change_step_mv"] == pytest.approx(370, abs=1)


def test_code_taken_while_listening():
    assert mg.measure(synthetic(latch_early=True), ECHO_START)["code_held_while_listening"] == 0.0


def test_transmit_too_soon():
    with pytest.raises(MeasurementError, match="400 ns"):
        mg.measure(synthetic(tx_en_rise=1.4e-6), ECHO_START)


def test_missing_and_garbled_files(tmp_path, capsys):
    assert mg.main(["--echo-start", "3.1e-6", "--file", str(tmp_path / "none.txt")]) == 2
    garbled = tmp_path / "gain_change.txt"
    garbled.write_text("time v(out)\n0 0.4\n1e-9\n")
    assert mg.main(["--echo-start", "3.1e-6", "--file", str(garbled)]) == 2
    assert "measure_gain_change" in capsys.readouterr().err
