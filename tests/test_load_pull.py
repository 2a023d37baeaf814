import re

import pytest

from igloo import load_pull
from igloo.measure import MeasureError


def test_substitution_counts_its_matches(tmp_path):
    (tmp_path / "t.spice").write_text("xt3 a b c d e igd_xfmr_ct_se l1=1.5n l2=1.56n\n")
    load_pull.substitute(tmp_path, *load_pull.PRIMARY[:1], "t.spice", r"\g<1>1.8n\g<3>", 1)
    assert (tmp_path / "t.spice").read_text() == "xt3 a b c d e igd_xfmr_ct_se l1=1.8n l2=1.56n\n"


def test_missing_pattern_fails(tmp_path):
    (tmp_path / "t.sch").write_text("name=Maux_p L=0.15 W=5 nf=1 mult=60\n")
    with pytest.raises(MeasureError):
        load_pull.substitute(tmp_path, load_pull.AUXILIARY[0], "t.sch", r"\g<1>72\g<3>", 2)


def test_project_holds_each_pattern_once_a_side():
    for pattern, path, count in ((load_pull.PRIMARY[0], load_pull.PRIMARY[1], 1),
                                 (load_pull.AUXILIARY[0], load_pull.AUXILIARY[1], 2),
                                 (load_pull.AUXILIARY_LAYOUT[0], load_pull.AUXILIARY_LAYOUT[1], 1)):
        assert len(re.findall(pattern, (load_pull.ROOT / path).read_text())) == count


def figures(pout_hp, pae_hp, pout_lp=10.0, pae_lp=15.0, pq_lp=35.0, gain_lp=15.0, flat_hp=2.0, flat_lp=2.0):
    return dict(pout_hp=pout_hp, pae_hp=pae_hp, pout_lp=pout_lp, pae_lp=pae_lp, pq_lp=pq_lp, gain_lp=gain_lp,
                flat_hp=flat_hp, flat_lp=flat_lp)


def test_choice_takes_the_largest_smaller_margin():
    results = {(1.4, 300): (figures(15.5, 23.0), ""), (1.5, 300): (figures(14.8, 24.0), ""),
               (1.6, 300): (figures(14.1, 26.0), "")}
    assert load_pull.choose(results) == (1.5, 300)


def test_choice_skips_points_that_miss_a_bound_or_failed():
    results = {(1.4, 240): (figures(16.0, 27.0, pae_lp=12.0), ""), (1.4, 420): (figures(16.0, 27.0, pq_lp=39.0), ""),
               (1.4, 480): (figures(16.0, 27.0, flat_hp=3.2), ""), (1.5, 300): (None, "signoff sim exited 1"),
               (1.6, 300): (figures(14.2, 22.5), "")}
    assert load_pull.choose(results) == (1.6, 300)


def test_no_feasible_point_gives_no_choice():
    assert load_pull.choose({(1.5, 300): (figures(15.0, 24.0, pout_lp=8.0), "")}) is None


def test_document_lists_failed_points():
    results = {(1.5, 300): (figures(15.0, 24.0), ""), (1.6, 300): (None, "signoff sim exited 1")}
    text = load_pull.document(results, (1.5, 300), (1.5, 300))
    assert "signoff sim exited 1" in text and "chosen" in text
