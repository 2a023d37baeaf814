import os
import re
import shutil
import subprocess

from tests.conftest import ROOT


def netlist(tmp_path, schematic):
    assert shutil.which("xschem"), "missing tool: xschem"
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/xschem/xschemrc")
    # xschem finds the symbol beside the testbench only from the folder it runs in, and it exits 10 on
    # a top-level testbench that netlists cleanly, so the netlist itself is checked
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", rcfile, "--tcl", "set undo_type memory",
                    "-o", str(tmp_path), schematic.name], cwd=schematic.parent, env=dict(os.environ, HOME=str(home)),
                   capture_output=True)
    path = tmp_path / f"{schematic.stem}.spice"
    assert path.is_file(), f"xschem wrote no {path.name}"
    return path.read_text()


def test_symbol_netlists_to_the_hand_written_top(tmp_path):
    text = netlist(tmp_path, ROOT / "xschem/igloo_drive_tb.sch")
    assert "MISSING" not in text, "xschem did not find the symbol"
    ports = re.search(r"^\.subckt igloo_drive (.*)$", (ROOT / "spice/igloo_drive.spice").read_text(), re.M).group(1)
    instance = re.search(r"^xdut (.*) igloo_drive$", text, re.M)
    assert instance, "no instance of igloo_drive in the testbench netlist"
    bench_nets = {"rf_in_ret": "0"}
    assert instance.group(1).split() == [bench_nets.get(port, port) for port in ports.split()]
    assert f".include {ROOT / 'spice/igloo_drive.spice'}" in text.splitlines()
