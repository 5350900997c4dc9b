#!/usr/bin/env python3
import argparse
import csv
import json
import math
import os
import sys

import numpy as np

import areta_model as model
import model_bench
from areta_model import ModelError

# PHYSICAL CONSTANTS
# Diagnostic Ultrasound: Physics and Equipment, 2nd edition, chapter 2 (Physics), speed of sound
SPEED_OF_SOUND = 1540.0         # m/s, the soft-tissue average that scanners assume
# Diagnostic Ultrasound: Physics and Equipment, 2nd edition, chapter 2 (Physics), attenuation
ATTENUATION = 0.6               # dB/cm/MHz one way, a soft-tissue average, taken over the round trip

# ECHOES
CENTRE_FREQUENCY = 10e6         # the transducer's and the transmit burst's
BURST_CYCLES = 7                # the specification's transmit burst
ECHO_AT_1CM = 10e-3             # V peak, open-circuit echo of the strongest reflector at 1 cm
DEPTHS_CM = np.arange(1.0, 15.0 + 1e-9, 0.5)

# RECEIVER
SAMPLE_RATE = 160e6
OUTPUT_SWING = 0.15             # V either side of the output's DC level, the 0.3 Vpp of the gain rows
SEED = 1


def echo_time(depth_cm):
    return 2 * depth_cm / 100 / SPEED_OF_SOUND


def echo_amplitude(depth_cm, reference=ECHO_AT_1CM, attenuation=ATTENUATION,
                   frequency=CENTRE_FREQUENCY):
    """Round-trip attenuation over the depth, and the scattered wave's spherical spreading
    from a point reflector."""
    loss_db = attenuation * frequency / 1e6 * 2 * (depth_cm - 1.0)
    return reference * 10 ** (-loss_db / 20) / depth_cm


def burst(time):
    """Hann-windowed tone burst starting at time zero."""
    length = BURST_CYCLES / CENTRE_FREQUENCY
    inside = (time >= 0) & (time < length)
    window = np.where(inside, 0.5 - 0.5 * np.cos(2 * math.pi * time / length), 0.0)
    return window * np.sin(2 * math.pi * CENTRE_FREQUENCY * time)


def echo_record(time, depths_cm):
    record = np.zeros_like(time)
    for depth in depths_cm:
        record += echo_amplitude(depth) * burst(time - echo_time(depth))
    return record


def through(record, response):
    """A record through a transfer function given on the record's FFT bins."""
    return np.fft.irfft(np.fft.rfft(record) * response, n=len(record))


def band_filter(record, band=model.NOISE_BAND):
    frequency = np.fft.rfftfreq(len(record), 1 / SAMPLE_RATE)
    keep = (frequency >= band[0]) & (frequency <= band[1])
    return through(record, keep.astype(float))


def band_noise(length, frequency_table, density_table, rng, band=model.NOISE_BAND):
    """Gaussian noise with the given one-sided density inside the band and none outside."""
    frequency = np.fft.rfftfreq(length, 1 / SAMPLE_RATE)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    density = np.zeros_like(frequency)
    density[inside] = np.interp(np.log(frequency[inside]), np.log(frequency_table), density_table)
    # each bin carries density^2 * fs / 2 * N of power in numpy's unnormalised FFT
    scale = density * math.sqrt(SAMPLE_RATE * length / 4)
    spectrum = scale * (rng.standard_normal(len(frequency)) + 1j * rng.standard_normal(len(frequency)))
    return np.fft.irfft(spectrum, n=length)


def zero_db_depth(depths_cm, snr_db):
    """Depth where the SNR first falls through 0 dB, linear between reflectors; None if it never does."""
    for k in range(1, len(depths_cm)):
        if snr_db[k - 1] >= 0 > snr_db[k]:
            share = snr_db[k - 1] / (snr_db[k - 1] - snr_db[k])
            return depths_cm[k - 1] + share * (depths_cm[k] - depths_cm[k - 1])
    if snr_db[0] < 0:
        return depths_cm[0]
    return None


def code_response(parameters, code, time):
    frequency = np.fft.rfftfreq(len(time), 1 / SAMPLE_RATE)
    table = parameters["buffer"]["frequency"]
    gain_at = model_bench.code_gain(parameters, code, source=True)
    return np.array([gain_at(min(max(f, table[0]), table[-1])) for f in frequency])


def code_noise_density(parameters, code):
    arguments = model_bench.code_arguments(parameters, code)
    ota = parameters["ota"]
    return ota["noise_frequency"], model.input_noise_density(
        ota["noise_frequency"], ota["noise_density"], arguments["c_s"], arguments["c_f"],
        arguments["c_in"], parameters["switch_ohm"], parameters["temperature"])


def echo_windows(time):
    length = BURST_CYCLES / CENTRE_FREQUENCY
    return [(time >= echo_time(depth)) & (time < echo_time(depth) + length) for depth in DEPTHS_CM]


def reflector_snr(time, response, noise_power):
    """Each reflector's echo alone through the code and the output swing, its power over its burst
    against the noise power. Taken one at a time, so no other echo's filter tails reach the window."""
    snr, clipped = [], []
    for depth, window in zip(DEPTHS_CM, echo_windows(time)):
        echo = through(echo_amplitude(depth) * burst(time - echo_time(depth)), response)
        clipped.append(bool(np.max(np.abs(echo[window])) >= OUTPUT_SWING))
        clean = band_filter(np.clip(echo, -OUTPUT_SWING, OUTPUT_SWING))
        snr.append(10 * math.log10(float(np.mean(clean[window] ** 2)) / noise_power))
    return np.array(snr), clipped


def records(parameters):
    duration = echo_time(DEPTHS_CM[-1]) + 2e-6
    time = np.arange(int(duration * SAMPLE_RATE)) / SAMPLE_RATE
    rng = np.random.default_rng(SEED)
    result = {}
    for code, (_, _, nominal) in model_bench.CODES.items():
        response = code_response(parameters, code, time)
        frequency, density = code_noise_density(parameters, code)
        noise = through(band_noise(len(time), frequency, density, rng), response)
        signal = through(echo_record(time, DEPTHS_CM), response)
        record = band_filter(np.clip(signal + noise, -OUTPUT_SWING, OUTPUT_SWING))
        noise_power = float(np.mean(band_filter(noise) ** 2))
        snr, clipped = reflector_snr(time, response, noise_power)
        result[code] = {
            "nominal_db": nominal,
            "input_uvrms": model.band_rms(frequency, density) * 1e6,
            "output_noise_mvrms": math.sqrt(noise_power) * 1e3,
            "snr_db": snr.tolist(),
            "clipped": clipped,
            "zero_db_depth_cm": zero_db_depth(DEPTHS_CM, snr),
            "record": record,
        }
    return time, result


def write_summary(folder, time, result):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "snr.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["depth_cm"] + [f"snr_{code}" for code in result]
                        + [f"clipped_{code}" for code in result])
        for k, depth in enumerate(DEPTHS_CM):
            writer.writerow([f"{depth:.1f}"] + [f"{result[c]['snr_db'][k]:.2f}" for c in result]
                            + [int(result[c]["clipped"][k]) for c in result])
    summary = {
        code: {key: value for key, value in entry.items() if key != "record"}
        for code, entry in result.items()
    }
    summary["depths_cm"] = DEPTHS_CM.tolist()
    summary["constants"] = {
        "speed_of_sound_m_s": SPEED_OF_SOUND, "attenuation_db_cm_mhz": ATTENUATION,
        "centre_frequency_hz": CENTRE_FREQUENCY, "burst_cycles": BURST_CYCLES,
        "echo_at_1cm_v": ECHO_AT_1CM, "output_swing_v": OUTPUT_SWING,
        "sample_rate_hz": SAMPLE_RATE, "seed": SEED,
    }
    with open(os.path.join(folder, "summary.json"), "w") as handle:
        json.dump(summary, handle, indent=1)
    np.savez_compressed(os.path.join(folder, "records.npz"), time=time.astype(np.float32),
                        **{code: entry["record"].astype(np.float32) for code, entry in result.items()})


def plot(path, result):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for code, entry in result.items():
        line, = axes.plot(DEPTHS_CM, entry["snr_db"], marker=".", label=f"{entry['nominal_db']:g} dB")
        clipped = np.array(entry["clipped"])
        axes.plot(DEPTHS_CM[clipped], np.array(entry["snr_db"])[clipped], "x", color=line.get_color())
    axes.axhline(0, color="grey", linewidth=0.8)
    axes.set_xlabel("reflector depth (cm)")
    axes.set_ylabel("echo SNR (dB)")
    lowest = min(min(entry["snr_db"]) for entry in result.values())
    axes.set_ylim(10 * math.floor(lowest / 10) - 10, 70)
    axes.set_title("A-line echo SNR from the model at tt, 10 MHz, "
                   f"{ATTENUATION:g} dB/cm/MHz", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(title="gain code (x: output clipped)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("model", help="model.json from the model bench at tt")
    parser.add_argument("folder", help="where the records' summary goes")
    parser.add_argument("picture", help="PNG of SNR against depth")
    args = parser.parse_args(argv)
    try:
        with open(args.model) as handle:
            parameters = json.load(handle)["parameters"]
        time, result = records(parameters)
    except (OSError, KeyError, ValueError, ModelError) as error:
        print(f"aline: {error}", file=sys.stderr)
        return 2
    write_summary(args.folder, time, result)
    plot(args.picture, result)
    for code, entry in result.items():
        depth = entry["zero_db_depth_cm"]
        where = f"{depth:.2f} cm" if depth is not None else "beyond the last reflector"
        print(f"{code}: input noise {entry['input_uvrms']:.2f} uVrms, SNR {entry['snr_db'][0]:.1f} dB "
              f"at 1 cm, 0 dB at {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
