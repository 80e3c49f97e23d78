# ----------------------------------------------------------------------------
# conftest.py  shared helpers for the measurement tests
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt"


def run_ngspice(deck_text, folder):
    """Run one deck in batch mode; return (exit code, output, figures)."""
    deck = folder / "run.sp"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE):
        figures[name] = float(value)
    return result.returncode, output, figures


def load_case(name, values):
    """A case deck with ROOT and each named placeholder filled in."""
    text = (CASES / name).read_text().replace("ROOT", str(ROOT))
    for placeholder, value in values.items():
        text = text.replace(placeholder, str(value))
    return text


@pytest.fixture
def ngspice(tmp_path):
    return lambda text: run_ngspice(text, tmp_path)
