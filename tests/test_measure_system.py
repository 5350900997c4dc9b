import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure_system as ms  # noqa: E402

VDD = 1.8
VDD5 = 5.0
STEP = 0.5e-9
END = 11.8e-6
ECHO = 9.8e-6


def step(time, when, low, high, edge=1e-9):
    return low + (high - low) * np.clip((time - when) / edge, 0, 1)


FAST_FALL = 0.55e-6 + 24 * 25e-9
RESET_RELEASE = FAST_FALL + 13 * 25e-9


def synthetic(tau_wake=0.2e-6, tau_recover=0.2e-6, vcm_error=1e-3, gain_db=32.0, middle_dip=-0.2,
              rx_dip=-0.1, tx_dip=-0.4, reset_step=0.0, reset_hold=0.0):
    time = np.arange(0, END, STEP)
    clock = VDD * ((time % 25e-9) < 12.5e-9)
    pd = step(time, 0.5e-6, VDD, 0)
    tx_en = step(time, 5.9e-6, 0, VDD) - step(time, 6.6e-6, 0, VDD)
    fast = (step(time, 0.55e-6, 0, VDD) - step(time, FAST_FALL, 0, VDD)
            + step(time, 5.9e-6, 0, VDD) - step(time, 6.65e-6 + 24 * 25e-9, 0, VDD))
    rst = (VDD - step(time, RESET_RELEASE + reset_hold, 0, VDD) + step(time, 5.9e-6, 0, VDD)
           - step(time, 6.65e-6 + 33 * 25e-9, 0, VDD))
    sw_g = VDD5 - step(time, 5.9e-6, 0, VDD5) + step(time, 6.65e-6, 0, VDD5, edge=5e-9)
    ready = step(time, RESET_RELEASE + reset_hold, 0, VDD) - step(time, 5.9e-6, 0, VDD)

    settled = 0.4
    out = np.where(time > 0.7e-6, settled * (1 - np.exp(-(time - 0.7e-6) / tau_wake)), 0.0)
    after = time > 6.65e-6
    out = out + np.where(after, 0.1 * np.exp(-(time - 6.65e-6) / tau_recover), 0.0)
    out = out + np.where((time > 5.9e-6) & ~after, 0.3, 0.0)
    out = out + np.where(time > RESET_RELEASE + 20e-9, reset_step, 0.0)

    tx_amplitude = 3.75e-3
    tone = np.where(time > ECHO, np.sin(2 * math.pi * 10e6 * (time - ECHO)), 0.0)
    tx = tx_amplitude * tone
    out = out + tx_amplitude * 10 ** (gain_db / 20) * tone

    burst = (time > 6.0e-6) & (time < 7.0e-6)
    tx = tx + np.where(burst, tx_dip * np.sin(2 * math.pi * 10e6 * time) ** 2, 0.0)
    middle = np.where(burst, middle_dip * np.sin(2 * math.pi * 10e6 * time) ** 2, 0.0)
    rx = 0.01 * tone + np.where(burst, rx_dip * np.sin(2 * math.pi * 10e6 * time) ** 2, 0.0)

    vcm_ref = np.full_like(time, 0.9)
    vcm = vcm_ref + vcm_error
    waves = {
        "time": time, "out": out, "hold": out, "tx": tx, "rx": rx, "middle": middle, "clk": clock, "pd": pd,
        "tx_en": tx_en, "vcm": vcm, "vcm_ref": vcm_ref, "fast": fast, "rst": rst, "sw_g": sw_g,
        "ready": ready, "vdd": np.full_like(time, VDD), "vdd5": np.full_like(time, VDD5),
        "idd": np.full_like(time, 2e-3), "idd5": np.full_like(time, 1e-6),
    }
    waves.update(shifters(time, sw_g))
    return waves


def shifters(time, sw_g):
    """Level-shifter nodes at their static levels, with the rtz shifter's output high throughout."""
    vgh = VDD5 - 0.6
    nodes = {"rtz_g": np.full_like(time, vgh), "rtz": np.full_like(time, VDD),
             "sw_on": VDD * sw_g / VDD5}
    for shifter, high in (("ls_sw", sw_g / VDD5), ("ls_rtz", np.ones_like(time))):
        nodes[f"{shifter}.in_n"] = VDD * (1 - high)
        nodes[f"{shifter}.set"] = vgh * high
        nodes[f"{shifter}.set_n"] = vgh * (1 - high)
        nodes[f"{shifter}.drive"] = vgh * (1 - high)
        nodes[f"{shifter}.vgh"] = np.full_like(time, vgh)
        for index, level in enumerate((0.5, 0.3, 0.1), start=1):
            nodes[f"{shifter}.b{index}"] = np.full_like(time, level)
    return nodes


def write(path, waves):
    signals = {**ms.SIGNALS, **ms.STRESS_SIGNALS}
    names = [signals[key] for key in signals]
    columns = [waves["time"]] + [waves[key] for key in signals]
    with open(path, "w") as handle:
        handle.write("time " + " ".join(f"v({n})" if "." in n else n for n in names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.9e")


# KNOWN ANSWERS
def test_wakeup_matches_the_exponential():
    figures = ms.measure(synthetic(tau_wake=0.2e-6), ECHO)
    expected = 0.2 + 0.2 * math.log(0.4 / 5e-3)
    assert figures["wakeup_us"] == pytest.approx(expected, abs=0.03)


def test_wakeup_scales_with_the_time_constant():
    slow = ms.measure(synthetic(tau_wake=0.4e-6), ECHO)["wakeup_us"]
    fast = ms.measure(synthetic(tau_wake=0.2e-6), ECHO)["wakeup_us"]
    assert slow - 0.2 == pytest.approx(2 * (fast - 0.2), rel=0.05)


def test_recovery_counts_from_the_closing():
    figures = ms.measure(synthetic(tau_recover=0.6e-6), ECHO)
    assert figures["recovery_us"] == pytest.approx(0.6 * math.log(0.1 / 0.02), abs=0.03)
    assert figures["closing_after_burst_ns"] == pytest.approx(50, abs=3)


def test_recovery_is_not_counted_while_the_reset_holds():
    # settled 0.32 us after closing, but the reset opens 33 cycles after closing
    figures = ms.measure(synthetic(tau_recover=0.2e-6), ECHO)
    assert figures["recovery_us"] == pytest.approx(33 * 0.025, abs=0.03)


def test_wakeup_is_not_counted_while_the_reset_holds():
    # the output sits at its level from 1.2 us, and the reset opens 2.2 us after PD release
    figures = ms.measure(synthetic(tau_wake=0.1e-6, reset_hold=1.225e-6), ECHO)
    assert figures["wakeup_us"] == pytest.approx(2.2, abs=0.03)
    early = ms.measure(synthetic(tau_wake=0.1e-6), ECHO)["wakeup_us"]
    assert early == pytest.approx(0.975, abs=0.03)


def test_echo_gain_and_swing():
    figures = ms.measure(synthetic(gain_db=32.0), ECHO)
    assert figures["echo_gain_db"] == pytest.approx(32.0, abs=0.02)
    assert figures["echo_out_vpp"] == pytest.approx(2 * 3.75e-3 * 10 ** 1.6, rel=0.01)
    assert ms.measure(synthetic(gain_db=26.0), ECHO)["echo_gain_db"] == pytest.approx(26.0, abs=0.02)


def test_kick_on_the_tap_is_not_a_vcm_error():
    waves = synthetic(vcm_error=0.5e-3)
    time = waves["time"]
    kick = (time > FAST_FALL) & (time < FAST_FALL + 0.1e-6)
    waves["vcm_ref"] = waves["vcm_ref"] - np.where(kick, 15e-3, 0.0)
    figures = ms.measure(waves, ECHO)
    assert figures["vcm_error_mv"] == pytest.approx(0.5, abs=0.01)
    assert "wakeup_us" in figures


def test_switch_charge_on_vcm_counts():
    waves = synthetic(vcm_error=0.0)
    waves["vcm"] = waves["vcm"] + np.where(waves["time"] > FAST_FALL + 0.01e-6, 8e-3, 0.0)
    figures = ms.measure(waves, ECHO)
    assert figures["vcm_error_mv"] == pytest.approx(8, abs=0.01)
    assert "wakeup_us" not in figures


def test_sequence_counts():
    figures = ms.measure(synthetic(), ECHO)
    assert figures["sequence_errors"] == 0
    assert figures["return_cycles"] == pytest.approx(24, abs=0.1)


def test_short_return_is_an_error():
    waves = synthetic()
    time = waves["time"]
    waves["fast"] = np.where(time > 6.65e-6 + 22 * 25e-9, 0.0, waves["fast"])
    figures = ms.measure(waves, ECHO)
    assert figures["sequence_errors"] == 2
    assert figures["release_unclamp_cycles"] == pytest.approx(11, abs=0.1)
    assert figures["return_cycles"] == pytest.approx(22, abs=0.2)


def test_active_power():
    figures = ms.measure(synthetic(), ECHO)
    assert figures["active_mw"] == pytest.approx(1.8 * 2 + 5 * 1e-3, rel=1e-3)
    assert figures["supply_ma"] == pytest.approx(2.001, rel=1e-3)
    assert figures["vcm_v"] == pytest.approx(0.901, abs=1e-4)


def test_listening_level_in_millivolts():
    figures = ms.measure(synthetic(tau_wake=0.05e-6, reset_step=-3e-3), ECHO)
    assert figures["out_dc_mv"] == pytest.approx(397, abs=0.5)
    assert figures["settled_out_v"] == pytest.approx(0.397, abs=5e-4)


def test_reset_step_keeps_its_sign():
    up = ms.measure(synthetic(tau_wake=0.05e-6, reset_step=8e-3), ECHO)["reset_step_mv"]
    down = ms.measure(synthetic(tau_wake=0.05e-6, reset_step=-3e-3), ECHO)["reset_step_mv"]
    assert up == pytest.approx(8, abs=0.1)
    assert down == pytest.approx(-3, abs=0.1)
    assert ms.measure(synthetic(tau_wake=0.05e-6), ECHO)["reset_step_mv"] == pytest.approx(0, abs=0.1)


def test_frozen_vcm_withholds_the_wakeup():
    figures = ms.measure(synthetic(vcm_error=10e-3), ECHO)
    assert "wakeup_us" not in figures
    assert figures["vcm_error_mv"] == pytest.approx(10, abs=0.1)
    below = ms.measure(synthetic(vcm_error=-4e-3), ECHO)
    assert "wakeup_us" in below and below["vcm_error_mv"] == pytest.approx(-4, abs=0.1)


# WORST PICKED IN BOTH ORDERS
def test_junction_worst_is_the_middle_node_when_tx_dips():
    figures = ms.measure(synthetic(middle_dip=-0.1, tx_dip=-0.4, rx_dip=0.0), ECHO)
    assert figures["ma_drain_forward_v"] == pytest.approx(0.3, abs=0.01)
    assert figures["mc_drain_forward_v"] == pytest.approx(0.1, abs=0.01)
    assert figures["junction_forward_v"] == pytest.approx(0.3, abs=0.01)


def test_junction_worst_is_mc_when_the_middle_dips():
    figures = ms.measure(synthetic(middle_dip=-0.25, tx_dip=-0.3, rx_dip=0.0), ECHO)
    assert figures["ma_drain_forward_v"] == pytest.approx(0.05, abs=0.01)
    assert figures["mc_drain_forward_v"] == pytest.approx(0.25, abs=0.01)
    assert figures["junction_forward_v"] == pytest.approx(0.25, abs=0.01)


def test_junction_below_zero_when_nothing_conducts():
    figures = ms.measure(synthetic(middle_dip=0.0, tx_dip=0.0, rx_dip=0.0), ECHO)
    assert figures["junction_forward_v"] <= 0.0


# GATE OXIDE
def test_gate_stress_of_ma_when_tx_dips():
    figures = ms.measure(synthetic(tx_dip=-0.4, middle_dip=-0.1), ECHO)
    assert figures["ma_gate_v"] == pytest.approx(VDD5 + 0.4, abs=0.01)
    assert figures["mb_gate_v"] == pytest.approx(VDD5 + 0.1, abs=0.01)
    assert figures["mc_gate_v"] == pytest.approx(VDD5 - 0.6 + 0.1, abs=0.01)
    assert figures["gate_stress_v"] == pytest.approx(VDD5 + 0.4, abs=0.01)


def test_gate_stress_worst_is_mc_when_its_gate_rings_high():
    waves = synthetic(tx_dip=-0.1, middle_dip=-0.05)
    waves["rtz_g"] = waves["rtz_g"] + np.where((waves["time"] > 6.2e-6) & (waves["time"] < 6.3e-6), 1.0, 0.0)
    figures = ms.measure(waves, ECHO)
    assert figures["mc_gate_v"] == pytest.approx(VDD5 + 0.4 + 0.05, abs=0.01)
    assert figures["ma_gate_v"] == pytest.approx(VDD5 + 0.1, abs=0.01)
    assert figures["gate_stress_v"] == pytest.approx(VDD5 + 0.45, abs=0.01)


def test_gate_stress_counts_a_pmos_gate_below_ground():
    waves = synthetic(tx_dip=0.0, middle_dip=0.0)
    waves["ls_rtz.set_n"] = waves["ls_rtz.set_n"] - np.where(np.abs(waves["time"] - 3e-6) < 1e-9, 0.7, 0.0)
    figures = ms.measure(waves, ECHO)
    assert figures["ls_rtz_m6_gate_v"] == pytest.approx(VDD5 - 0.6 + 0.7, abs=0.01)
    assert figures["ls_sw_m6_gate_v"] == pytest.approx(VDD5 - 0.6, abs=0.01)
    assert figures["gate_stress_v"] == pytest.approx(VDD5 + 0.1, abs=0.01)


def test_shifter_table_matches_the_netlists():
    """Every thick-oxide device of the built cells is in the tables, with its terminals."""
    build = os.path.join(os.path.dirname(__file__), "..", "build", "xschem")
    expected = {"tr_switch": ms.SWITCH_DEVICES, "level_shifter": ms.SHIFTER_DEVICES}
    pins = {"tr_switch": {"s": "middle", "vss": "ground", "tx": "tx", "rx": "rx", "sw_g": "sw_g", "rtz_g": "rtz_g"},
            "level_shifter": {"vss": "ground"}}
    for cell, table in expected.items():
        path = os.path.join(build, f"{cell}.spice")
        assert os.path.isfile(path), f"{path} is missing, run make first"
        found = {}
        for line in open(path):
            words = line.split()
            if words and words[0].startswith("X") and "g5v0d10v5" in line:
                drain, gate, source, body = (pins[cell].get(node, node) for node in words[1:5])
                found[words[0][1:].lower()] = (gate, drain, source, body)
        assert found == table

def test_rising_and_falling_edges_differ():
    time = np.linspace(0, 10, 1001)
    signal = np.where((time > 2) & (time < 6), 1.0, 0.0)
    assert ms.crossings(time, signal, 0.5, rising=True)[0] == pytest.approx(2.0, abs=0.02)
    assert ms.crossings(time, signal, 0.5, rising=False)[0] == pytest.approx(6.0, abs=0.02)


# FILES
def test_file_round_trip(tmp_path):
    path = tmp_path / "system.txt"
    write(path, synthetic())
    assert ms.main(["--echo-start", str(ECHO), "--file", str(path)]) == 0


def test_missing_file_fails(tmp_path):
    assert ms.main(["--echo-start", str(ECHO), "--file", str(tmp_path / "none.txt")]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "system.txt"
    write(path, synthetic())
    text = path.read_text().splitlines()
    text[100] = text[100].replace("e", "x", 3)
    path.write_text("\n".join(text) + "\n")
    assert ms.main(["--echo-start", str(ECHO), "--file", str(path)]) == 2


def test_missing_column_fails(tmp_path):
    path = tmp_path / "system.txt"
    write(path, synthetic())
    text = path.read_text().splitlines()
    text[0] = text[0].replace("v(xdut.xrx.xsw.s)", "v(xdut.xrx.xsw.other)")
    path.write_text("\n".join(text) + "\n")
    assert ms.main(["--echo-start", str(ECHO), "--file", str(path)]) == 2


def test_no_echo_fails():
    waves = synthetic()
    waves["out"] = np.where(waves["time"] > ECHO, 0.4, waves["out"])
    waves["tx"] = np.where(waves["time"] > ECHO, 0.0, waves["tx"])
    with pytest.raises(ms.MeasurementError):
        ms.measure(waves, ECHO)


def test_short_recovery_window_fails():
    with pytest.raises(ms.MeasurementError):
        ms.measure(synthetic(), 8.0e-6)
