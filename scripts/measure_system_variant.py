#!/usr/bin/env python3
"""Figures of the whole-circuit runs with the burst moved: TX_EN in SETTLE, PD around TX_EN falling, a PD pulse after
TX_EN falls, TX_EN phase."""
import argparse
import os
import sys

import numpy as np

from measure_early_transmit import listening_spread, recovery_sequence
from measure_system import (CLOCK_PERIOD, RECOVERY_TOLERANCE, RECOVERY_WINDOW, SIGNALS, crossings, first_crossing,
                            junction_forward, sample_instants, settled_after_release, value_at, window_mean)
from waveform import MeasurementError, read_table, report

VARIANT_SIGNALS = {key: name for key, name in SIGNALS.items() if key not in ("vcm", "vcm_ref")}
VARIANT_SIGNALS["bias_en"] = "xdut.bias_en"
VARIANT_SIGNALS["rtz"] = "xdut.rtz"
BURST_LEAD = 100e-9
PRE_TRANSMIT = 300e-9
SUPPLY_WINDOW = 0.5e-6
OFFSET_AFTER = 1.5e-6


def measure(waves):
    time = waves["time"]
    logic = 0.5 * float(np.median(waves["vdd"]))
    vdd5 = float(np.median(waves["vdd5"]))
    figures = {}

    pd_release = first_crossing(time, waves["pd"], logic, rising=False, what="PD release")
    tx_en_rise = first_crossing(time, waves["tx_en"], logic, rising=True, after=pd_release, what="TX_EN rise")
    tx_en_fall = first_crossing(time, waves["tx_en"], logic, rising=False, after=tx_en_rise, what="TX_EN fall")
    burst = (time >= tx_en_rise + BURST_LEAD) & (time <= tx_en_fall)
    figures["gate_during_burst_v"] = float(np.max(waves["sw_g"][burst]))
    junctions = junction_forward(waves, tx_en_rise, time[-1])
    figures["junction_forward_v"] = max(junctions.values())

    # PD raised around the end of the burst
    if waves["pd"][-1] > logic:
        pd_rise = first_crossing(time, waves["pd"], logic, rising=True, after=pd_release, what="PD rise")
        figures["pd_after_tx_en_fall_ns"] = (pd_rise - tx_en_fall) * 1e9
        if time[-1] - max(pd_rise, tx_en_fall) < SUPPLY_WINDOW + 0.2e-6:
            raise MeasurementError("less than 0.7 us after PD and TX_EN to read the power-down current")
        off = (waves["sw_g"][-1] > 0.5 * vdd5) and (waves["fast"][-1] < logic) and (waves["bias_en"][-1] < logic)
        figures["off_at_end"] = 1.0 if off else 0.0
        last = time >= time[-1] - SUPPLY_WINDOW
        figures["supply_end_ua"] = float(np.mean(waves["idd"][last] + waves["idd5"][last])) * 1e6
        return figures

    # the recovery sequence, through a wake-up when a PD pulse follows the burst
    pd_pulses = crossings(time, waves["pd"], logic, rising=True)
    pd_pulses = pd_pulses[pd_pulses > pd_release]
    if pd_pulses.size:
        pd_rise = pd_pulses[0]
        pd_fall = first_crossing(time, waves["pd"], logic, rising=False, after=pd_rise, what="PD falling")
        figures["pd_after_tx_en_fall_ns"] = (pd_rise - tx_en_fall) * 1e9
        figures["pd_pulse_ns"] = (pd_fall - pd_rise) * 1e9
        closing = first_crossing(time, waves["sw_g"], 0.5 * vdd5, rising=True, after=tx_en_fall, what="pair closing")
        rtz_open = first_crossing(time, waves["rtz"], logic, rising=False, after=closing, what="rtz opening")
        fast_rise = first_crossing(time, waves["fast"], logic, rising=True, after=pd_fall, what="fast rising")
        fast_fall = first_crossing(time, waves["fast"], logic, rising=False, after=fast_rise, what="fast falling")
        release = first_crossing(time, waves["rst"], logic, rising=False, after=fast_fall, what="reset release")
        figures["closing_after_burst_ns"] = (closing - tx_en_fall) * 1e9
        figures["rtz_after_closing_cycles"] = round((rtz_open - closing) / CLOCK_PERIOD, 2)
        figures["bias_cycles"] = round((fast_fall - fast_rise) / CLOCK_PERIOD, 2)
        figures["settle_unclamp_cycles"] = round((release - fast_fall) / CLOCK_PERIOD, 2)
    else:
        closing, _, release, sequence = recovery_sequence(waves, tx_en_fall, logic, vdd5)
        figures["closing_after_burst_ns"] = (closing - tx_en_fall) * 1e9
        figures.update(sequence)
    figures["ready_at_end"] = 1.0 if waves["ready"][-1] > logic else 0.0
    figures["rx_at_release_mv"] = value_at(time, waves["rx"], release) * 1e3

    instants, samples = sample_instants(waves)
    listened = value_at(time, waves["ready"], tx_en_rise - PRE_TRANSMIT) > logic
    if listened:
        if time[-1] - closing < RECOVERY_WINDOW:
            raise MeasurementError("recovery window shorter than 3 us")
        before = window_mean(instants, samples, tx_en_rise - PRE_TRANSMIT, tx_en_rise, "pre-transmit")
        figures["recovery_us"] = settled_after_release(instants, samples, closing, release, time[-1], before,
                                                       RECOVERY_TOLERANCE) * 1e6
        if pd_pulses.size:
            nearest = np.argmin(np.abs(instants - (closing + OFFSET_AFTER)))
            figures["offset_1p5us_mv"] = (samples[nearest] - before) * 1e3
    else:
        figures["out_spread_mv"] = listening_spread(instants, samples, release)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "system_variant.txt"))
    args = parser.parse_args(argv)
    status, _ = report("measure_system_variant", lambda: measure(read_table(args.file, VARIANT_SIGNALS)))
    return status


if __name__ == "__main__":
    sys.exit(main())
