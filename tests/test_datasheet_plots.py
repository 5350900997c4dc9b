import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_plots as dp  # noqa: E402


def test_gain_plot_from_tables(tmp_path):
    frequency = np.logspace(5, 9, 50)
    for code in dp.CODES:
        folder = tmp_path / f"matrix/spec/matrix/tt_code_{code}.0"
        folder.mkdir(parents=True)
        gain = 32 - 20 * np.log10(np.hypot(1, frequency / 50e6))
        np.savetxt(folder / "matrix_ac.txt", np.column_stack([frequency, gain]), header="frequency gain_db", comments="")
    dp.gain_plot(tmp_path, tmp_path / "gain.png")
    assert (tmp_path / "gain.png").stat().st_size > 1000


def test_missing_runs_fail(tmp_path, capsys):
    assert dp.main([str(tmp_path / "none"), str(tmp_path)]) == 2
    assert "datasheet_plots" in capsys.readouterr().err
