import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure_powerdown_transmit as mp  # noqa: E402
from waveform import MeasurementError  # noqa: E402

VDD = 1.8
VDD5 = 5.0


def step(time, when, low, high, edge=1e-9):
    return low + (high - low) * np.clip((time - when) / edge, 0, 1)


def synthetic(open_delay=(5e-9, 8e-9), gate_left=(0.0, 0.0), dip=(-0.1, -0.1), closes=(True, True)):
    time = np.arange(0, 1.6e-6, 0.5e-9)
    rise, fall = 0.2e-6, 0.95e-6
    waves = {
        "time": time,
        "tx_en": step(time, rise, 0, VDD) - step(time, fall, 0, VDD),
        "vdd": np.full_like(time, VDD),
        "vdd5": np.full_like(time, VDD5),
    }
    for index, macro in enumerate(mp.MACROS):
        gate = VDD5 - step(time, rise + open_delay[index], 0, VDD5 - gate_left[index])
        if closes[index]:
            gate = gate + step(time, fall + 50e-9, 0, VDD5 - gate_left[index])
        tx = np.where((time > 0.3e-6) & (time < fall), 2.5 + 2.5 * np.sin(2 * np.pi * 10e6 * time), 0.0)
        tx = tx + np.where((time > 1.1e-6) & (time < 1.2e-6), dip[index], 0.0)
        waves[f"tx_{macro}"] = tx
        waves[f"rx_{macro}"] = np.zeros_like(time)
        waves[f"middle_{macro}"] = np.zeros_like(time)
        waves[f"sw_g_{macro}"] = gate
        waves[f"rtz_g_{macro}"] = np.full_like(time, VDD5 - 0.6)
    return waves


def test_known_answer():
    figures = mp.measure(synthetic())
    # TX_EN crosses mid-supply 0.5 ns into its edge, the gate 1 V 0.8 ns into its own
    assert figures["open_run_ns"] == pytest.approx(5.3, abs=0.05)
    assert figures["open_stop_ns"] == pytest.approx(8.3, abs=0.05)
    assert figures["gate_run_v"] == pytest.approx(0.0, abs=1e-9)
    # TX at -0.1 V forward-biases Ma's drain junction by 0.1 V
    assert figures["junction_run_v"] == pytest.approx(0.1, abs=1e-6)
    assert figures["closed_run"] == 1.0 and figures["closed_stop"] == 1.0
    # the closed gate at 5 V over TX at -0.1 V
    assert figures["switch_gate_run_v"] == pytest.approx(5.1, abs=1e-6)


@pytest.mark.parametrize("dips", [(-0.2, -0.05), (-0.05, -0.2)])
def test_each_macro_on_its_own(dips):
    figures = mp.measure(synthetic(dip=dips))
    assert figures["junction_run_v"] == pytest.approx(-dips[0], abs=1e-6)
    assert figures["junction_stop_v"] == pytest.approx(-dips[1], abs=1e-6)
    assert figures["switch_gate_run_v"] == pytest.approx(VDD5 - dips[0], abs=1e-6)
    assert figures["switch_gate_stop_v"] == pytest.approx(VDD5 - dips[1], abs=1e-6)


def test_return_device_gate_counts():
    waves = synthetic(dip=(0.0, 0.0))
    waves["rtz_g_stop"] = waves["rtz_g_stop"] + np.where(np.abs(waves["time"] - 1.15e-6) < 1e-9, 1.7, 0.0)
    figures = mp.measure(waves)
    assert figures["switch_gate_stop_v"] == pytest.approx(VDD5 - 0.6 + 1.7, abs=1e-6)
    assert figures["switch_gate_run_v"] == pytest.approx(VDD5, abs=1e-6)


def test_gate_left_high_and_pair_left_open():
    figures = mp.measure(synthetic(gate_left=(0.0, 2.0), closes=(True, False)))
    assert figures["gate_stop_v"] == pytest.approx(2.0, abs=1e-6)
    assert figures["gate_run_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["closed_stop"] == 0.0 and figures["closed_run"] == 1.0
    assert "open_stop_ns" not in figures and "open_run_ns" in figures


def test_pair_open_before_transmit():
    waves = synthetic()
    waves["sw_g_run"][:10] = 0.0
    with pytest.raises(MeasurementError, match="macro run is open before TX_EN"):
        mp.measure(waves)


def test_short_ring_down():
    waves = {key: value[:2000] for key, value in synthetic().items()}
    with pytest.raises(MeasurementError, match="ring-down"):
        mp.measure(waves)


def test_missing_and_garbled_files(tmp_path, capsys):
    assert mp.main(["--file", str(tmp_path / "none.txt")]) == 2
    garbled = tmp_path / "powerdown_transmit.txt"
    garbled.write_text("time v(tx_en)\n0 0\n1e-9 oops\n")
    assert mp.main(["--file", str(garbled)]) == 2
    assert "measure_powerdown_transmit" in capsys.readouterr().err
