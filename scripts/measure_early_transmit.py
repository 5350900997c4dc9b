#!/usr/bin/env python3
"""Figures of the bench in which TX_EN rises during BIAS."""
import argparse
import os
import sys

import numpy as np

from measure_system import (CLOCK_PERIOD, EXPECTED_CYCLES, SIGNALS, VCM_TOLERANCE, first_crossing, frozen_vcm_error,
                            sample_instants)
from waveform import MeasurementError, read_table, report

EARLIEST_CYCLES = 10
SPREAD_WINDOW = 1e-6


def recovery_sequence(waves, tx_en_fall, logic, vdd5):
    """Pair closing, fast falling and reset release after TX_EN falls, with RETURN and RELEASE with
    UNCLAMP in cycles against the RTL's counts."""
    time = waves["time"]
    closing = first_crossing(time, waves["sw_g"], 0.5 * vdd5, rising=True, after=tx_en_fall, what="pair closing")
    fast_fall = first_crossing(time, waves["fast"], logic, rising=False, after=closing, what="fast falling")
    release = first_crossing(time, waves["rst"], logic, rising=False, after=fast_fall, what="reset release")
    cycles = {"return": (fast_fall - closing) / CLOCK_PERIOD, "release_unclamp": (release - fast_fall) / CLOCK_PERIOD}
    figures = {f"{name}_cycles": round(count, 2) for name, count in cycles.items()}
    figures["sequence_errors"] = sum(round(figures[f"{name}_cycles"]) != EXPECTED_CYCLES[name] for name in cycles)
    return closing, fast_fall, release, figures


def listening_spread(instants, samples, release):
    """Peak-to-peak of the ADC's samples over the last microsecond, which must follow the reset release."""
    tail = instants > instants[-1] - SPREAD_WINDOW
    if instants[-1] - release < SPREAD_WINDOW or np.count_nonzero(tail) < 4:
        raise MeasurementError("less than 1 us of listening after the reset release")
    return float(np.ptp(samples[tail])) * 1e3


def measure(waves):
    time = waves["time"]
    logic = 0.5 * float(np.median(waves["vdd"]))
    vdd5 = float(np.median(waves["vdd5"]))
    figures = {}

    pd_release = first_crossing(time, waves["pd"], logic, rising=False, what="PD release")
    tx_en_rise = first_crossing(time, waves["tx_en"], logic, rising=True, after=pd_release, what="TX_EN rise")
    if tx_en_rise - pd_release > EARLIEST_CYCLES * CLOCK_PERIOD:
        raise MeasurementError("TX_EN rises too late to land in BIAS")
    tx_en_fall = first_crossing(time, waves["tx_en"], logic, rising=False, after=tx_en_rise, what="TX_EN fall")
    closing, fast_fall, release, sequence = recovery_sequence(waves, tx_en_fall, logic, vdd5)

    vcm_error = frozen_vcm_error(waves, fast_fall)
    figures["vcm_error_mv"] = vcm_error * 1e3
    figures["vcm_charged"] = 1.0 if abs(vcm_error) <= VCM_TOLERANCE else 0.0
    figures["ready_at_end"] = 1.0 if waves["ready"][-1] > logic else 0.0

    instants, samples = sample_instants(waves)
    figures["out_spread_mv"] = listening_spread(instants, samples, release)
    figures.update(sequence)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "early_transmit.txt"))
    args = parser.parse_args(argv)
    status, _ = report("measure_early_transmit", lambda: measure(read_table(args.file, SIGNALS)))
    return status


if __name__ == "__main__":
    sys.exit(main())
