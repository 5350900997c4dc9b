import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure_system_variant as mv  # noqa: E402
from waveform import MeasurementError  # noqa: E402

VDD = 1.8
VDD5 = 5.0


def step(time, when, low, high, edge=1e-9):
    return low + (high - low) * np.clip((time - when) / edge, 0, 1)


def synthetic(tx_en_rise=1.6125e-6, pd_rise=None, return_cycles=24, offset=0.0, dip=-0.1):
    time = np.arange(0, 5.6e-6, 0.5e-9)
    tx_en_fall = tx_en_rise + 750e-9
    closing = tx_en_fall + 60e-9
    fast_fall = closing + return_cycles * 25e-9
    release = fast_fall + 9 * 25e-9
    listen = 0.8e-6
    pd = step(time, 0.1125e-6, VDD, 0)
    if pd_rise is not None:
        pd = pd + step(time, pd_rise, 0, VDD)
    tx = np.where((time > tx_en_rise + 100e-9) & (time < tx_en_fall), 2.5, 0.0)
    tx = tx + np.where((time > tx_en_fall + 100e-9) & (time < tx_en_fall + 150e-9), dip, 0.0)
    out = 0.45 + offset * np.exp(-np.clip(time - closing, 0, None) / 0.3e-6) * (time > closing)
    waves = {
        "time": time,
        "clk": VDD * ((time % 25e-9) < 12.5e-9),
        "pd": pd,
        "tx_en": step(time, tx_en_rise, 0, VDD) - step(time, tx_en_fall, 0, VDD),
        "sw_g": VDD5 - step(time, tx_en_rise + 5e-9, 0, VDD5),
        "fast": step(time, 0.16e-6, 0, VDD) - step(time, 0.46e-6, 0, VDD),
        "rst": VDD - step(time, listen, 0, VDD) + step(time, tx_en_rise, 0, VDD),
        "ready": step(time, listen, 0, VDD) - step(time, tx_en_rise, 0, VDD),
        "bias_en": step(time, 0.16e-6, 0, VDD),
        "rtz": VDD - step(time, 0.46e-6, 0, VDD) + step(time, tx_en_rise, 0, VDD),
        "tx": tx,
        "rx": np.zeros_like(time),
        "middle": np.zeros_like(time),
        "vdd": np.full_like(time, VDD),
        "vdd5": np.full_like(time, VDD5),
        "idd": np.full_like(time, 2.5e-3),
        "idd5": np.zeros_like(time),
        "out": out,
        "hold": out,
    }
    if pd_rise is None:
        waves["sw_g"] += step(time, closing, 0, VDD5)
        waves["fast"] += step(time, tx_en_rise, 0, VDD) - step(time, fast_fall, 0, VDD)
        waves["rst"] -= step(time, release, 0, VDD)
        waves["rtz"] -= step(time, fast_fall, 0, VDD)
        waves["ready"] += step(time, release, 0, VDD)
    else:
        off = max(pd_rise, tx_en_fall) + 10e-9
        waves["sw_g"] += step(time, off, 0, VDD5)
        waves["fast"] += step(time, tx_en_rise, 0, VDD) - step(time, off, 0, VDD)
        waves["bias_en"] -= step(time, pd_rise, 0, VDD)
        waves["idd"] = np.where(time > off, 0.2e-6, 2.5e-3)
    return waves


def test_recovery_known_answer():
    figures = mv.measure(synthetic(offset=0.1))
    # 100 mV decaying with 0.3 us is inside 20 mV after 0.3 ln 5 = 0.483 us, but the reset holds the
    # output until 33 cycles after the closing, so the first conversion after 0.825 us counts
    assert figures["recovery_us"] == pytest.approx(0.839, abs=0.015)
    # 1 V takes 0.3 ln 50 = 1.174 us, after the reset has opened
    assert mv.measure(synthetic(offset=1.0))["recovery_us"] == pytest.approx(1.174, abs=0.03)
    assert figures["closing_after_burst_ns"] == pytest.approx(60, abs=1)
    assert figures["sequence_errors"] == 0
    assert figures["junction_forward_v"] == pytest.approx(0.1, abs=1e-6)
    assert figures["gate_during_burst_v"] == pytest.approx(0.0, abs=1e-9)


def test_short_return_counted():
    assert mv.measure(synthetic(return_cycles=16))["sequence_errors"] == 1


def test_transmit_in_settle_reads_spread():
    figures = mv.measure(synthetic(tx_en_rise=0.56e-6))
    assert "recovery_us" not in figures
    assert figures["out_spread_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("pd_rise, after", [(2.3575e-6, -5), (2.3675e-6, 5)])
def test_pd_around_tx_en_fall(pd_rise, after):
    figures = mv.measure(synthetic(pd_rise=pd_rise))
    assert figures["pd_after_tx_en_fall_ns"] == pytest.approx(after, abs=0.1)
    assert figures["off_at_end"] == 1.0
    assert figures["supply_end_ua"] == pytest.approx(0.2, abs=1e-3)


def pd_pulse(rtz_cycles, pd_after=10e-9, width=5e-9, offset=0.1, rtz_opens=True):
    """A burst, then a PD pulse that closes the pair and wakes the sequencer again."""
    waves = synthetic()
    time = waves["time"]
    tx_en_fall = 1.6125e-6 + 750e-9
    pd_rise = tx_en_fall + pd_after
    pd_fall = pd_rise + width
    closing = pd_rise + 2e-9
    rtz_open = closing + rtz_cycles * 25e-9
    fast_rise = pd_fall + 3 * 25e-9
    release = rtz_open + 13 * 25e-9
    listen = 0.8e-6
    waves["pd"] = waves["pd"] + step(time, pd_rise, 0, VDD) - step(time, pd_fall, 0, VDD)
    waves["sw_g"] = VDD5 - step(time, 1.6125e-6 + 5e-9, 0, VDD5) + step(time, closing, 0, VDD5)
    waves["rtz"] = VDD - step(time, 0.46e-6, 0, VDD) + step(time, 1.6125e-6, 0, VDD)
    if rtz_opens:
        waves["rtz"] -= step(time, rtz_open, 0, VDD)
    waves["fast"] = (step(time, 0.16e-6, 0, VDD) - step(time, 0.46e-6, 0, VDD) + step(time, 1.6125e-6, 0, VDD)
                     - step(time, pd_rise, 0, VDD) + step(time, fast_rise, 0, VDD) - step(time, rtz_open, 0, VDD))
    waves["rst"] = VDD - step(time, listen, 0, VDD) + step(time, 1.6125e-6, 0, VDD) - step(time, release, 0, VDD)
    waves["ready"] = step(time, listen, 0, VDD) - step(time, 1.6125e-6, 0, VDD) + step(time, release, 0, VDD)
    out = 0.45 + offset * np.exp(-np.clip(time - closing, 0, None) / 0.3e-6) * (time > closing)
    waves["out"] = out
    waves["hold"] = out
    return waves


def test_pd_pulse_known_answer():
    figures = mv.measure(pd_pulse(26.5))
    assert figures["rtz_after_closing_cycles"] == pytest.approx(26.5, abs=0.05)
    assert figures["pd_after_tx_en_fall_ns"] == pytest.approx(10, abs=0.1)
    assert figures["pd_pulse_ns"] == pytest.approx(5, abs=0.1)
    assert figures["closing_after_burst_ns"] == pytest.approx(12, abs=0.1)
    # fast rises 78 ns after the closing and falls as rtz opens, (662.5 - 78) / 25 cycles
    assert figures["bias_cycles"] == pytest.approx(23.38, abs=0.05)
    assert figures["settle_unclamp_cycles"] == pytest.approx(13, abs=0.05)
    # the nearest conversion to 1.5 us holds the output 1.518 us after the closing, where 100 mV
    # decaying with 0.3 us has left 100 exp(-1.518 / 0.3) = 0.633 mV
    assert figures["offset_1p5us_mv"] == pytest.approx(0.633, abs=0.01)
    # the wake-up's reset opens 26.5 + 13 cycles after the closing
    assert figures["recovery_us"] == pytest.approx(0.9875 + 0.0125, abs=0.015)
    assert "sequence_errors" not in figures


def test_pd_pulse_short_return():
    assert mv.measure(pd_pulse(15))["rtz_after_closing_cycles"] == pytest.approx(15, abs=0.05)


def test_pd_pulse_without_rtz_opening():
    with pytest.raises(MeasurementError, match="rtz opening"):
        mv.measure(pd_pulse(26.5, rtz_opens=False))


def test_missing_and_garbled_files(tmp_path, capsys):
    assert mv.main(["--file", str(tmp_path / "none.txt")]) == 2
    garbled = tmp_path / "system_variant.txt"
    garbled.write_text("time v(out)\n0 0.4\n1e-9 x\n")
    assert mv.main(["--file", str(garbled)]) == 2
    assert "measure_system_variant" in capsys.readouterr().err
