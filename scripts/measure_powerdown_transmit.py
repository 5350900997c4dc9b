#!/usr/bin/env python3
"""Figures of the bench in which TX_EN rises in power-down, with the clock running and stopped."""
import argparse
import os
import sys

import numpy as np

from measure_system import SWITCH_DEVICES, device_stress, first_crossing, junction_forward
from waveform import MeasurementError, read_table, report

BURST_LEAD = 100e-9
GATE_OPEN = 1.0
MACROS = ("run", "stop")


def signals(macro):
    return {
        f"tx_{macro}": f"tx_{macro}",
        f"rx_{macro}": f"x{macro}.xrx.rx",
        f"middle_{macro}": f"x{macro}.xrx.xsw.s",
        f"sw_g_{macro}": f"x{macro}.sw_g",
        f"rtz_g_{macro}": f"x{macro}.rtz_g",
    }


SIGNALS = {"tx_en": "tx_en", "vdd": "vdd", "vdd5": "vdd5"}
for _macro in MACROS:
    SIGNALS.update(signals(_macro))


def measure(waves):
    time = waves["time"]
    logic = 0.5 * float(np.median(waves["vdd"]))
    vdd5 = float(np.median(waves["vdd5"]))
    tx_en_rise = first_crossing(time, waves["tx_en"], logic, rising=True, what="TX_EN rise")
    tx_en_fall = first_crossing(time, waves["tx_en"], logic, rising=False, after=tx_en_rise, what="TX_EN fall")
    burst_start = tx_en_rise + BURST_LEAD
    if time[-1] < tx_en_fall + 0.5e-6:
        raise MeasurementError("less than 0.5 us of ring-down after TX_EN falls")
    burst = (time >= burst_start) & (time <= tx_en_fall)

    figures = {}
    for macro in MACROS:
        gate = waves[f"sw_g_{macro}"]
        if gate[0] < 0.5 * vdd5:
            raise MeasurementError(f"the pair of macro {macro} is open before TX_EN")
        try:
            opening = first_crossing(time, gate, GATE_OPEN, rising=False, after=tx_en_rise - 1e-9)
            figures[f"open_{macro}_ns"] = (opening - tx_en_rise) * 1e9
        except MeasurementError:
            print(f"measure_powerdown_transmit: the gate of macro {macro} never falls below {GATE_OPEN} V",
                  file=sys.stderr)
        figures[f"gate_{macro}_v"] = float(np.max(gate[burst]))
        junctions = junction_forward({"time": time, "tx": waves[f"tx_{macro}"], "rx": waves[f"rx_{macro}"],
                                      "middle": waves[f"middle_{macro}"], "vdd5": waves["vdd5"]},
                                     tx_en_rise, time[-1])
        figures[f"junction_{macro}_v"] = max(junctions.values())
        switch = {key: waves[f"{key}_{macro}"] for key in ("tx", "rx", "middle", "sw_g", "rtz_g")}
        switch["time"] = time
        figures[f"switch_gate_{macro}_v"] = max(device_stress(switch, SWITCH_DEVICES).values())
        figures[f"closed_{macro}"] = 1.0 if gate[-1] > 0.5 * vdd5 else 0.0
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "powerdown_transmit.txt"))
    args = parser.parse_args(argv)
    status, _ = report("measure_powerdown_transmit", lambda: measure(read_table(args.file, SIGNALS)))
    return status


if __name__ == "__main__":
    sys.exit(main())
