import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")

    def run(deck_text, name="deck.sp"):
        deck = tmp_path / name
        deck.write_text(deck_text)
        result = subprocess.run(["ngspice", "-b", name], cwd=tmp_path, capture_output=True, text=True, timeout=600)
        if result.returncode != 0 or "error" in result.stdout.lower():
            pytest.fail(f"ngspice failed:\n{result.stdout}\n{result.stderr}")
        return tmp_path

    return run
