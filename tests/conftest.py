import shutil
import subprocess
from pathlib import Path

import pytest

from igloo.raw import vectors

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


def winding_impedances(ngspice, title, lines, nodes):
    """z11, z21 and z22 at 2.4 GHz of a two-port between p1-n1 and p2-n2, each node held by 1 Tohm."""
    leaks = "\n".join(f"r{node} {node} 0 1e12" for node in nodes.split())
    deck = f"""{title}
.include {ROOT / 'spice' / 'transformers.spice'}
{lines}
.param drive1 = 1
{leaks}
i1 n1 p1 dc 0 ac {{drive1}}
i2 n2 p2 dc 0 ac {{1 - drive1}}
.control
ac lin 1 2.4g 2.4g
write first.raw
alterparam drive1 = 0
reset
ac lin 1 2.4g 2.4g
write second.raw
.endc
.end
"""
    folder = ngspice(deck)
    one = vectors(folder / "first.raw")
    two = vectors(folder / "second.raw")
    return ((one["v(p1)"] - one["v(n1)"])[0], (one["v(p2)"] - one["v(n2)"])[0], (two["v(p2)"] - two["v(n2)"])[0])

