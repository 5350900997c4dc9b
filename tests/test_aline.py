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
    time = np.arange(0, 2e-6, 1 / aline.SIMULATION_RATE)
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
    noise = aline.band_noise(2 ** 18, frequency, np.full(50, 4e-9), rng, (0.5e6, 15e6), rate=160e6)
    assert np.std(noise) == pytest.approx(4e-9 * math.sqrt(14.5e6), rel=0.02)


def test_records_repeat_with_the_seed():
    first = aline.band_noise(4096, [1e5, 1e8], [1e-9, 1e-9], np.random.default_rng(aline.SEED), (1e5, 1e8))
    second = aline.band_noise(4096, [1e5, 1e8], [1e-9, 1e-9], np.random.default_rng(aline.SEED), (1e5, 1e8))
    assert np.array_equal(first, second)


# FOLDING AND QUANTISATION
def test_noise_above_the_adc_band_folds_into_the_samples():
    # 200 MHz of white noise at 4 nV/sqrt(Hz), all of it above 20 MHz, keeps its whole power
    rng = np.random.default_rng(5)
    noise = aline.band_noise(2 ** 21, [1e8, 3e8], [4e-9, 4e-9], rng, (1e8, 3e8))
    samples = aline.sample(noise)
    assert len(samples) == 2 ** 21 // aline.OVERSAMPLING + 1
    assert np.std(samples) == pytest.approx(4e-9 * math.sqrt(200e6), rel=0.03)


def test_tone_folds_to_its_alias():
    # 75 MHz sampled at 40 MS/s lands at 5 MHz, 115 MHz at 5 MHz too, 95 MHz at 15 MHz
    time = np.arange(2 ** 16 * aline.OVERSAMPLING) / aline.SIMULATION_RATE
    for tone, alias in ((75e6, 5e6), (115e6, 5e6), (95e6, 15e6)):
        samples = aline.sample(np.sin(2 * math.pi * tone * time))
        spectrum = np.abs(np.fft.rfft(samples))
        frequency = np.fft.rfftfreq(len(samples), 1 / aline.ADC_RATE)
        assert frequency[np.argmax(spectrum)] == pytest.approx(alias, abs=1e3)


def test_quantisation_step_of_10_bits_over_0p3_vpp():
    assert aline.quantisation_step() == pytest.approx(0.3 / 1024, rel=1e-12)
    assert aline.quantisation_noise_rms() == pytest.approx(84.57e-6, rel=1e-3)


def test_quantiser_error_is_a_step_over_root_12():
    ramp = np.linspace(-0.14, 0.14, 1_000_001)
    levels = aline.quantise(ramp)
    assert np.unique(np.round(np.diff(np.unique(levels)), 12)) == pytest.approx([0.3 / 1024], rel=1e-9)
    assert np.sqrt(np.mean((levels - ramp) ** 2)) == pytest.approx(0.3 / 1024 / math.sqrt(12), rel=0.01)


def test_quantiser_saturates_at_full_scale():
    step = 0.3 / 1024
    assert aline.quantise(np.array([1.0, -1.0, 0.0])) == pytest.approx([0.15 - step / 2, -0.15 + step / 2, step / 2])


def test_noise_share_of_a_band():
    frequency = np.linspace(0, 1e9, 1001)
    response = np.full(len(frequency), 2.0 + 0j)
    share = aline.noise_share(frequency, response, [1e6, 2e9], [1e-9, 1e-9], (8e8, 1e9))
    assert share == pytest.approx(201 / 1000, rel=1e-9)


# MODEL INPUTS
def model_tables(noise_top=2e9, density=1e-9):
    frequency = np.geomspace(0.4e6, noise_top, 60)
    return {"ota": {"noise_frequency": frequency.tolist(), "noise_density": [density] * 60},
            "buffer": {"frequency": np.geomspace(1e5, 2e9, 40).tolist()}}


def test_noise_table_ending_under_the_simulated_band_fails():
    aline.check_tables(model_tables())
    with pytest.raises(aline.ModelError, match="noise density ends at 20 MHz"):
        aline.check_tables(model_tables(noise_top=20e6))


def test_noise_table_with_a_bad_value_fails():
    with pytest.raises(aline.ModelError, match="not a positive number"):
        aline.check_tables(model_tables(density=float("nan")))


def test_truncated_noise_table_fails_the_records(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"parameters": model_tables(noise_top=20e6)}))
    assert aline.main([str(path), str(tmp_path / "aline"), str(tmp_path / "a.png")]) == 2
    assert not (tmp_path / "a.png").exists()


def test_garbled_model_results_fail(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"parameters": {"ota": [1, 2')
    assert aline.main([str(path), str(tmp_path / "aline"), str(tmp_path / "a.png")]) == 2


def test_missing_model_results_fail(tmp_path):
    status = aline.main([str(tmp_path / "model.json"), str(tmp_path / "aline"), str(tmp_path / "a.png")])
    assert status == 2


def test_results_without_parameters_fail(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"figures": {"f3db_mhz": 50.0}}))
    assert aline.main([str(path), str(tmp_path / "aline"), str(tmp_path / "a.png")]) == 2
