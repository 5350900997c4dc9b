#!/usr/bin/env python3
"""Figures of the whole-circuit bench from its waveform file (system.txt)."""
import argparse
import math
import os
import sys

import numpy as np

from waveform import MeasurementError, read_table, report, sine_amplitude

SIGNALS = {
    "out": "out",
    "hold": "xadc.hold",
    "tx": "tx",
    "rx": "xdut.xrx.rx",
    "middle": "xdut.xrx.xsw.s",
    "clk": "clk",
    "pd": "pd",
    "tx_en": "tx_en",
    "vcm": "xdut.xrx.vcm",
    "vcm_ref": "xdut.xrx.xbias.vsrc",
    "fast": "xdut.fast",
    "rst": "xdut.rst",
    "sw_g": "xdut.sw_g",
    "ready": "ready",
    "vdd": "vdd",
    "vdd5": "vdd5",
    "idd": "idd",
    "idd5": "idd5",
}

# Every thick-oxide device of the T/R switch and of each level shifter as (gate, drain, source, body).
# Keys name waveform columns; "ground" is vss.
SWITCH_DEVICES = {
    "ma": ("sw_g", "tx", "middle", "middle"),
    "mb": ("sw_g", "rx", "middle", "middle"),
    "mc": ("rtz_g", "middle", "ground", "ground"),
}
SHIFTER_DEVICES = {
    "m3": ("in", "set_n", "ground", "ground"),
    "m4": ("in_n", "set", "ground", "ground"),
    "m5": ("set", "set_n", "vgh", "vgh"),
    "m6": ("set_n", "set", "vgh", "vgh"),
    "m7": ("set", "drive", "ground", "ground"),
    "m8": ("set", "drive", "vgh", "vgh"),
    "m9": ("drive", "out", "ground", "ground"),
    "m10": ("drive", "out", "vgh", "vgh"),
    "m11": ("vgh", "vgh", "vdd5", "vdd5"),
    "m12": ("vdd", "vgh", "b1", "ground"),
    "m13": ("vdd", "b1", "b2", "ground"),
    "m14": ("vdd", "b2", "b3", "ground"),
    "m15": ("vdd", "b3", "ground", "ground"),
}
SHIFTERS = {"ls_sw": ("sw_on", "sw_g"), "ls_rtz": ("rtz", "rtz_g")}
SHIFTER_NODES = ("in_n", "set", "set_n", "drive", "vgh", "b1", "b2", "b3")
STRESS_SIGNALS = {"rtz_g": "xdut.rtz_g", "sw_on": "xdut.sw_on", "rtz": "xdut.rtz"}
STRESS_SIGNALS.update({f"{shifter}.{node}": f"xdut.x{shifter}.{node}" for shifter in SHIFTERS for node in SHIFTER_NODES})

WAKEUP_TOLERANCE = 5e-3
RECOVERY_TOLERANCE = 20e-3
VCM_TOLERANCE = 5e-3
SETTLED_AFTER = 5e-6
RECOVERY_WINDOW = 3e-6
ECHO_FREQUENCY = 10e6
CLOCK_PERIOD = 25e-9
EXPECTED_CYCLES = {"bias": 24, "settle_unclamp": 13, "return": 24, "release_unclamp": 9}
HOLD_DELAY = 6e-9
VCM_HOLD_DELAY = 50e-9
REFERENCE_SETTLED = 500e-9
MIN_AMPLITUDE = 1e-6
STEP_BEFORE = 100e-9
STEP_AFTER = (150e-9, 350e-9)


def load(path):
    return read_table(path, {**SIGNALS, **STRESS_SIGNALS})


# EDGES
def crossings(time, signal, level, rising):
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, signal, level, rising, after=-math.inf, what="edge"):
    edges = crossings(time, signal, level, rising)
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasurementError(f"no {what} after {after * 1e6:.3f} us")
    return edges[0]


def value_at(time, signal, when):
    return float(np.interp(when, time, signal))


# ADC SAMPLES
def sample_instants(waves):
    """The values the ADC converts: its capacitor shortly after each falling clock edge opens the switch."""
    level = 0.5 * np.median(waves["vdd"])
    instants = crossings(waves["time"], waves["clk"], level, rising=False)
    instants = instants[instants + HOLD_DELAY < waves["time"][-1]]
    return instants, np.interp(instants + HOLD_DELAY, waves["time"], waves["hold"])


def window_mean(instants, samples, start, stop, what):
    chosen = (instants >= start) & (instants < stop)
    if np.count_nonzero(chosen) < 4:
        raise MeasurementError(f"fewer than 4 samples in the {what} window")
    return float(np.mean(samples[chosen]))


def settling_time(instants, samples, start, stop, target, tolerance):
    """Time from start to the first sample after which every sample up to stop stays within tolerance."""
    chosen = (instants > start) & (instants < stop)
    times, values = instants[chosen], samples[chosen]
    if times.size == 0:
        raise MeasurementError("no samples in the settling window")
    outside = np.nonzero(np.abs(values - target) > tolerance)[0]
    if outside.size == 0:
        return times[0] - start
    last = outside[-1]
    if last + 1 >= times.size:
        raise MeasurementError("the output never settles inside the window")
    return times[last + 1] - start


# VCM
def frozen_vcm_error(waves, fast_fall):
    """What vcm keeps once its bypass opens, against the divider tap it settles to at DC.

    vcm is read just after the bypass has opened, so its own switch charge counts. The tap is read
    once it has settled, because the same switch kicks it for about 100 ns and it recovers, which
    vcm, held behind the pseudo-resistor, does not."""
    time = waves["time"]
    if fast_fall + REFERENCE_SETTLED > time[-1]:
        raise MeasurementError("the run ends before the vcm tap settles after fast falls")
    return (value_at(time, waves["vcm"], fast_fall + VCM_HOLD_DELAY)
            - value_at(time, waves["vcm_ref"], fast_fall + REFERENCE_SETTLED))


# RESET STEP
def reset_step(instants, samples, release):
    """Output step that the reset switch's own charge leaves once the reset opens."""
    before = window_mean(instants, samples, release - STEP_BEFORE, release, "before the reset release")
    after = window_mean(instants, samples, release + STEP_AFTER[0], release + STEP_AFTER[1],
                        "after the reset release")
    return after - before


# JUNCTIONS
def junction_forward(waves, start, stop):
    """Highest forward voltage of each switch junction (anode minus cathode) between start and stop."""
    chosen = (waves["time"] >= start) & (waves["time"] <= stop)
    tx, rx, middle = waves["tx"][chosen], waves["rx"][chosen], waves["middle"][chosen]
    dnw = waves["vdd5"][chosen]
    ground = np.zeros_like(tx)
    junctions = {
        "ma_drain": middle - tx,
        "mb_drain": middle - rx,
        "mc_drain": ground - middle,
        "mk_drain": ground - rx,
        "pwell_dnw": middle - dnw,
        "substrate_dnw": ground - dnw,
    }
    return {name: float(np.max(v)) for name, v in junctions.items()}


# GATE OXIDE
def device_stress(waves, devices):
    """Largest gate-to-drain, gate-to-source or gate-to-body voltage, either sign, of each device."""
    nodes = dict(waves)
    nodes["ground"] = np.zeros_like(waves["time"])
    return {name: max(float(np.max(np.abs(nodes[gate] - nodes[other]))) for other in others)
            for name, (gate, *others) in devices.items()}


def gate_stress(waves):
    """device_stress of the T/R switch and both level shifters."""
    devices = dict(SWITCH_DEVICES)
    for shifter, (pin_in, pin_out) in SHIFTERS.items():
        local = {"in": pin_in, "out": pin_out, "vdd": "vdd", "vdd5": "vdd5", "ground": "ground"}
        for name, terminals in SHIFTER_DEVICES.items():
            devices[f"{shifter}_{name}"] = tuple(local.get(node, f"{shifter}.{node}") for node in terminals)
    return device_stress(waves, devices)


def settled_after_release(instants, samples, origin, release, stop, target, tolerance):
    """Time from origin until the output stays within tolerance, looking only once the reset is open."""
    return release - origin + settling_time(instants, samples, release, stop, target, tolerance)


def measure(waves, echo_start):
    time = waves["time"]
    vdd = float(np.median(waves["vdd"]))
    vdd5 = float(np.median(waves["vdd5"]))
    logic = 0.5 * vdd
    instants, samples = sample_instants(waves)
    figures = {}

    # wake-up
    pd_release = first_crossing(time, waves["pd"], logic, rising=False, what="PD release")
    tx_en_rise = first_crossing(time, waves["tx_en"], logic, rising=True, after=pd_release, what="TX_EN rise")
    if tx_en_rise - pd_release < SETTLED_AFTER + 0.1e-6:
        raise MeasurementError("TX_EN rises before the settled window")
    settled = window_mean(instants, samples, pd_release + SETTLED_AFTER, tx_en_rise - 50e-9, "settled")
    reset_release = first_crossing(time, waves["rst"], logic, rising=False, after=pd_release, what="reset release")
    wakeup = settled_after_release(instants, samples, pd_release, reset_release, tx_en_rise - 50e-9, settled,
                                   WAKEUP_TOLERANCE)

    fast_fall = first_crossing(time, waves["fast"], logic, rising=False, after=pd_release, what="fast falling")
    vcm_error = frozen_vcm_error(waves, fast_fall)
    figures["vcm_error_mv"] = vcm_error * 1e3
    if abs(vcm_error) <= VCM_TOLERANCE:
        figures["wakeup_us"] = wakeup * 1e6
    figures["settled_out_v"] = settled
    figures["out_dc_mv"] = settled * 1e3
    figures["rx_at_release_mv"] = value_at(time, waves["rx"], reset_release) * 1e3
    figures["reset_step_mv"] = reset_step(instants, samples, reset_release) * 1e3
    figures["ready_before_transmit"] = 1.0 if value_at(time, waves["ready"], tx_en_rise) > logic else 0.0

    # power while listening
    listening = (time >= pd_release + SETTLED_AFTER) & (time < tx_en_rise)
    power = waves["vdd"][listening] * waves["idd"][listening] + waves["vdd5"][listening] * waves["idd5"][listening]
    figures["active_mw"] = float(np.mean(power)) * 1e3
    figures["supply_ma"] = float(np.mean(waves["idd"][listening] + waves["idd5"][listening])) * 1e3
    figures["vcm_v"] = value_at(time, waves["vcm"], tx_en_rise)

    # recovery
    tx_en_fall = first_crossing(time, waves["tx_en"], logic, rising=False, after=tx_en_rise, what="TX_EN fall")
    closing = first_crossing(time, waves["sw_g"], 0.5 * vdd5, rising=True, after=tx_en_fall, what="pair closing")
    if echo_start - closing < RECOVERY_WINDOW:
        raise MeasurementError("recovery window shorter than 3 us")
    before = window_mean(instants, samples, tx_en_rise - 300e-9, tx_en_rise, "pre-transmit")
    second_release = first_crossing(time, waves["rst"], logic, rising=False, after=closing, what="reset release after transmit")
    recovery = settled_after_release(instants, samples, closing, second_release, echo_start, before,
                                     RECOVERY_TOLERANCE)
    figures["recovery_us"] = recovery * 1e6
    figures["closing_after_burst_ns"] = (closing - tx_en_fall) * 1e9
    figures["rx_at_second_release_mv"] = value_at(time, waves["rx"], second_release) * 1e3

    # sequencer counts, a guard against flip-flops that lost state in the simulation
    fast_rise = first_crossing(time, waves["fast"], logic, rising=True, after=pd_release, what="fast rising")
    second_fast_fall = first_crossing(time, waves["fast"], logic, rising=False, after=closing, what="fast falling after transmit")
    cycles = {
        "bias": (fast_fall - fast_rise) / CLOCK_PERIOD,
        "settle_unclamp": (reset_release - fast_fall) / CLOCK_PERIOD,
        "return": (second_fast_fall - closing) / CLOCK_PERIOD,
        "release_unclamp": (second_release - second_fast_fall) / CLOCK_PERIOD,
    }
    errors = 0
    for name, count in cycles.items():
        figures[f"{name}_cycles"] = round(count, 2)
        errors += round(count) != EXPECTED_CYCLES[name]
    figures["sequence_errors"] = errors

    # junctions
    junctions = junction_forward(waves, tx_en_rise, echo_start)
    for name, value in junctions.items():
        figures[f"{name}_forward_v"] = value
    figures["junction_forward_v"] = max(junctions.values())

    # gate oxide of the 5 V devices, over the whole run
    stress = gate_stress(waves)
    for name, value in stress.items():
        figures[f"{name}_gate_v"] = value
    figures["gate_stress_v"] = max(stress.values())

    # echo
    fit_start = echo_start + 0.4e-6
    out_amplitude = sine_amplitude(time, waves["out"], ECHO_FREQUENCY, fit_start, time[-1])
    tx_amplitude = sine_amplitude(time, waves["tx"], ECHO_FREQUENCY, fit_start, time[-1])
    if min(tx_amplitude, out_amplitude) < MIN_AMPLITUDE:
        raise MeasurementError("no echo")
    figures["echo_gain_db"] = 20 * math.log10(out_amplitude / tx_amplitude)
    figures["echo_out_vpp"] = 2 * out_amplitude
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--echo-start", type=float, required=True, help="echo start in seconds")
    parser.add_argument("--file", default=None)
    args = parser.parse_args(argv)
    path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "system.txt")
    status, figures = report("measure_system", lambda: measure(load(path), args.echo_start))
    if status:
        return status
    if "wakeup_us" not in figures:
        print(f"measure_system: vcm is {figures['vcm_error_mv']:.2f} mV from its final value when fast falls, "
              "so the wake-up is not settled and no wakeup_us is given", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
