import shutil
import subprocess

import pytest

from tests.conftest import CASES, ROOT


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_stub_decodes_en_and_mode(tmp_path, defines):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"missing tool: {tool}"
    compiled = tmp_path / "stub.vvp"
    subprocess.run(["iverilog", "-g2005", *defines, "-o", str(compiled), str(ROOT / "verilog/igloo_drive.v"),
                    str(CASES / "igloo_drive_stub_tb.v")], check=True)
    done = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, check=True)
    assert "failures = 0" in done.stdout.splitlines(), done.stdout
