import pytest

from quagen import spice


def test_figures_are_read_and_the_last_value_wins():
    text = "ron_ohm = 12.5\nnoise\nvalue = -3e-3\nron_ohm = 13\n"
    assert spice.figures(text) == {"ron_ohm": 13.0, "value": -3e-3}


@pytest.mark.parametrize("line", [
    "ron_ohm = nan", "ron_ohm = -nan", "ron_ohm = -NAN", "ron_ohm = inf", "ron_ohm = INF", "ron_ohm = 1e999",
    "ron_ohm = twelve", "ron_ohm = ", "ron_ohm = 12.5 ohm", "ron_ohm = 1.25e+01,0.0e+00",
    "ron_ohm              =  1.25e+01 at=  nan", "ron_ohm = 12.5 other = 3",
])
def test_a_figure_line_without_a_finite_number_fails(line):
    text = f"Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nron_ohm = 12.5\n{line}\nvalue = 1\n"
    with pytest.raises(spice.SpiceError, match="line 3") as error:
        spice.figures(text)
    print(error.value)
    assert line.strip() in str(error.value)


def test_a_run_prints_its_figures(tmp_path):
    deck = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet vb = v(b)\necho \"vb = $&vb\"\n.endc\n.end\n"
    assert spice.figures(spice.run(deck, tmp_path))["vb"] == pytest.approx(0.75)


def test_ordinary_output_parses(tmp_path):
    # Print figures by echo, print and each form of meas, beside ngspice's own lines with '='.
    deck = """* rc step
V1 a 0 PULSE(0 1 1u 1n 1n 1 2)
R1 a b 1k
R2 b 0 3k
C1 b 0 1n
V2 c 0 1
R3 c d 1k
R4 d 0 3k
.control
op
let vb = v(d)
echo "vb = $&vb"
print v(d)
tran 10n 10u
meas tran vmax max v(b)
meas tran vavg avg v(b) from=2u to=10u
meas tran rise trig v(b) val=0.15 rise=1 targ v(b) val=0.6 rise=1
meas tran half when v(b)=0.375
print vmax
let swing_mv = vmax * 1000
print swing_mv
.endc
.end
"""
    text = spice.run(deck, tmp_path)
    print(text)
    found = spice.figures(text)
    print(found)
    assert "Doing analysis at TEMP = " in text and "at=" in text and "from=" in text and "targ=" in text
    assert set(found) == {"vb", "vmax", "vavg", "rise", "half", "swing_mv"}
    assert found["vb"] == pytest.approx(0.75)
    assert found["vmax"] == pytest.approx(0.75, rel=1e-3)
    assert found["swing_mv"] == pytest.approx(750, rel=1e-3)
    assert 0.6 < found["vavg"] < 0.75
    # The RC time constant is 750 ns (1n on 1k parallel 3k): 0.2 to 0.8 of the way takes tau ln 4.
    assert found["rise"] == pytest.approx(750e-9 * 1.3863, rel=2e-2)
    assert found["half"] == pytest.approx(1e-6 + 750e-9 * 0.6931, rel=2e-2)


@pytest.mark.parametrize("line", ["R1 a b", "X1 a b nosuchcell"])
def test_a_deck_with_an_error_fails(tmp_path, line):
    with pytest.raises(spice.SpiceError):
        spice.run(f"* broken\nV1 a 0 1\n{line}\nR2 b 0 1k\n.control\nop\n.endc\n.end\n", tmp_path)


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run("* nothing\n.end\n", tmp_path)
