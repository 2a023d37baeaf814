import re

import pytest

from igloo import load_pull
from igloo.measure import MeasureError


def test_substitution_counts_its_matches(tmp_path):
    (tmp_path / "t.spice").write_text("xt3 a b c d e igd_xfmr_ct_se l1=1.5n l2=1.56n\n")
    load_pull.substitute(tmp_path, *load_pull.PRIMARY[:1], "t.spice", r"\g<1>1.8n\g<3>", 1)
    assert (tmp_path / "t.spice").read_text() == "xt3 a b c d e igd_xfmr_ct_se l1=1.8n l2=1.56n\n"


def test_missing_pattern_fails(tmp_path):
    (tmp_path / "t.sch").write_text("name=Maux_p L=0.15 W=300 nf=60\n")
    with pytest.raises(MeasureError):
        load_pull.substitute(tmp_path, load_pull.AUXILIARY[0], "t.sch", r"\g<1>360\g<3>72", 2)


def test_project_holds_each_pattern_once_a_side():
    for pattern, path, count in ((load_pull.PRIMARY[0], load_pull.PRIMARY[1], 1),
                                 (load_pull.AUXILIARY[0], load_pull.AUXILIARY[1], 2)):
        assert len(re.findall(pattern, (load_pull.ROOT / path).read_text())) == count
