# ----------------------------------------------------------------------------
# test_datasheet_plots.py  start-up and ripple plot script
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"
CASE = ROOT / "tests" / "cases" / "datasheet_vout.sp"


def raw_file(folder, stop):
    deck = folder / "case.sp"
    deck.write_text(CASE.read_text().replace("{stop}", stop))
    subprocess.run(["ngspice", "-b", deck.name], cwd=folder, check=True, capture_output=True)
    return folder / "vout.raw"


def plot(folder, raw):
    return subprocess.run([sys.executable, str(SCRIPT), str(raw), "--label", "case",
                           "--startup", str(folder / "startup.png"),
                           "--ripple", str(folder / "ripple.png")],
                          capture_output=True, text=True)


def test_plots_written(tmp_path):
    result = plot(tmp_path, raw_file(tmp_path, "3u"))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "startup.png").stat().st_size > 1000
    assert (tmp_path / "ripple.png").stat().st_size > 1000


def test_run_short_of_the_window_fails(tmp_path):
    result = plot(tmp_path, raw_file(tmp_path, "2.6u"))
    assert result.returncode != 0
    assert "before the loaded window" in result.stderr


def test_missing_raw_fails(tmp_path):
    result = plot(tmp_path, tmp_path / "none.raw")
    assert result.returncode != 0


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "vout.raw"
    raw.write_text("Title: nothing\nBinary:\n\x00\x01")
    result = plot(tmp_path, raw)
    assert result.returncode != 0
