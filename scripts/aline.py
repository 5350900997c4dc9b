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

# RECEIVER AND ADC
ADC_RATE = 40e6                 # the macro's clock
OVERSAMPLING = 80               # simulation steps per ADC sample, so the noise runs to 1.6 GHz
SIMULATION_RATE = ADC_RATE * OVERSAMPLING
ADC_BITS = 10
OUTPUT_SWING = 0.15             # V either side of the output's DC level, the 0.3 Vpp of the gain rows
FULL_SCALE = 2 * OUTPUT_SWING   # V peak to peak, the ADC's input range about the output's DC level
TOP_BAND = (SIMULATION_RATE / 4, SIMULATION_RATE / 2)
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


def band_noise(length, frequency_table, density_table, rng, band, rate=SIMULATION_RATE):
    """Gaussian noise with the given one-sided density inside the band and none outside."""
    frequency = np.fft.rfftfreq(length, 1 / rate)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    density = np.zeros_like(frequency)
    density[inside] = np.interp(np.log(frequency[inside]), np.log(frequency_table), density_table)
    # each bin carries density^2 * fs / 2 * N of power in numpy's unnormalised FFT
    scale = density * math.sqrt(rate * length / 4)
    spectrum = scale * (rng.standard_normal(len(frequency)) + 1j * rng.standard_normal(len(frequency)))
    return np.fft.irfft(spectrum, n=length)


# ADC
def sample(record, oversampling=OVERSAMPLING):
    """The ADC's samples of a record at the simulation rate. The sampling capacitor tracks the
    buffer output with no filter in front, so everything above 20 MHz folds into the samples."""
    return record[::oversampling]


def quantisation_step(bits=ADC_BITS, full_scale=FULL_SCALE):
    return full_scale / 2 ** bits


def quantisation_noise_rms(bits=ADC_BITS, full_scale=FULL_SCALE):
    return quantisation_step(bits, full_scale) / math.sqrt(12)


def quantise(samples, bits=ADC_BITS, full_scale=FULL_SCALE):
    """Mid-rise quantiser over the full scale about zero, saturating at its end codes."""
    step = quantisation_step(bits, full_scale)
    code = np.clip(np.floor(np.asarray(samples) / step), -2 ** (bits - 1), 2 ** (bits - 1) - 1)
    return (code + 0.5) * step


def zero_db_depth(depths_cm, snr_db):
    """Depth where the SNR first falls through 0 dB, linear between reflectors; None if it never does."""
    for k in range(1, len(depths_cm)):
        if snr_db[k - 1] >= 0 > snr_db[k]:
            share = snr_db[k - 1] / (snr_db[k - 1] - snr_db[k])
            return depths_cm[k - 1] + share * (depths_cm[k] - depths_cm[k - 1])
    if snr_db[0] < 0:
        return depths_cm[0]
    return None


# MODEL
def check_tables(parameters):
    """The model's noise density and buffer response must reach the top of the simulated band,
    because the folded noise is taken over all of it."""
    top = SIMULATION_RATE / 2
    noise_frequency = np.asarray(parameters["ota"]["noise_frequency"], dtype=float)
    noise_density = np.asarray(parameters["ota"]["noise_density"], dtype=float)
    buffer_frequency = np.asarray(parameters["buffer"]["frequency"], dtype=float)
    if noise_frequency.shape != noise_density.shape or noise_frequency.size < 2:
        raise ModelError("noise density table is empty or its columns differ in length")
    if not (np.all(np.isfinite(noise_density)) and np.all(noise_density > 0)):
        raise ModelError("noise density table holds a value that is not a positive number")
    if np.any(np.diff(noise_frequency) <= 0) or np.any(np.diff(buffer_frequency) <= 0):
        raise ModelError("a frequency table does not rise")
    if noise_frequency[-1] < top:
        raise ModelError(f"noise density ends at {noise_frequency[-1] / 1e6:g} MHz, "
                         f"under the records' {top / 1e6:g} MHz")
    if buffer_frequency[-1] < top:
        raise ModelError(f"buffer response ends at {buffer_frequency[-1] / 1e6:g} MHz, "
                         f"under the records' {top / 1e6:g} MHz")


def code_response(parameters, code, frequency):
    """Source behind the transducer capacitance to the buffer output. Bins under the buffer
    table's first frequency take its value there."""
    lowest = parameters["buffer"]["frequency"][0]
    gain_at = model_bench.code_gain(parameters, code, source=True)
    return gain_at(np.maximum(np.asarray(frequency, dtype=float), lowest))


def code_noise_density(parameters, code):
    arguments = model_bench.code_arguments(parameters, code)
    ota = parameters["ota"]
    return np.asarray(ota["noise_frequency"]), model.input_noise_density(
        ota["noise_frequency"], ota["noise_density"], arguments["c_s"], arguments["c_f"],
        arguments["c_in"], parameters["switch_ohm"], parameters["temperature"])


def noise_share(frequency, response, frequency_table, density_table, band):
    """Share of the output noise power that comes from the band."""
    inside = frequency >= frequency_table[0]
    power = np.zeros_like(frequency)
    power[inside] = np.abs(response[inside]) ** 2 * np.interp(
        np.log(frequency[inside]), np.log(frequency_table), np.asarray(density_table) ** 2)
    in_band = (frequency >= band[0]) & (frequency <= band[1])
    return float(np.sum(power[in_band]) / np.sum(power))


# RECORDS
def echo_windows(adc_time):
    length = BURST_CYCLES / CENTRE_FREQUENCY
    return [(adc_time >= echo_time(depth)) & (adc_time < echo_time(depth) + length) for depth in DEPTHS_CM]


def reflector_snr(time, response, noise_power):
    """Each reflector's echo alone through the code into the ADC's range, its power over its burst
    against the noise power. Taken one at a time, so no other echo's tails reach the window."""
    adc_time = sample(time)
    snr, clipped = [], []
    for depth, window in zip(DEPTHS_CM, echo_windows(adc_time)):
        echo = sample(through(echo_amplitude(depth) * burst(time - echo_time(depth)), response))
        clipped.append(bool(np.max(np.abs(echo[window])) >= FULL_SCALE / 2))
        clean = np.clip(echo, -FULL_SCALE / 2, FULL_SCALE / 2)
        snr.append(10 * math.log10(float(np.mean(clean[window] ** 2)) / noise_power))
    return np.array(snr), clipped


def records(parameters):
    check_tables(parameters)
    duration = echo_time(DEPTHS_CM[-1]) + 2e-6
    length = OVERSAMPLING * int(duration * ADC_RATE)
    time = np.arange(length) / SIMULATION_RATE
    frequency = np.fft.rfftfreq(length, 1 / SIMULATION_RATE)
    rng = np.random.default_rng(SEED)
    result = {}
    for code, (_, _, nominal) in model_bench.CODES.items():
        response = code_response(parameters, code, frequency)
        table_frequency, density = code_noise_density(parameters, code)
        band = (table_frequency[0], SIMULATION_RATE / 2)
        noise = through(band_noise(length, table_frequency, density, rng, band), response)
        signal = through(echo_record(time, DEPTHS_CM), response)

        analog_power = float(np.mean(sample(noise) ** 2))
        noise_power = analog_power + quantisation_noise_rms() ** 2
        gain = abs(code_response(parameters, code, [CENTRE_FREQUENCY])[0])
        snr, clipped = reflector_snr(time, response, noise_power)
        result[code] = {
            "nominal_db": nominal,
            "band_start_hz": float(band[0]),
            "input_uvrms": model.band_rms(table_frequency, density) * 1e6,
            "output_noise_uvrms": math.sqrt(analog_power) * 1e6,
            "top_band_share": noise_share(frequency, response, table_frequency, density, TOP_BAND),
            "adc_noise_uvrms": math.sqrt(noise_power) * 1e6,
            "gain_10mhz": gain,
            "referred_uvrms": math.sqrt(noise_power) / gain * 1e6,
            "snr_db": snr.tolist(),
            "clipped": clipped,
            "zero_db_depth_cm": zero_db_depth(DEPTHS_CM, snr),
            "record": quantise(sample(signal + noise)),
        }
    return sample(time), result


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
        "echo_at_1cm_v": ECHO_AT_1CM, "adc_rate_hz": ADC_RATE, "adc_bits": ADC_BITS,
        "full_scale_vpp": FULL_SCALE, "simulation_rate_hz": SIMULATION_RATE, "seed": SEED,
    }
    with open(os.path.join(folder, "summary.json"), "w") as handle:
        json.dump(summary, handle, indent=1)
    np.savez_compressed(os.path.join(folder, "records.npz"), time=time.astype(np.float32),
                        **{code: entry["record"].astype(np.float32) for code, entry in result.items()})


def plot(path, result):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for code, entry in result.items():
        line, = axes.plot(DEPTHS_CM, entry["snr_db"], marker=".", label=f"{entry['nominal_db']:g} dB")
        clipped = np.array(entry["clipped"])
        axes.plot(DEPTHS_CM[clipped], np.array(entry["snr_db"])[clipped], "x", color=line.get_color())
    axes.axhline(0, color="grey", linewidth=0.8)
    axes.set_xlabel("reflector depth (cm)")
    axes.set_ylabel("echo SNR at the ADC (dB)")
    # the deep reflectors fall far under 0 dB, so the axis keeps to where the codes part
    axes.set_ylim(-40, 60)
    axes.set_title(f"A-line echo SNR from the model at tt, {ADC_RATE / 1e6:g} MS/s, "
                   f"{ADC_BITS} bits over {FULL_SCALE:g} Vpp", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(title="gain code (x: output clipped)")
    figure.text(0.99, 0.01, "generated by make aline (scripts/aline.py)", ha="right", va="bottom",
                fontsize=7, color="grey")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def report(result):
    lines = [
        f"ADC: {ADC_RATE / 1e6:g} MS/s, {ADC_BITS} bits over {FULL_SCALE:g} Vpp about the output's DC level, "
        f"step {quantisation_step() * 1e3:.3f} mV, quantisation noise {quantisation_noise_rms() * 1e6:.1f} uVrms",
        f"model noise from {min(e['band_start_hz'] for e in result.values()) / 1e6:g} MHz to "
        f"{SIMULATION_RATE / 2e6:g} MHz, folded into 0 to {ADC_RATE / 2e6:g} MHz by the sampling",
        "",
        "code    in 0.5-15 MHz  out folded  share above 800 MHz  with ADC  gain 10 MHz  at input  0 dB depth",
    ]
    for code, entry in result.items():
        depth = entry["zero_db_depth_cm"]
        where = f"{depth:.2f} cm" if depth is not None else "beyond 15 cm"
        lines.append(f"{code:<7} {entry['input_uvrms']:8.2f} uV  {entry['output_noise_uvrms']:7.1f} uV"
                     f"  {100 * entry['top_band_share']:14.2f} %  {entry['adc_noise_uvrms']:7.1f} uV"
                     f"  {entry['gain_10mhz']:11.2f}  {entry['referred_uvrms']:6.2f} uV  {where:>10}")
    lines += ["", "echo SNR at the ADC (dB), c: output clipped",
              "depth cm " + "".join(f"{code:>10}" for code in result)]
    for k, depth in enumerate(DEPTHS_CM):
        cells = "".join(f"{entry['snr_db'][k]:9.1f}{'c' if entry['clipped'][k] else ' '}"
                        for entry in result.values())
        lines.append(f"{depth:8.1f} {cells}")
    return "\n".join(lines)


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
    except (OSError, KeyError, TypeError, ValueError, ModelError) as error:
        print(f"aline: {error}", file=sys.stderr)
        return 2
    write_summary(args.folder, time, result)
    plot(args.picture, result)
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
