#!/usr/bin/env python3
"""Figures of the overload bench: an echo several times the output range, then the baseline."""
import argparse
import os
import sys

import numpy as np

from measure_system import first_crossing, sample_instants, settling_time, window_mean
from waveform import MeasurementError, read_table, report

SIGNALS = {
    "out": "out",
    "hold": "xadc.hold",
    "tx": "tx",
    "echo": "echo",
    "clk": "clk",
    "vdd": "vdd",
    "rst": "xdut.rst",
    "ota_out": "xdut.xrx.ota_out",
    "inn": "xdut.xrx.xpre.inn",
    "vcm": "xdut.xrx.vcm",
}

PRE_ECHO = 300e-9
BASELINE_WINDOW = (1e-6, 2e-6)
TOLERANCES_MV = (20, 5)
ECHO_FRACTION = 0.1


def echo_span(time, echo):
    """First and last instants at which the echo source exceeds a tenth of its peak."""
    peak = float(np.max(np.abs(echo)))
    if peak == 0.0:
        raise MeasurementError("no echo")
    active = np.nonzero(np.abs(echo) > ECHO_FRACTION * peak)[0]
    return time[active[0]], time[active[-1]], peak


def measure(waves):
    time = waves["time"]
    logic = 0.5 * float(np.median(waves["vdd"]))
    start, end, peak = echo_span(time, waves["echo"])
    if end + BASELINE_WINDOW[1] > time[-1]:
        raise MeasurementError("the run ends less than 2 us after the echo")
    release = first_crossing(time, waves["rst"], logic, rising=False, what="reset release")
    if release > start - PRE_ECHO:
        raise MeasurementError("the reset is still held before the echo")

    instants, samples = sample_instants(waves)
    before = window_mean(instants, samples, start - PRE_ECHO, start, "pre-echo")
    during = (time >= start) & (time <= end)
    figures = {
        "echo_source_mv": peak * 1e3,
        "echo_duration_us": (end - start) * 1e6,
        "ota_out_min_v": float(np.min(waves["ota_out"][during])),
        "ota_out_max_v": float(np.max(waves["ota_out"][during])),
        "summing_node_mv": float(np.max(np.abs(waves["inn"] - waves["vcm"])[during])) * 1e3,
    }
    for tolerance in TOLERANCES_MV:
        try:
            figures[f"recovery_{tolerance}mv_us"] = settling_time(instants, samples, end, time[-1], before,
                                                                   tolerance * 1e-3) * 1e6
        except MeasurementError:
            print(f"measure_overload: the output is not back within {tolerance} mV by the end of the run",
                  file=sys.stderr)
    figures["baseline_mv"] = (window_mean(instants, samples, end + BASELINE_WINDOW[0], end + BASELINE_WINDOW[1],
                                          "baseline") - before) * 1e3
    figures["baseline_end_mv"] = (window_mean(instants, samples, time[-1] - PRE_ECHO, time[-1], "end")
                                  - before) * 1e3
    baseline = (time >= end + BASELINE_WINDOW[0]) & (time <= end + BASELINE_WINDOW[1])
    figures["tx_baseline_mv"] = float(np.mean(waves["tx"][baseline])) * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "overload.txt"))
    args = parser.parse_args(argv)
    status, _ = report("measure_overload", lambda: measure(read_table(args.file, SIGNALS)))
    return status


if __name__ == "__main__":
    sys.exit(main())
