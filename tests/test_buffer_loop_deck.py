import os
import re
import subprocess

import pytest

DECK = os.path.join(os.path.dirname(__file__), "..", "benches", "buffer_loop.spice")


def worse_code_lines():
    """The deck's own lines that pick the worse margin, from their label to the figure's echo."""
    with open(DECK) as handle:
        lines = handle.read().splitlines()
    start = lines.index("* worse of the two codes")
    end = next(k for k in range(start, len(lines)) if lines[k].startswith('echo "phase_margin_deg'))
    return lines[start:end + 1]


def pick(tmp_path, margin_32db, margin_20db):
    deck = tmp_path / "pick.sp"
    deck.write_text("\n".join(["worse code pick", "v1 a 0 1", "r1 a 0 1", ".control",
                               f"let phase_margin_32db_deg = {margin_32db}",
                               f"let phase_margin_20db_deg = {margin_20db}"]
                              + worse_code_lines() + [".endc", ".end", ""]))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    found = re.findall(r"^phase_margin_deg = (\S+)$", run.stdout, re.MULTILINE)
    assert len(found) == 1, run.stdout + run.stderr
    return float(found[0])


@pytest.mark.parametrize("margin_32db, margin_20db", [(62.9, 67.5), (67.5, 62.9)])
def test_worse_code_is_taken_in_either_order(tmp_path, margin_32db, margin_20db):
    assert pick(tmp_path, margin_32db, margin_20db) == pytest.approx(62.9)
