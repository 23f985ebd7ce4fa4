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


QUANTITIES = ("gm", "gds", "gmb", "ids", "igd", "vgs", "vds", "vsb")


def operating_point(tmp_path, devices, inputs="vcm inn out", loop="Efb inn 0 vol='v(vcm) + v(out) - 0.6'"):
    """gm, gds, gmb, ids, the gate-drain tunnelling current and the terminal voltages of the named OTA
    devices at tt, from one operating point, with v(out) and v(n1)."""
    lines = ["* ota operating point", ".lib cornerMOSlv.lib mos_tt", ".lib cornerCAP.lib cap_typ",
             f".include {ROOT}/cells/ota.spice", "Vdd vdd 0 1.2", "Vcm vcm 0 0.6", "Ven en 0 1.2",
             "Ibias vdd ibias 20n", loop, f"Xdut {inputs} ibias vcm en vdd 0 ota", ".control", "op"]
    for device, kind in devices.items():
        for quantity in QUANTITIES:
            lines.append(f"let {device}_{quantity} = @n.xdut.{device}.nsg13_lv_{kind}[{quantity}]")
            lines.append(f'echo "{device}_{quantity} = $&{device}_{quantity}"')
    lines += ["let node_out = v(out)", 'echo "node_out = $&node_out"', "let node_n1 = v(xdut.n1)",
              'echo "node_n1 = $&node_n1"', ".endc", ".end", ""]
    folder = tmp_path / f"op_{len(list(tmp_path.glob('op*')))}"
    found = spice.figures(spice.run("\n".join(lines), folder))
    point = {device: {quantity: found[f"{device}_{quantity}"] for quantity in QUANTITIES} for device in devices}
    point["nodes"] = {"out": found["node_out"], "n1": found["node_n1"]}
    return point


def first_stage_gain(g, n1_load=0.0):
    """v(N1) / v(INN) of the cascoded pair with its mirror, INP held, from a nodal solve.

    Unknowns are TAIL, D1, D2, N3 and N1; each NMOS conducts gm vgs + gmb vbs + gds vds from drain
    to source and each PMOS gm vsg + gds vsd from source to drain, with SP as AC ground. n1_load is
    a further conductance from N1 to ground.
    """
    import numpy as np
    tail, d1, d2, n3, n1 = range(5)

    def nmos(group, gate, drain, source):
        row = np.zeros(6)
        for node, weight in ((gate, g[group]["gm"]), (source, -g[group]["gm"] - g[group]["gmb"] - g[group]["gds"]),
                             (drain, g[group]["gds"])):
            if node is not None:
                row[node] += weight
        return row

    def pmos(group, gate, drain):
        row = np.zeros(6)
        row[gate] -= g[group]["gm"]
        row[drain] -= g[group]["gds"]
        return row

    inn = nmos("inn", 5, d1, tail)
    inp = nmos("inp", None, d2, tail)
    tail_sink = np.zeros(6)
    tail_sink[tail] = g["tail"]["gds"]
    equations = [inn + inp - tail_sink,
                 nmos("inn_cascode", n3, n3, d1) - inn,
                 nmos("inp_cascode", n3, n1, d2) - inp,
                 pmos("diode", n3, n3) - nmos("inn_cascode", n3, n3, d1),
                 pmos("mirror", n3, n1) - nmos("inp_cascode", n3, n1, d2)]
    equations[4][n1] -= n1_load
    system = np.array(equations)
    solution = np.linalg.solve(system[:, :5], -system[:, 5])
    return solution[n1]


def test_gain_matches_gm_ro_hand_calculation(tmp_path):
    """Open-loop gain of the gain bench at tt against gm ro of each stage at its operating point.

    Stage 1 is solved by nodal analysis of its small-signal model, because the cascodes' gates sit
    on N3, which moves with the input: TAIL, D1, D2, N3 and N1 with each device's gm, gmb and gds.
    Stage 2 is the load's gm over its gds and the cascoded sink's output conductance
    gds_c gds_7 / (gm_c + gmb_c). Stage 1's output is so high in impedance that the output
    fingers' gate-drain tunnelling, g_gd from two operating points 20 mV apart, feeds OUT back onto
    N1 as a load of g_gd (1 + stage 2).
    """
    deck = (BENCHES / "ota_gain.sp").read_text().replace("../cells/", f"{ROOT}/cells/")
    print("running the gain bench on the schematic at tt")
    bench = spice.figures(spice.run(deck, tmp_path / "gain"))

    names = {"inn": ["xm1a", "xm1b"], "inp": ["xm2a", "xm2b"], "inn_cascode": ["xm1ca", "xm1cb"],
             "inp_cascode": ["xm2ca", "xm2cb"], "diode": ["xm3"], "mirror": ["xm4"], "tail": ["xm5a", "xm5b"],
             "load": ["xm6a", "xm6b", "xm6c", "xm6d", "xm6e", "xm6f"],
             "cascode": ["xmc7a", "xmc7b", "xmc7c", "xmc7d", "xmc7e", "xmc7f"], "sink": ["xm7a", "xm7b", "xm7c", "xm7d", "xm7e", "xm7f"]}
    kinds = {group: "pmos" if group in ("diode", "mirror", "load") else "nmos" for group in names}
    print("reading gm, gds and gmb of the gain devices from an operating point")
    point = operating_point(tmp_path, {device: kinds[group] for group, devices in names.items() for device in devices})

    def total(group, quantity):
        return sum(abs(point[device][quantity]) for device in names[group])

    sink = total("cascode", "gds") * total("sink", "gds") / (total("cascode", "gm") + total("cascode", "gmb"))
    stage2 = total("load", "gm") / (total("load", "gds") + sink)

    # tunnelling from N1 to OUT through the output fingers' gates
    print("reading the output fingers' gate-drain current 20 mV higher")
    higher = operating_point(tmp_path, {device: "pmos" for device in names["load"]},
                             loop="Efb inn 0 vol='v(vcm) + v(out) - 0.62'")
    tunnel = sum(higher[device]["igd"] - point[device]["igd"] for device in names["load"])
    across = (higher["nodes"]["out"] - higher["nodes"]["n1"]) - (point["nodes"]["out"] - point["nodes"]["n1"])
    feedback = abs(tunnel / across)
    print(f"gate-drain tunnelling of the output fingers {feedback:.3e} S")

    stage1 = abs(first_stage_gain({group: {quantity: total(group, quantity) for quantity in ("gm", "gds", "gmb")}
                                   for group in names}, n1_load=feedback * (1 + stage2)))
    hand_db = 20 * math.log10(stage1 * stage2)
    print(f"stage 1 {20 * math.log10(stage1):.1f} dB, stage 2 {20 * math.log10(stage2):.1f} dB: "
          f"hand {hand_db:.1f} dB, bench {bench['gain_db']:.1f} dB")
    assert bench["gain_db"] == pytest.approx(hand_db, abs=3.0)


# Offset against the kit's Pelgrom coefficients

MISMATCH_LIBRARY = "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
MISMATCH_MODEL = "libs.tech/ngspice/models/sg13g2_moslv_mod_mismatch.lib"
SAMPLES = 40


def pelgrom(library_text, model_text):
    """Threshold (V um) and current-factor (fraction um) mismatch coefficients of both devices, from the kit.

    The model must scale both by one over the root of the gate area in um2, as the hand formula does.
    """
    found = {}
    for kind in ("nmos", "pmos"):
        for quantity in ("delvto", "factuo"):
            match = re.search(rf"^\s*\.param\s+sg13g2_lv_{kind}_{quantity}_mm\s*=\s*({spice.NUMBER})\s*$", library_text, re.M)
            if not match:
                raise ValueError(f"the mismatch library gives no sg13g2_lv_{kind}_{quantity}_mm")
            scaling = f"sg13g2_lv_{kind}_{quantity}_mm/sqrt(m*l*w*1e12)"
            if scaling not in model_text.replace(" ", ""):
                raise ValueError(f"the mismatch model does not scale sg13g2_lv_{kind}_{quantity}_mm as {scaling}")
            found[(kind, quantity)] = float(match.group(1))
    return found


def kit_text(path):
    from quagen import kit
    return (kit.kit_root() / path).read_text(errors="replace")


def test_pelgrom_reads_the_kit():
    coefficients = pelgrom(kit_text(MISMATCH_LIBRARY), kit_text(MISMATCH_MODEL))
    print(f"Pelgrom coefficients {coefficients}")
    assert coefficients[("nmos", "delvto")] == pytest.approx(0.0039)
    assert coefficients[("pmos", "delvto")] == pytest.approx(0.0022)


@pytest.mark.parametrize("garble", ["drop", "unit", "scaling"])
def test_pelgrom_fails_on_a_garbled_library(garble):
    library, model = kit_text(MISMATCH_LIBRARY), kit_text(MISMATCH_MODEL)
    if garble == "drop":
        library = library.replace("sg13g2_lv_pmos_delvto_mm", "sg13g2_lv_pmos_delvto")
    elif garble == "unit":
        library = library.replace("sg13g2_lv_nmos_delvto_mm  = 0.0039", "sg13g2_lv_nmos_delvto_mm  = 3.9m")
    else:
        model = model.replace("sg13g2_lv_nmos_factuo_mm/sqrt(m*l*w*1e12)", "sg13g2_lv_nmos_factuo_mm/sqrt(l*w*1e12)")
    with pytest.raises(ValueError):
        pelgrom(library, model)


def offset_sample(seed, folder):
    deck = (BENCHES / "ota_offset.sp").read_text().replace("../cells/", f"{ROOT}/cells/")
    deck = deck.replace(".lib cornerMOSlv.lib mos_tt\n", f".lib cornerMOSlv.lib mos_tt_mismatch\n.option seed={seed}\n")
    return spice.figures(spice.run(deck, folder / f"sample_{seed}"))["offset_mv"]


def test_offset_sigma_matches_pelgrom(tmp_path):
    """Input offset sigma over 40 mismatch samples at tt against the Pelgrom sum of the pair and the mirror.

    Each device adds A_vt^2 / (W L) of threshold and (A_beta / sqrt(W L) * Id / gm)^2 of current
    factor, the mirror's referred to the input by gm_mirror / gm_side. The cascodes and the second
    stage are divided by the first stage's gain and are left out. 40 samples estimate sigma within
    about 11 % (one sigma), so the band is 0.7 to 1.4.
    """
    coefficients = pelgrom(kit_text(MISMATCH_LIBRARY), kit_text(MISMATCH_MODEL))
    cell = (ROOT / "cells" / "ota.spice").read_text()
    sizes = {name.lower(): (float(w), float(l)) for name, w, l in
             re.findall(r"^(X\S+) .* w=([\d.]+)u l=([\d.]+)u", cell, re.M)}
    sides = {"INN": ["xm1a", "xm1b"], "INP": ["xm2a", "xm2b"]}
    mirror = ["xm3", "xm4"]
    print("reading the pair's and the mirror's gm from an operating point")
    point = operating_point(tmp_path, {**{device: "nmos" for side in sides.values() for device in side},
                                        **{device: "pmos" for device in mirror}})

    variance = 0.0
    for side in sides.values():
        area = sum(sizes[device][0] * sizes[device][1] for device in side)
        gm = sum(abs(point[device]["gm"]) for device in side)
        current = sum(abs(point[device]["ids"]) for device in side)
        variance += coefficients[("nmos", "delvto")] ** 2 / area + (coefficients[("nmos", "factuo")] * current / gm) ** 2 / area
        for device in mirror:
            referred = abs(point[device]["gm"]) / gm
            area_m = sizes[device][0] * sizes[device][1]
            current_m = abs(point[device]["ids"])
            variance += referred ** 2 / len(sides) * (coefficients[("pmos", "delvto")] ** 2 / area_m
                                                      + (coefficients[("pmos", "factuo")] * current_m / abs(point[device]["gm"])) ** 2 / area_m)
    hand_mv = math.sqrt(variance) * 1000

    # Run the samples one after another: side by side on a two-core machine they took ten times as long.
    print(f"running the offset bench on the schematic over {SAMPLES} mismatch samples at tt")
    offsets = [offset_sample(seed, tmp_path) for seed in range(1, SAMPLES + 1)]
    mean = sum(offsets) / SAMPLES
    sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (SAMPLES - 1))
    print(f"offset over {SAMPLES} samples: mean {mean:.2f} mV, sigma {sigma:.2f} mV; Pelgrom sum {hand_mv:.2f} mV")
    assert 0.7 < sigma / hand_mv < 1.4


# Noise against a fitted 1/f line

def flicker_line(frequencies, densities):
    """K and slope of S(f) = K / f^slope fitted to a spectrum in V/rtHz, in V^2."""
    import numpy as np
    if len(frequencies) != len(densities) or len(frequencies) < 3:
        raise ValueError("a flicker fit needs at least three points of frequency and density")
    frequency, power = np.asarray(frequencies, float), np.asarray(densities, float) ** 2
    if not (np.all(np.isfinite(power)) and np.all(power > 0) and np.all(frequency > 0)):
        raise ValueError("a flicker fit needs positive, finite frequencies and densities")
    slope, intercept = np.polyfit(np.log(frequency), np.log(power), 1)
    return math.exp(intercept), -slope


def test_flicker_line_recovers_a_known_spectrum():
    frequencies = [0.5, 1, 2, 5, 10, 50, 100]
    k, slope = flicker_line(frequencies, [math.sqrt(4e-10 / f) for f in frequencies])
    assert (k, slope) == (pytest.approx(4e-10), pytest.approx(1.0))
    with pytest.raises(ValueError):
        flicker_line(frequencies, [1e-5] * 6)
    with pytest.raises(ValueError):
        flicker_line(frequencies, [1e-5, 0, 1e-5, 1e-5, 1e-5, 1e-5, 1e-5])


def device_noise(tmp_path, name, kind, bias, width, length):
    """Gate-referred noise spectrum of one finger held at the OTA's bias, from 0.5 to 100 Hz."""
    bulk = 0.0 if kind == "nmos" else 1.2
    sign = 1 if kind == "nmos" else -1
    source = bulk + sign * bias["vsb"]
    deck = f"""* {name} alone at its bias in the OTA
.lib cornerMOSlv.lib mos_tt
Vb b 0 {bulk}
Vs s 0 {source}
Vg g 0 dc {source + sign * bias["vgs"]} ac 1
Vd d 0 {source + sign * bias["vds"]}
X1 d g s b sg13_lv_{kind} w={width}u l={length}u ng=1
* noiseless sense of the drain current
Hsense sense 0 Vd 1
.control
noise v(sense) Vg dec 10 0.5 100
setplot noise1
print frequency inoise_spectrum
.endc
.end
"""
    text = spice.run(deck, tmp_path / name)
    rows = [line.split() for line in text.splitlines() if re.match(r"^\d+\s", line)]
    return flicker_line([float(row[1]) for row in rows], [float(row[2]) for row in rows])


def test_noise_matches_a_fitted_flicker_line(tmp_path):
    """Input-referred noise of the noise bench at tt against 1/f lines fitted to one pair finger and
    one mirror device, each alone at its bias in the OTA.

    The four pair fingers give K_pair / f at the input and the two mirror devices
    2 (gm_mirror / gm_side)^2 K_mirror / f, so the rms noise from 0.5 to 100 Hz is
    sqrt((K_pair + 2 (gm_mirror / gm_side)^2 K_mirror) ln 200).
    """
    deck = (BENCHES / "ota_noise.sp").read_text().replace("../cells/", f"{ROOT}/cells/")
    print("running the noise bench on the schematic at tt")
    bench = spice.figures(spice.run(deck, tmp_path / "noise"))

    cell = (ROOT / "cells" / "ota.spice").read_text()
    sizes = {name.lower(): (float(w), float(l)) for name, w, l in
             re.findall(r"^(X\S+) .* w=([\d.]+)u l=([\d.]+)u", cell, re.M)}
    print("reading the pair's and the mirror's bias in the follower")
    point = operating_point(tmp_path, {"xm2a": "nmos", "xm2b": "nmos", "xm3": "pmos"}, inputs="in out out",
                            loop="Vin in 0 0.6")
    k_pair, slope_pair = device_noise(tmp_path, "xm2a", "nmos", point["xm2a"], *sizes["xm2a"])
    k_mirror, slope_mirror = device_noise(tmp_path, "xm3", "pmos", point["xm3"], *sizes["xm3"])
    print(f"pair finger K {k_pair:.3e} V2 (slope {slope_pair:.2f}), mirror K {k_mirror:.3e} V2 (slope {slope_mirror:.2f})")
    assert 0.9 < slope_pair < 1.1 and 0.9 < slope_mirror < 1.1

    referred = abs(point["xm3"]["gm"]) / (abs(point["xm2a"]["gm"]) + abs(point["xm2b"]["gm"]))
    hand_uv = math.sqrt((k_pair + 2 * referred ** 2 * k_mirror) * math.log(100 / 0.5)) * 1e6
    print(f"hand {hand_uv:.1f} uV rms, bench {bench['noise_uvrms']:.1f} uV rms")
    assert bench["noise_uvrms"] == pytest.approx(hand_uv, rel=0.2)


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


# Gate leakage of candidate pairs in the sleep state

PAIR_CANDIDATES = {
    "NMOS 2 x 0.3/0.5 (the old pair)": ("nmos", 0.3, 0.5, "0"),
    "NMOS 2 x 0.9/2 (12 times its area)": ("nmos", 0.9, 2.0, "0"),
    "NMOS 2 x 0.8/0.37 (the pair)": ("nmos", 0.8, 0.37, "0"),
    "PMOS 2 x 0.3/0.5, n-well at the tail": ("pmos", 0.3, 0.5, "vcm"),
    "PMOS 2 x 0.3/0.5, n-well at VDD": ("pmos", 0.3, 0.5, "vdd"),
    "PMOS 2 x 0.9/2, n-well at the tail": ("pmos", 0.9, 2.0, "vcm"),
    "PMOS 2 x 0.9/2, n-well at VDD": ("pmos", 0.9, 2.0, "vdd"),
}
GATE_LEVELS = (0.35, 0.6, 0.85)
LEAK_CORNERS = {"ff, 85 C, 1.32 V": ("ff", 85, 1.32), "ff, 85 C, 1.08 V": ("ff", 85, 1.08), "tt, 27 C, 1.2 V": ("tt", 27, 1.2),
                "ss, 85 C, 1.08 V": ("ss", 85, 1.08), "ff, -20 C, 1.32 V": ("ff", -20, 1.32), "sf, 27 C, 1.2 V": ("sf", 27, 1.2),
                "fs, 27 C, 1.2 V": ("fs", 27, 1.2), "ss, -20 C, 1.08 V": ("ss", -20, 1.08)}


def pair_leakage(tmp_path, process, temp, vdd):
    """Current drawn out of a held gate, in pA, for one side (two fingers) of each candidate pair.

    Drain and source sit on VCM, as in the OTA's sleep state, the NMOS bulk on VSS and the PMOS
    n-well on VCM (the tail's level asleep) or on VDD. pre_layout=0 gives the gate overlap of a
    drawn device, as in the extracted netlists.
    """
    lines = [f"* pair gate leakage at {process} {temp} C {vdd} V", f".lib cornerMOSlv.lib mos_{process}",
             f".temp {temp}", ".option gmin=1e-18", f"Vdd vdd 0 {vdd}", "Vcm vcm 0 0.6"]
    names = {}
    for index, (label, (kind, width, length, bulk)) in enumerate(PAIR_CANDIDATES.items()):
        for level_index, level in enumerate(GATE_LEVELS):
            name = f"c{index}g{level_index}"
            names[(label, level)] = name
            lines.append(f"V{name} g{name} 0 {level}")
            lines += [f"X{name}{finger} vcm g{name} vcm {bulk} sg13_lv_{kind} w={width}u l={length}u ng=1 pre_layout=0"
                      for finger in "ab"]
    lines += [".control", "op"]
    for name in names.values():
        lines += [f"let {name} = -i(V{name}) * 1e12", f'echo "{name} = $&{name}"']
    lines += [".endc", ".end", ""]
    found = spice.figures(spice.run("\n".join(lines), tmp_path / f"leak_{process}_{temp}_{vdd}"))
    return {key: found[name] for key, name in names.items()}


def test_pair_leakage_per_um2(tmp_path):
    """The pair's gate leakage into a held INN asleep at most that of the old pair at ff 85 C, where it
    is largest; the table it prints is the comparison in doc/ota.rst."""
    worst = {}
    for corner, (process, temp, vdd) in LEAK_CORNERS.items():
        print(f"gate current per um2 of gate at {corner}, pA/um2 at gate 0.35 / 0.6 / 0.85 V (and pA for the side)")
        found = pair_leakage(tmp_path, process, temp, vdd)
        for label, (kind, width, length, bulk) in PAIR_CANDIDATES.items():
            area = 2 * width * length
            values = [found[(label, level)] for level in GATE_LEVELS]
            print(f"  {label:40s} " + " / ".join(f"{value / area:+.4f}" for value in values)
                  + "   (" + " / ".join(f"{value:+.4f}" for value in values) + " pA)")
            if (process, temp) == ("ff", 85):
                worst[label] = max(worst.get(label, 0.0), max(abs(value) for value in values))
    old, new = worst["NMOS 2 x 0.3/0.5 (the old pair)"], worst["NMOS 2 x 0.8/0.37 (the pair)"]
    print(f"worst at ff 85 C: the pair {new:.3f} pA, the old pair {old:.3f} pA")
    assert new <= old
