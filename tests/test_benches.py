from tests.conftest import ROOT

# nets of the top level that the loop bench ties off or breaks, element by element
TIED = {"rf_in_ret": "0", "mode": "0"}
BROKEN = {"xdriver": ("ib_drv", "ib_drv_stack"), "xcore": ("ib_main", "ib_main_stack")}


def element_lines(text):
    return [line.split() for line in text.splitlines() if line.strip() and line[0] not in "*.+"]


def top_level():
    text = (ROOT / "spice" / "igloo_drive.spice").read_text()
    body = text[text.index(".subckt igloo_drive "):text.index(".ends igloo_drive")]
    return element_lines(body)


def test_loop_bench_holds_the_top_level():
    bench = element_lines((ROOT / "benches" / "bias_loop.sp").read_text())
    elements = top_level()
    assert len(elements) > 10
    for words in elements:
        expected = [TIED.get(word, word) for word in words]
        if words[0] in BROKEN:
            old, new = BROKEN[words[0]]
            expected = [new if word == old else word for word in expected]
        assert expected in bench, " ".join(words)
