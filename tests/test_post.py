import numpy as np

from igloo import post


def test_missing_raw_file_fails(tmp_path):
    for bench in post.BENCHES:
        assert post.main([bench, "--folder", str(tmp_path)]) == 1


def test_rollett_factor_of_a_matched_attenuator():
    s21 = np.array([0.5 + 0j])
    k, delta = post.stability(np.array([0j]), s21, s21, np.array([0j]))
    assert k[0] == 2.125
    assert delta[0] == 0.25
