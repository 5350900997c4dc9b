import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "record.py"


def record(results, *command):
    return subprocess.run([sys.executable, str(SCRIPT), str(results), "--", *command], capture_output=True, text=True)


def test_output_and_status_recorded(tmp_path):
    results = tmp_path / "results.md"
    assert record(results, sys.executable, "-c", "print('f3db_mhz = 41.5')").returncode == 0
    assert record(results, sys.executable, "-c", "import sys; print('gain = 3'); sys.exit(3)").returncode == 3
    text = results.read_text()
    assert "f3db_mhz = 41.5" in text and "gain = 3" in text
    assert text.index(": passed") < text.index(": FAILED, exit status 3")


def test_missing_command_is_a_failure(tmp_path):
    results = tmp_path / "results.md"
    run = record(results, str(tmp_path / "no_such_tool"))
    assert run.returncode == 127
    assert "FAILED" in results.read_text()


def test_missing_folder_and_usage(tmp_path):
    assert record(tmp_path / "none" / "results.md", "true").returncode != 0
    assert subprocess.run([sys.executable, str(SCRIPT), "results.md", "true"]).returncode != 0
