import pytest

from igloo import model_bench
from igloo.model import ModelError


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "error" in capsys.readouterr().err


def test_simulation_with_an_error_fails(tmp_path):
    deck = "model error case\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet broken = nosuchvector + 1\nwrite out.raw\n.endc\n.end\n"
    with pytest.raises(ModelError):
        model_bench.simulate(tmp_path, "out", deck)
