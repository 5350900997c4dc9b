import json
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import aline  # noqa: E402


def test_echo_time_of_10_cm():
    assert aline.echo_time(10.0) == pytest.approx(0.2 / 1540.0, rel=1e-12)


def test_round_trip_attenuation_and_spreading():
    # 0.6 dB/cm/MHz at 10 MHz over 2 x 4 cm, and four times the distance of the 1 cm reflector
    expected = aline.ECHO_AT_1CM * 10 ** (-0.6 * 10 * 2 * 4 / 20) / 5
    assert aline.echo_amplitude(5.0) == pytest.approx(expected, rel=1e-12)
    assert aline.echo_amplitude(1.0) == pytest.approx(aline.ECHO_AT_1CM, rel=1e-12)


def test_burst_is_seven_cycles_long():
    time = np.arange(0, 2e-6, 1 / aline.SAMPLE_RATE)
    pulse = aline.burst(time)
    assert np.all(pulse[time >= 0.7e-6] == 0)
    assert np.max(np.abs(pulse)) == pytest.approx(1.0, abs=0.02)


def test_zero_db_depth_between_reflectors():
    depths = np.array([1.0, 2.0, 3.0])
    assert aline.zero_db_depth(depths, np.array([20.0, 5.0, -5.0])) == pytest.approx(2.5)
    assert aline.zero_db_depth(depths, np.array([20.0, 10.0, 1.0])) is None
    assert aline.zero_db_depth(depths, np.array([-1.0, -2.0, -3.0])) == 1.0


def test_band_noise_has_the_density_it_was_given():
    rng = np.random.default_rng(3)
    frequency = np.geomspace(0.4e6, 20e6, 50)
    noise = aline.band_noise(2 ** 18, frequency, np.full(50, 4e-9), rng)
    assert np.std(noise) == pytest.approx(4e-9 * math.sqrt(14.5e6), rel=0.02)


def test_records_repeat_with_the_seed():
    first = aline.band_noise(4096, [1e5, 1e8], [1e-9, 1e-9], np.random.default_rng(aline.SEED))
    second = aline.band_noise(4096, [1e5, 1e8], [1e-9, 1e-9], np.random.default_rng(aline.SEED))
    assert np.array_equal(first, second)


def test_missing_model_results_fail(tmp_path):
    status = aline.main([str(tmp_path / "model.json"), str(tmp_path / "aline"), str(tmp_path / "a.png")])
    assert status == 2


def test_results_without_parameters_fail(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"figures": {"f3db_mhz": 50.0}}))
    assert aline.main([str(path), str(tmp_path / "aline"), str(tmp_path / "a.png")]) == 2
