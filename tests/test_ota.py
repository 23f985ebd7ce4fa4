import math
import re
import tomllib
from pathlib import Path

import pytest

from quagen import spice
from quagen.primitives import matched
from quagen.primitives.matched import Finger

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
DESIGN = tomllib.loads((ROOT / "design" / "sc_biquad.toml").read_text())


def load_benches():
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_ota_benches", BENCHES / "make_ota_benches.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_benches_equal_fresh_ones(tmp_path):
    print("typing out the OTA benches into a scratch folder")
    load_benches().main(tmp_path)
    for name in ("ota_settle.sp", "ota_wake.sp", "ota_supply.sp"):
        assert (tmp_path / name).read_text() == (BENCHES / name).read_text(), f"{name}: run benches/make_ota_benches.py"


# Capacitors on each OTA node in each phase, besides the integrating ones, read from the network
# table of doc/design.rst. OUT also carries 2 units of the next section's input branch.
ON_NODE = {
    ("X1", "phi1"): ["CK1", "CQ"], ("X1", "phi2"): ["CK1", "C1", "CN"],
    ("X2", "phi1"): ["CK", "C2"], ("X2", "phi2"): ["CK"],
    ("V1", "phi1"): ["C2", "CQ"], ("V1", "phi2"): [],
    ("OUT", "phi1"): ["CN"], ("OUT", "phi2"): [],
}


def test_bench_loads_are_the_section_worst():
    units = {name: entry["realised_units"] for name, entry in DESIGN["laid_out"]["capacitor"].items()}
    unit = DESIGN["laid_out"]["unit_ff"]

    def on(node, phase):
        return sum(units[name] for name in ON_NODE[(node, phase)]) + (2 if node == "OUT" else 0)

    grounds = {key: on(*key) for key in ON_NODE if key[0] in ("X1", "X2")}
    outputs = {key: on(*key) for key in ON_NODE if key[0] in ("V1", "OUT")}
    print(f"virtual grounds {grounds}; outputs {outputs}")
    assert max(grounds, key=grounds.get) == ("X1", "phi2")
    assert max(outputs, key=outputs.get) == ("V1", "phi1")

    load = load_benches().loads(DESIGN)
    assert load["integrating"] == pytest.approx(units["CA"] * unit, rel=1e-12)
    assert load["step"] == pytest.approx((units["C1"] + units["CN"]) * unit, rel=1e-12)
    assert load["ground"] == pytest.approx(units["CK1"] * unit, rel=1e-12)
    assert load["output"] == pytest.approx(outputs[("V1", "phi1")] * unit, rel=1e-12)
    deck = (BENCHES / "ota_settle.sp").read_text()
    params = {key: float(value) for key, value in re.findall(r"\b(ca|cstep|cground|cout)=([\d.e+-]+)f", deck)}
    assert params["cout"] == pytest.approx(outputs[("V1", "phi1")] * unit, rel=1e-3)


def test_bench_loads_fail_on_a_garbled_design(tmp_path):
    with pytest.raises(KeyError):
        load_benches().loads({"laid_out": {"unit_ff": 74.62, "capacitor": {}}})


def test_settling_measure_matches_a_one_pole_hand_calculation(tmp_path):
    """The settling bench around an ideal transconductor, against t = tau ln(e0 / band).

    The output error right after the step follows from the capacitive divider, and tau is the
    effective output load over gm times the feedback factor.
    """
    gm = 1e-6
    deck = (BENCHES / "ota_settle.sp").read_text()
    params = {key: float(value) * 1e-15 for key, value in re.findall(r"\b(ca|cstep|cground|cout)=([\d.e+-]+)f", deck)}
    drive = float(re.search(r"\bdrive=([\d.e+-]+)", deck).group(1))
    deck = deck.replace("../cells/ota.spice", str(ROOT / "tests" / "cases" / "ideal_ota.spice"))
    print("running the settling bench around an ideal one-pole transconductor")
    simulated = spice.figures(spice.run(deck, tmp_path / "settle"))

    ca, cs, cg, co = params["ca"], params["cstep"], params["cground"], params["cout"]
    ground = cs + cg
    beta = ca / (ca + ground)
    tau = (co + ca * ground / (ca + ground)) / (gm * beta)
    # output jump at the step, from charge sharing alone
    det = (co + ca) * (ca + ground) - ca * ca
    jump = ca * cs * (-drive) / det
    final = cs * drive / ca
    band = 0.3e-4
    hand_us = tau * math.log(abs(final - jump) / band) * 1e6
    print(f"tau {tau * 1e6:.3f} us, first error {abs(final - jump) * 1e3:.1f} mV: hand {hand_us:.2f} us, "
          f"simulated {simulated['settle_up_us']:.2f} us")
    assert simulated["settle_up_us"] == pytest.approx(hand_us, rel=0.03)
    assert simulated["settle_down_us"] == pytest.approx(hand_us, rel=0.03)


def test_gain_matches_gm_ro_hand_calculation(tmp_path):
    """Open-loop gain of the gain bench at tt against gm ro of each stage at its operating point.

    Stage 1 is the pair's gm over its own gds and the mirror's; stage 2 is the load's gm over its
    gds and the cascoded sink's output conductance gds_c gds_7 / (gm_c + gmb_c).
    """
    deck = (BENCHES / "ota_gain.sp").read_text().replace("../cells/", f"{ROOT}/cells/")
    print("running the gain bench on the schematic at tt")
    bench = spice.figures(spice.run(deck, tmp_path / "gain"))

    names = {"pair": ["xm2a", "xm2b"], "mirror": ["xm4"], "load": ["xm6a", "xm6b", "xm6c", "xm6d", "xm6e", "xm6f"],
             "cascode": ["xmc7a", "xmc7b", "xmc7c", "xmc7d", "xmc7e", "xmc7f"], "sink": ["xm7a", "xm7b", "xm7c", "xm7d", "xm7e", "xm7f"]}
    kinds = {"pair": "nmos", "mirror": "pmos", "load": "pmos", "cascode": "nmos", "sink": "nmos"}
    lines = ["* ota operating point", ".lib cornerMOSlv.lib mos_tt", ".lib cornerCAP.lib cap_typ",
             f".include {ROOT}/cells/ota.spice", "Vdd vdd 0 1.2", "Vcm vcm 0 0.6", "Ven en 0 1.2",
             "Ibias vdd ibias 20n", "Efb inn 0 vol='v(vcm) + v(out) - 0.6'",
             "Xdut vcm inn out ibias vcm en vdd 0 ota", ".control", "op"]
    for group, devices in names.items():
        for index, device in enumerate(devices):
            for quantity in ("gm", "gds", "gmb"):
                lines.append(f"let {group}{index}_{quantity} = @n.xdut.{device}.nsg13_lv_{kinds[group]}[{quantity}]")
                lines.append(f'echo "{group}{index}_{quantity} = $&{group}{index}_{quantity}"')
    lines += [".endc", ".end", ""]
    print("reading gm, gds and gmb of the gain devices from an operating point")
    point = spice.figures(spice.run("\n".join(lines), tmp_path / "op"))

    def total(group, quantity):
        return sum(abs(point[f"{group}{index}_{quantity}"]) for index in range(len(names[group])))

    stage1 = total("pair", "gm") / 2 / (total("pair", "gds") / 2 + total("mirror", "gds"))
    sink = total("cascode", "gds") * total("sink", "gds") / (total("cascode", "gm") + total("cascode", "gmb"))
    stage2 = total("load", "gm") / (total("load", "gds") + sink)
    hand_db = 20 * math.log10(stage1 * stage2)
    print(f"stage 1 {20 * math.log10(stage1):.1f} dB, stage 2 {20 * math.log10(stage2):.1f} dB: "
          f"hand {hand_db:.1f} dB, bench {bench['gain_db']:.1f} dB")
    assert bench["gain_db"] == pytest.approx(hand_db, abs=3.0)


def test_mirror_takes_whole_fingers_only():
    fingers = matched.mirror("D", {"A": 2, "B": 4}, 1.0, 4.0, "D", "VSS")
    assert [finger.drain for finger in fingers].count("B") == 4
    with pytest.raises(ValueError, match="whole number"):
        matched.mirror("D", {"A": 1.5}, 1.0, 4.0, "D", "VSS")
    with pytest.raises(ValueError, match="whole number"):
        matched.mirror("D", {"A": 0}, 1.0, 4.0, "D", "VSS")


def test_abba_pair_shares_every_diffusion():
    pair = [Finger("A1", "DA", "GA", "S", 1.0, 1.0), Finger("B1", "DB", "GB", "S", 1.0, 1.0),
            Finger("B2", "DB", "GB", "S", 1.0, 1.0), Finger("A2", "DA", "GA", "S", 1.0, 1.0)]
    sides, shared = matched.orient(pair)
    assert shared == [False, True, True, True]
    assert [net for side in sides for net in side] == ["DA", "S", "S", "DB", "DB", "S", "S", "DA"]


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_fingers_of_unequal_size_do_not_share(order):
    first, second = order
    pair = [Finger("A", "D", "G", "S", first, 1.0), Finger("B", "X", "G", "S", second, 1.0)]
    assert matched.orient(pair)[1] == [False, False]


def test_fingers_too_short_to_share_do_not():
    pair = [Finger("A", "D", "G", "S", 1.0, 0.13), Finger("B", "X", "G", "S", 1.0, 0.13)]
    assert matched.orient(pair, shortest=0.21)[1] == [False, False]
    assert matched.orient(pair, shortest=0.13)[1] == [False, True]


def test_dummies_sit_on_the_end_nets_and_are_off():
    pair = [Finger("A", "DA", "G", "S", 1.0, 1.0), Finger("B", "DB", "G", "S", 1.0, 1.0)]
    row = matched.with_dummies(pair, "p")
    left, right = row[0], row[-1]
    assert (left.drain, left.gate, left.source) == ("DA", "VDD", "DA")
    assert (right.drain, right.gate, right.source) == ("DB", "VDD", "DB")
    assert (left.width, left.length) == (1.0, 1.0)


def test_layout_is_the_same_on_every_build(tmp_path):
    import subprocess
    import sys
    digests = []
    for run in ("first", "second"):
        folder = tmp_path / run
        subprocess.run([sys.executable, "-c", f"import sys; sys.path.insert(0, 'layout'); import ota; "
                        f"from pathlib import Path; ota.build(Path('{folder}'))"], cwd=ROOT, check=True,
                       capture_output=True)
        digests.append((folder / "ota.gds").read_bytes())
    print("built the OTA twice")
    assert digests[0] == digests[1]
