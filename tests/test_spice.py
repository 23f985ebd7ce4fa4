import pytest

from quagen import spice


def test_figures_are_read_and_the_last_value_wins():
    text = "ron_ohm = 12.5\nnoise\nvalue = -3e-3\nron_ohm = 13\nname = nan\n"
    assert spice.figures(text) == {"ron_ohm": 13.0, "value": -3e-3}


def test_a_run_prints_its_figures(tmp_path):
    deck = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet vb = v(b)\necho \"vb = $&vb\"\n.endc\n.end\n"
    assert spice.figures(spice.run(deck, tmp_path))["vb"] == pytest.approx(0.75)


@pytest.mark.parametrize("line", ["R1 a b", "X1 a b nosuchcell"])
def test_a_deck_with_an_error_fails(tmp_path, line):
    with pytest.raises(spice.SpiceError):
        spice.run(f"* broken\nV1 a 0 1\n{line}\nR2 b 0 1k\n.control\nop\n.endc\n.end\n", tmp_path)


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run("* nothing\n.end\n", tmp_path)
