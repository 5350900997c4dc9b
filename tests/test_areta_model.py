import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import areta_model as model  # noqa: E402
import model_bench as bench  # noqa: E402
from areta_model import ModelError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

# A loop with no non-dominant pole and no output conductance has one pole in closed loop
LOOP = {"gm": 20e-3, "g_out": 0.0, "c_load": 1e-12, "f_nd": 1e15,
        "c_s": 20e-12, "c_f": 0.5e-12, "c_in": 2e-12}


def single_pole():
    beta = LOOP["c_f"] / (LOOP["c_s"] + LOOP["c_f"] + LOOP["c_in"])
    pole = beta * LOOP["gm"] / (2 * math.pi * (LOOP["c_load"] + LOOP["c_f"] * (1 - beta)))
    zero = LOOP["gm"] / (2 * math.pi * LOOP["c_f"])
    return pole, zero


# KNOWN ANSWERS
def test_single_pole_loop_bandwidth():
    pole, zero = single_pole()
    reference = model.GAIN_FREQUENCY
    ratio = 10 ** (-model.CORNER_DB / 10) * (1 + (reference / zero) ** 2) / (1 + (reference / pole) ** 2)
    expected = math.sqrt((1 - ratio) / (ratio / pole ** 2 - 1 / zero ** 2))

    found = model.bandwidth(lambda f: model.closed_loop_gain(f, **LOOP))
    assert found == pytest.approx(expected, rel=1e-6)
    assert 40e6 < found < 60e6


def test_single_pole_crossover():
    pole, _ = single_pole()
    assert model.unity_gain_frequency(**LOOP) == pytest.approx(pole, rel=1e-6)


def test_low_frequency_gain_is_inverting_and_short_by_the_loop_gain():
    loop = dict(LOOP, g_out=1e-6, c_load=1e-18)
    beta = model.feedback_factor(loop["c_s"], loop["c_f"], loop["c_in"])
    dc_loop = beta * loop["gm"] / loop["g_out"]
    gain = model.closed_loop_gain(1.0, **loop)
    assert gain.real == pytest.approx(-(loop["c_s"] / loop["c_f"]) * dc_loop / (1 + dc_loop), rel=1e-6)
    assert abs(gain.imag) < 1e-6 * abs(gain.real)


def test_buffer_scales_the_gain():
    half = model.closed_loop_gain(5e6, buffer_gain=0.5, **LOOP)
    assert half == pytest.approx(0.5 * model.closed_loop_gain(5e6, **LOOP), rel=1e-12)


def test_non_dominant_pole_from_the_transconductance_phase():
    gm, pole, frequency = 17e-3, 240e6, 100e6
    y21 = -gm / (1 + 1j * frequency / pole)
    assert model.transconductance(-gm) == pytest.approx(gm)
    assert model.non_dominant_pole(frequency, y21) == pytest.approx(pole, rel=1e-9)


def test_transconductance_of_the_wrong_sign_fails():
    with pytest.raises(ModelError):
        model.non_dominant_pole(100e6, 17e-3 / (1 + 0.4j))


def test_source_divider_at_low_frequency_is_the_capacitor_ratio():
    c_s = 22e-12
    admittance = model.input_admittance(1e5, c_s, 0.5e-12, 2e-12, -c_s / 0.5e-12)
    divider = model.source_divider(1e5, admittance, r_switch=5.0)
    assert abs(divider) == pytest.approx(model.C_STATIC / (model.C_STATIC + c_s), rel=1e-4)


def test_crossover_load_settles_on_a_falling_load():
    def load_at(frequency):
        return 1e-12 / (1 + frequency / 100e6)
    arguments = {k: v for k, v in LOOP.items() if k != "c_load"}
    c_load, crossover = model.crossover_load(load_at, **arguments)
    assert c_load == pytest.approx(load_at(crossover), rel=1e-4)
    assert model.unity_gain_frequency(c_load=c_load, **arguments) == pytest.approx(crossover, rel=1e-4)


def test_thermal_noise_of_1_kohm():
    assert model.thermal_noise_density(1e3, 26.85) == pytest.approx(4.0704e-9, rel=1e-4)


def test_flat_density_over_the_band():
    frequency = np.geomspace(0.4e6, 20e6, 157)
    rms = model.band_rms(frequency, np.full(frequency.shape, 3e-9))
    assert rms == pytest.approx(3e-9 * math.sqrt(14.5e6), rel=1e-9)


def test_noise_gain_and_sum():
    frequency = np.geomspace(0.4e6, 20e6, 157)
    ota = np.full(frequency.shape, 2e-9)
    density = model.input_noise_density(frequency, ota, 20e-12, 1e-12, 3e-12, 6.0, 27.0)
    expected = np.sqrt((2e-9 * 24 / 20) ** 2 + model.thermal_noise_density(6.0, 27.0) ** 2
                       + model.transducer_noise_density(frequency, 27.0) ** 2)
    assert np.allclose(density, expected, rtol=1e-12)
    assert model.noise_gain(20e-12, 1e-12, 3e-12) == pytest.approx(1.2)


def test_transducer_noise_at_series_resonance():
    resonance = 1 / (2 * math.pi * math.sqrt(model.L_MOTIONAL * model.C_MOTIONAL))
    share = abs((1 / model.R_MOTIONAL)
                / (1 / model.R_MOTIONAL + 2j * math.pi * resonance * model.C_STATIC))
    assert model.transducer_noise_density(resonance, 27.0) == pytest.approx(
        model.thermal_noise_density(model.R_MOTIONAL, 27.0) * share, rel=1e-9)


def test_density_that_misses_the_band_fails():
    frequency = np.geomspace(0.6e6, 20e6, 50)
    with pytest.raises(ModelError):
        model.band_rms(frequency, np.ones(frequency.shape))


def test_gain_that_never_falls_has_no_bandwidth():
    with pytest.raises(ModelError):
        model.bandwidth(lambda f: 10.0, f_max=1e9)


# BENCH INPUTS
def test_capacitor_bank_from_a_run():
    names = [f"i(v{node}_{code}_{driven})" for code in bench.CODES for driven in ("inn", "out")
             for node in ("rx", "inn", "out")]
    bank = bench.bank_parameters(bench.read_table(os.path.join(CASES, "model_bank_ac.txt"), names))
    unit = bank["32db"]["c_f"]
    assert bank["32db"]["c_s"] == pytest.approx(22.5e-12, rel=0.01)
    for code, units in (("26db", 2), ("22p5db", 3), ("20db", 4)):
        assert bank[code]["c_f"] == pytest.approx(units * unit, rel=0.01)
        assert bank[code]["c_s"] == pytest.approx(bank["32db"]["c_s"], rel=1e-6)


def test_table_without_a_column_fails(tmp_path):
    lines = open(os.path.join(CASES, "model_bank_ac.txt")).read().splitlines()
    cut = [" ".join(line.split()[:-2]) for line in lines]
    path = tmp_path / "bank_ac.txt"
    path.write_text("\n".join(cut) + "\n")
    with pytest.raises(ModelError):
        bench.read_table(str(path), ["i(vout_20db_out)"])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "bank_ac.txt"
    text = open(os.path.join(CASES, "model_bank_ac.txt")).read()
    lines = text.splitlines()
    lines[1] = lines[1].replace("e-", "q-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError):
        bench.read_table(str(path), ["i(vrx_32db_inn)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(ModelError):
        bench.read_table(str(tmp_path / "ota_ac.txt"), ["i(vshort_t)"])


def test_switch_resistance_from_a_log():
    text = open(os.path.join(CASES, "model_switch.log")).read()
    assert bench.read_values(text, ("switch_ohm",))["switch_ohm"] == pytest.approx(5.40221)


def test_log_without_the_value_fails():
    text = open(os.path.join(CASES, "model_switch.log")).read()
    with pytest.raises(ModelError):
        bench.read_values(text.replace("switch_ohm", "switch_r"), ("switch_ohm",))
    with pytest.raises(ModelError):
        bench.read_values(text.replace("5.40221", "5.4o221"), ("switch_ohm",))


def test_bench_without_a_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 2


# NGSPICE
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")


@needs_ngspice
def test_deck_with_an_unknown_cell_fails(tmp_path):
    deck = "unknown cell\nx1 a 0 nosuchcell\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ModelError):
        bench.run_deck(str(tmp_path), "broken", deck)


@needs_ngspice
def test_deck_that_writes_no_table_fails(tmp_path):
    deck = "divider\nv1 a 0 dc 1 ac 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ModelError):
        bench.run_deck(str(tmp_path), "quiet", deck, ("divider_ac.txt",))


@needs_ngspice
def test_deck_and_table_of_a_divider(tmp_path):
    deck = ("divider\nv1 a 0 dc 0 ac 1\nr1 a b 1k\nc1 b 0 1n\n.control\nset wr_singlescale\n"
            "set wr_vecnames\nac dec 10 1k 1meg\nwrdata divider_ac.txt v(b)\n.endc\n.end\n")
    bench.run_deck(str(tmp_path), "divider", deck, ("divider_ac.txt",))
    table = bench.read_table(str(tmp_path / "divider_ac.txt"), ["v(b)"])
    corner = 1 / (2 * math.pi * 1e3 * 1e-9)
    value = bench.at(table, "v(b)", 1e5)
    assert value == pytest.approx(1 / (1 + 1j * 1e5 / corner), rel=1e-6)
