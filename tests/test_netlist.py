from igloo import netlist


def test_flattened_devices_carry_their_nets(tmp_path):
    (tmp_path / "cells.spice").write_text(
        ".subckt leaf a b vss\n"
        "XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad='int((nf+1)/2) * W/nf * 0.29'\n"
        "+ nf=1\n"
        "XM2 a inner vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1\n"
        "XR1 inner b vss sky130_fd_pr__res_high_po W=1 L=1\n"
        ".ends\n"
    )
    (tmp_path / "run.sp").write_text(
        "title\n.include cells.spice\n.subckt top x y vss\nxleaf x y vss leaf\n.ends\n"
        "xdut in out 0 top\n.control\nxignored a b c\n.endc\n.end\n"
    )
    found = sorted(netlist.devices(tmp_path / "run.sp"))
    assert found == [
        ("1v8", "xdut.xleaf.xm1", ["in", "out", "0", "0"]),
        ("5v0", "xdut.xleaf.xm2", ["in", "xdut.xleaf.inner", "0", "0"]),
    ]
