#!/usr/bin/env python3
"""The datasheet's plots, from the run folders that `make plots` leaves under build/plots/."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from waveform import MeasurementError, read_table  # noqa: E402

CODES = {"0": "00, 32 dB", "1": "01, 26 dB", "2": "10, 22.5 dB", "3": "11, 20 dB"}
SIZE = (6.0, 3.6)
DPI = 90


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"datasheet_plots: wrote {path}")


def gain_plot(runs, path):
    figure, axis = plt.subplots(figsize=SIZE)
    for code, label in CODES.items():
        table = read_table(runs / f"matrix/spec/matrix/tt_code_{code}.0/matrix_ac.txt", {"gain": "gain_db"})
        axis.semilogx(table["time"], table["gain"], label=f"G = {label}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("Gain at tt, 27 C, extracted core")
    axis.set_ylim(0, 40)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    finish(figure, path)


def noise_plot(runs, path):
    table = read_table(runs / "noise/spec/noise/tt/noise_density.txt", {"density": "inoise_spectrum"})
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(table["time"], table["density"] * 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_title("Input-referred noise density at 32 dB, tt, 27 C")
    axis.grid(True, which="both", alpha=0.3)
    finish(figure, path)


def transient_plot(runs, path):
    waves = read_table(runs / "system/spec/system/tt/system.txt",
                       {"out": "out", "pd": "pd", "tx_en": "tx_en", "rst": "xdut.rst"})
    time = waves["time"] * 1e6
    figure, (wake, recover) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]), sharey=True)
    for axis, start, stop, title in ((wake, 0, 2.5, "Wake-up from PD release"),
                                     (recover, 5.3, 8.0, "Transmit and recovery")):
        chosen = (time >= start) & (time <= stop)
        axis.plot(time[chosen], waves["out"][chosen], label="OUT")
        axis.plot(time[chosen], 0.1 * waves["pd"][chosen], label="PD / 10", alpha=0.6)
        axis.plot(time[chosen], 0.1 * waves["tx_en"][chosen] + 0.2, label="TX_EN / 10 + 0.2", alpha=0.6)
        axis.plot(time[chosen], 0.1 * waves["rst"][chosen] + 0.4, label="reset / 10 + 0.4", alpha=0.6)
        axis.set_xlabel("time (us)")
        axis.set_title(title)
        axis.grid(True, alpha=0.3)
    wake.set_ylabel("V")
    recover.legend(fontsize=7, loc="upper right")
    finish(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="folder holding the matrix, noise and system runs")
    parser.add_argument("output", type=Path, help="folder for the PNG files")
    args = parser.parse_args(argv)
    try:
        gain_plot(args.runs, args.output / "gain.png")
        noise_plot(args.runs, args.output / "noise_density.png")
        transient_plot(args.runs, args.output / "transients.png")
    except (MeasurementError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
