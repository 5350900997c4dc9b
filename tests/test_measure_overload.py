import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure_overload as mo  # noqa: E402
from waveform import MeasurementError  # noqa: E402

VDD = 1.8
START, END = 3e-6, 4e-6


def synthetic(tau=0.2e-6, offset=0.0, stop=6.5e-6, release=0.8e-6):
    time = np.arange(0, stop, 0.5e-9)
    echo = np.where((time >= START) & (time <= END), 0.06 * np.sin(2 * math.pi * 10e6 * (time - START)), 0.0)
    level = 0.37
    after = time > END
    out = level + np.where((time >= START) & ~after, 0.5, 0.0)
    out = out + np.where(after, 0.1 * np.exp(-(time - END) / tau) + offset, 0.0)
    return {
        "time": time, "out": out, "hold": out, "tx": echo / 44, "echo": echo,
        "clk": VDD * ((time % 25e-9) < 12.5e-9), "vdd": np.full_like(time, VDD),
        "rst": np.where(time < release, VDD, 0.0),
        "ota_out": 0.9 + np.where((time >= START) & ~after, 0.7 * np.sign(np.sin(2 * math.pi * 10e6 * time)), 0.0),
        "inn": np.full_like(time, 0.9) + np.where((time >= START) & ~after, 0.015, 0.0),
        "vcm": np.full_like(time, 0.9),
    }


def test_known_recovery_and_baseline():
    figures = mo.measure(synthetic(tau=0.2e-6, offset=3e-3))
    # 100 mV decaying to within 20 mV of a baseline 3 mV off: tau ln(100 / 17)
    assert figures["recovery_20mv_us"] == pytest.approx(0.2 * math.log(100 / 17), abs=0.03)
    assert figures["recovery_5mv_us"] == pytest.approx(0.2 * math.log(100 / 2), abs=0.03)
    # the decay's own tail from 1 to 2 us after the echo adds 0.13 mV
    assert figures["baseline_mv"] == pytest.approx(3.0 + 20 * (math.exp(-5) - math.exp(-10)), abs=0.02)
    assert figures["echo_source_mv"] == pytest.approx(60, rel=1e-3)
    assert figures["echo_duration_us"] == pytest.approx(1.0, abs=0.01)
    assert figures["summing_node_mv"] == pytest.approx(15, abs=0.01)
    assert figures["ota_out_min_v"] == pytest.approx(0.2, abs=1e-6)
    assert figures["ota_out_max_v"] == pytest.approx(1.6, abs=1e-6)


def test_time_constant_doubles():
    slow = mo.measure(synthetic(tau=0.4e-6))["recovery_20mv_us"]
    fast = mo.measure(synthetic(tau=0.2e-6))["recovery_20mv_us"]
    assert slow == pytest.approx(2 * fast, rel=0.05)


def test_baseline_keeps_its_sign():
    assert mo.measure(synthetic(tau=0.1e-6, offset=-7e-3))["baseline_mv"] == pytest.approx(-7, abs=0.02)
    assert mo.measure(synthetic(tau=0.1e-6, offset=7e-3))["baseline_end_mv"] == pytest.approx(7, abs=0.02)


def test_baseline_outside_five_millivolts_gives_no_five_millivolt_time(capsys):
    figures = mo.measure(synthetic(offset=8e-3))
    assert "recovery_5mv_us" not in figures and "recovery_20mv_us" in figures
    assert "not back within 5 mV" in capsys.readouterr().err


def test_short_run_fails():
    with pytest.raises(MeasurementError, match="2 us"):
        mo.measure(synthetic(stop=5.5e-6))


def test_reset_held_through_the_echo_fails():
    with pytest.raises(MeasurementError, match="reset"):
        mo.measure(synthetic(release=3.5e-6))


def test_missing_and_garbled_files(tmp_path):
    assert mo.main(["--file", str(tmp_path / "none.txt")]) == 2
    garbled = tmp_path / "overload.txt"
    garbled.write_text("time v(out)\n0 0\n1e-9 oops\n")
    assert mo.main(["--file", str(garbled)]) == 2
