#!/usr/bin/env python3
"""Figures of the bench in which the gain code changes while listening, before a transmit."""
import argparse
import math
import os
import sys

import numpy as np

from measure_system import MIN_AMPLITUDE, first_crossing, sample_instants, value_at
from waveform import MeasurementError, read_table, report, sine_amplitude

SIGNALS = {
    "out": "out",
    "hold": "xadc.hold",
    "tx": "tx",
    "clk": "clk",
    "pd": "pd",
    "tx_en": "tx_en",
    "g0": "g0",
    "g1": "g1",
    "latched0": "xdut.gl0",
    "latched1": "xdut.gl1",
    "rst": "xdut.rst",
    "vdd": "vdd",
    "vdd5": "vdd5",
}

NEW_GAIN_DB = 20.0
BEFORE_CHANGE = 200e-9
AFTER_CHANGE = 400e-9
ECHO_SETTLE = 0.2e-6
ECHO_FREQUENCY = 10e6


def code(waves, name0, name1, when, logic):
    return int(value_at(waves["time"], waves[name1], when) > logic) * 2 + int(value_at(waves["time"], waves[name0], when) > logic)


def measure(waves, echo_start):
    time = waves["time"]
    logic = 0.5 * float(np.median(waves["vdd"]))
    figures = {}

    pd_release = first_crossing(time, waves["pd"], logic, rising=False, what="PD release")
    listening = first_crossing(time, waves["rst"], logic, rising=False, after=pd_release, what="reset release")
    change = first_crossing(time, waves["g0"] + waves["g1"], logic, rising=True, after=listening,
                            what="gain code change while listening")
    tx_en_rise = first_crossing(time, waves["tx_en"], logic, rising=True, after=change, what="TX_EN rise")
    if tx_en_rise - change < AFTER_CHANGE:
        raise MeasurementError("TX_EN rises less than 400 ns after the code changes")
    if code(waves, "g0", "g1", tx_en_rise, logic) != 3:
        raise MeasurementError("the new code is not 11 at TX_EN")

    # no excursion at the change
    instants, samples = sample_instants(waves)
    before = (instants >= change - BEFORE_CHANGE) & (instants < change)
    after = (instants >= change) & (instants < change + AFTER_CHANGE)
    if np.count_nonzero(before) < 4 or np.count_nonzero(after) < 4:
        raise MeasurementError("fewer than 4 ADC samples around the code change")
    level = float(np.mean(samples[before]))
    figures["change_step_mv"] = float(np.max(np.abs(samples[after] - level))) * 1e3
    figures["code_held_while_listening"] = 1.0 if code(waves, "latched0", "latched1", tx_en_rise - 1e-9, logic) == 0 else 0.0

    # the new code after the transmit
    tx_en_fall = first_crossing(time, waves["tx_en"], logic, rising=False, after=tx_en_rise, what="TX_EN fall")
    release = first_crossing(time, waves["rst"], logic, rising=False, after=tx_en_fall, what="reset release after transmit")
    figures["code_after_transmit"] = code(waves, "latched0", "latched1", release, logic)
    if echo_start < release:
        raise MeasurementError("the echo starts before the reset releases")
    fit_start = echo_start + ECHO_SETTLE
    out_amplitude = sine_amplitude(time, waves["out"], ECHO_FREQUENCY, fit_start, time[-1])
    tx_amplitude = sine_amplitude(time, waves["tx"], ECHO_FREQUENCY, fit_start, time[-1])
    if min(out_amplitude, tx_amplitude) < MIN_AMPLITUDE:
        raise MeasurementError("no echo")
    figures["echo_gain_db"] = 20 * math.log10(out_amplitude / tx_amplitude)
    figures["error_20db"] = figures["echo_gain_db"] - NEW_GAIN_DB
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--echo-start", type=float, required=True, help="echo start in seconds")
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "gain_change.txt"))
    args = parser.parse_args(argv)
    status, _ = report("measure_gain_change", lambda: measure(read_table(args.file, SIGNALS), args.echo_start))
    return status


if __name__ == "__main__":
    sys.exit(main())
