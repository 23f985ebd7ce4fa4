"""Type out the sleep-state benches from design/sc_biquad.toml"""

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))

import sleep_wake  # noqa: E402

SOURCE = "design/sc_biquad.toml"
ARRAY_CELL = ROOT / "cells/sc_biquad_caps.spice"
GROUNDS = ("X1", "X2")
SCHEMES = {
    "a": "OTA outputs on VCM through the OTA's own sleep switch, virtual grounds floating",
    "b": "virtual grounds on VCM through their own switches and the top-plate VCM switches, OTA outputs floating",
}
NEXT_SECTION = "the next section's input switch (tgate, open) and its VCM switch (tgate, closed)"

# timing
PERIOD_US = round(sleep_wake.PERIOD_S * 1e6)
AWAKE_PERIODS = 4
EDGE_US = 0.01
SETTLED_US = 50
READ_BEFORE_US = 10
TIE_GAP_US = 10
# a tenth of a period: within 0.007 mV of a run with 5 us steps, in a quarter of its time
MAX_STEP_US = 25

# A sleeping OTA's floating nodes (N1, SP, N7) leave ngspice's operating point without a solution at
# several corners, and its fallback gives currents of nA. The leakage bench therefore starts from
# zero (uic) and averages each current once the tied nodes have settled.
LEAK_FROM_US = 1000
LEAK_TO_US = 2000

HEADER = """\
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/ota.spice
.include ../cells/tgate.spice
.include ../cells/vgswitch.spice
.include ../cells/sc_biquad_caps.spice
"""

# dummy = 0 puts the sleep level of the dummy gates on held nodes at VSS, 1 at VCM and 2 at VDD
PARAMS = """\
.param vdd=1.2 vcm=0.6 ibias=20n dummy=1
.param vdummy={dummy == 0 ? 0 : (dummy == 1 ? vcm : vdd)}
"""

# Leakage currents are a few pA, so the current tolerance is set far below its default of 1 pA.
OPTIONS = ".option abstol=1e-15\n"

# ngspice evaluates devices on two threads unless told otherwise, whatever OMP_NUM_THREADS says
THREADS = "set num_threads=1"

# The kit's cap_cmim puts 55 mohm in series with each unit. Against a unit's 75 fF at time steps of
# tens of us, that resistor's current is the difference of two node voltages equal to within
# rounding, and a floating node of 111 units drifts by several mV in 10 ms with no device on it.
# The benches raise it to 1 kohm in every unit of the array (8 ns with CB, and no effect at DC).
UNIT_SERIES_OHM = "1k"


def switch_kind(switch):
    return "vgswitch" if switch["node"] in GROUNDS or switch["to"] in GROUNDS else "tgate"


def closed_asleep(switch, scheme):
    """Every switch to VCM is closed asleep, and in scheme b the switches onto the virtual grounds too."""
    return switch["to"] == "VCM" or (scheme == "b" and switch["to"] in GROUNDS)


def sleep_table(design):
    """Each switch of the section with its cell and its state asleep in both schemes."""
    rows = []
    for switch in design["laid_out"]["switch"]:
        rows.append({**switch, "kind": switch_kind(switch),
                     "a": closed_asleep(switch, "a"), "b": closed_asleep(switch, "b")})
    return rows


def timing(periods):
    sleep_at = AWAKE_PERIODS * PERIOD_US
    wake_at = sleep_at + periods * PERIOD_US
    return sleep_at, wake_at


def pwl(times_levels):
    return "pwl(" + " ".join(f"{time:.10g}u {level}" for time, level in times_levels) + ")"


def copy_lines(design, scheme, sign, periods, levels):
    """One section asleep: the array, two OTAs and every switch, holding one sign."""
    tag = f"{sign}_{periods}"
    sleep_at, wake_at = timing(periods)

    def net(name):
        return f"{name.lower()}_{tag}" if name != "VCM" else "vcm"

    lines = [f"* section holding IN = VCM {'+' if sign == 'high' else '-'} 250 mV, {periods} periods asleep",
             f"Ven_{tag} en_{tag} 0 {pwl([(0, '{vdd}'), (sleep_at, '{vdd}'), (sleep_at + EDGE_US, 0), (wake_at, 0), (wake_at + EDGE_US, '{vdd}')])}"]
    if scheme == "b":
        # Tie the grounds only once the OTAs are off, and free them before the OTAs start.
        tie_on, tie_off = sleep_at + TIE_GAP_US, wake_at - TIE_GAP_US
        lines.append(f"Vtie_{tag} tie_{tag} 0 {pwl([(0, 0), (tie_on, 0), (tie_on + EDGE_US, '{vdd}'), (tie_off, '{vdd}'), (tie_off + EDGE_US, 0)])}")
        lines.append(f"Vtieb_{tag} tieb_{tag} 0 {pwl([(0, '{vdummy}'), (tie_on, '{vdummy}'), (tie_on + EDGE_US, 0), (tie_off, 0), (tie_off + EDGE_US, '{vdummy}')])}")
    lines.append(f"Vin_{tag} in_{tag} 0 {levels['IN']:.6f}")
    nodes = ["X1", "X2", "T1", "TQ", "T2", "V1", "OUT", "B1", "BN", "BQ", "B2", "IN"]
    lines.append(f"Xcaps_{tag} {' '.join(net(node) for node in nodes)} 0 sc_biquad_caps")

    # OTAs asleep with EN low
    lines.append("* The ideal bias sources stop with EN, as the bias cell does, and are ready at once on wake, so the")
    lines.append("* droop read after wake holds the held nodes alone.")
    for index, (ground, output) in enumerate((("X1", "V1"), ("X2", "OUT")), 1):
        pin = "vcm"
        if scheme == "b":
            # The cell ties its output to its VCM pin asleep. Driving that pin from a copy of the
            # output leaves the output floating; the pin's other loads (tail, N3) then draw from the copy.
            pin = f"follow{index}_{tag}"
            lines.append(f"Efollow{index}_{tag} {pin} 0 {net(output)} 0 1")
        lines.append(f"Bbias{index}_{tag} vdd ibias{index}_{tag} i = {{ibias}} * v(en_{tag}) / {{vdd}}")
        lines.append(f"Xota{index}_{tag} vcm {net(ground)} {net(output)} ibias{index}_{tag} {pin} en_{tag} vdd 0 ota")

    # switches at their sleep levels
    for row in sleep_table(design):
        if scheme == "b" and row["to"] in GROUNDS:
            gates = (f"tie_{tag}", f"tieb_{tag}")
        elif row[scheme]:
            gates = ("on", "off")
        elif row["kind"] == "tgate":
            gates = ("off", "on")
        else:
            gates = ("off", "dum")
        name = f"Xs_{row['node']}_{row['to']}_{tag}".lower()
        pins = f"{net(row['node'])} {net(row['to'])} {gates[0]} {gates[1]}"
        supplies = "vdd 0" if row["kind"] == "tgate" else "0"
        lines.append(f"{name} {pins} {supplies} {row['kind']}")
    lines.append(f"Xnext_in_{tag} {net('OUT')} next_{tag} off on vdd 0 tgate")
    lines.append(f"Xnext_vcm_{tag} next_{tag} vcm on off vdd 0 tgate")
    lines.append(f".ic v({net('X1')})={levels['X1']:.6f} v({net('X2')})={levels['X2']:.6f} "
                 f"v({net('V1')})={levels['V1']:.6f} v({net('OUT')})={levels['OUT']:.6f}")
    return lines


def measure_lines(scheme, sign, periods):
    tag = f"{sign}_{periods}"
    sleep_at, wake_at = timing(periods)
    held = ("X1", "X2") if scheme == "a" else ("V1", "OUT")
    lines = []
    for node in ("V1", "OUT"):
        lines.append(f"meas tran {node.lower()}_before_{tag} find v({node.lower()}_{tag}) at={sleep_at - READ_BEFORE_US}u")
        lines.append(f"meas tran {node.lower()}_after_{tag} find v({node.lower()}_{tag}) at={wake_at + PERIOD_US}u")
        lines.append(f"let {node.lower()}_wake_{tag}_mv = 1000 * ({node.lower()}_after_{tag} - {node.lower()}_before_{tag})")
    lines.append(f"let held_{tag}_mv = 1000 * (out_before_{tag} - common)")
    for node in held:
        lines.append(f"meas tran {node.lower()}_asleep_{tag} find v({node.lower()}_{tag}) at={sleep_at + SETTLED_US}u")
        lines.append(f"meas tran {node.lower()}_late_{tag} find v({node.lower()}_{tag}) at={wake_at - READ_BEFORE_US}u")
        lines.append(f"let {node.lower()}_droop_{tag}_mv = 1000 * ({node.lower()}_late_{tag} - {node.lower()}_asleep_{tag})")
        lines.append(f"let {node.lower()}_level_{tag}_v = {node.lower()}_asleep_{tag}")
    names = [f"held_{tag}_mv", f"v1_wake_{tag}_mv", f"out_wake_{tag}_mv"]
    names += [f"{node.lower()}_droop_{tag}_mv" for node in held] + [f"{node.lower()}_level_{tag}_v" for node in held]
    lines += [f'echo "{name} = $&{name}"' for name in names]
    return lines


def array_units(netlist=ARRAY_CELL):
    """Names that Magic gives the array's cap_cmim devices, X0 up, one for each unit of the cell."""
    count = sum(1 for line in Path(netlist).read_text().splitlines()
                if line[:1] in "Xx" and "cap_cmim" in line.split())
    if not count:
        raise KeyError(f"no cap_cmim in {netlist}")
    return [f"x{index}" for index in range(count)]


def alter_lines(copies, units):
    lines = ["set units = ( " + " ".join(f"{unit}.r1" for unit in units) + " )"]
    for sign, periods in copies:
        lines += ["foreach unit $units", f"alter r.xcaps_{sign}_{periods}.$unit r={UNIT_SERIES_OHM}", "end"]
    return lines


def droop_deck(design, scheme, copies=None, array_names=None):
    """Both signs held through a 40-period and a 400-period sleep, and a static wake after each."""
    laid_out, _, model = sleep_wake.section_from(design)
    copies = copies or [(sign, periods) for periods in sleep_wake.SLEEPS.values() for sign in sleep_wake.SIGNS]
    vcm = laid_out["vcm_v"]
    stop = max(timing(periods)[1] for _, periods in copies) + PERIOD_US + READ_BEFORE_US
    body = []
    for sign, periods in copies:
        state = model.dc_state(vcm + (sleep_wake.HELD_V if sign == "high" else -sleep_wake.HELD_V))
        levels = {"IN": vcm + (sleep_wake.HELD_V if sign == "high" else -sleep_wake.HELD_V), **state}
        body += copy_lines(design, scheme, sign, periods, levels) + [""]
    measures = []
    for sign, periods in copies:
        measures += measure_lines(scheme, sign, periods)
    alters = alter_lines(copies, array_names if array_names is not None else array_units())
    table = sleep_table(design)
    closed = ", ".join(f"{row['node']}-{row['to']}" for row in table if row[scheme])
    opened = ", ".join(f"{row['node']}-{row['to']} ({row['kind']})" for row in table if not row[scheme])
    return f"""\
* sleep scheme {scheme} droop and static wake, generated by benches/make_sleep_benches.py from {SOURCE}
{HEADER}{PARAMS}{OPTIONS}
* Scheme {scheme}: {SCHEMES[scheme]}.
* Closed asleep (CK at VDD, CKB at VSS): {closed}.
* Open asleep: {opened}; an open tgate has CK at VSS and CKB at VDD,
* an open vgswitch CK at VSS and its dummies at vdummy. OUT also carries {NEXT_SECTION}.
* The OTAs hold for {AWAKE_PERIODS} periods, sleep, and wake with every switch left as it was asleep,
* so V1 and OUT one period after wake show the charge lost from the held nodes.
Vdd vdd 0 {{vdd}}
Vcm vcm 0 {{vcm}}
Von on 0 {{vdd}}
Voff off 0 0
Vdum dum 0 {{vdummy}}

{chr(10).join(body)}
.control
{THREADS}
{chr(10).join(alters)}
tran 5u {stop:g}u 0 {MAX_STEP_US}u
meas tran common find v(vcm) at={AWAKE_PERIODS * PERIOD_US}u
{chr(10).join(measures)}
.endc
.end
"""


def leak_deck(design):
    """Each device of a held node alone, the node held at its sleep voltage by a source."""
    laid_out, units, model = sleep_wake.section_from(design)
    voltages = sleep_wake.sleep_voltages(laid_out, units, model)
    points = {"x1": voltages["high"]["a"]["X1"], "x2_high": voltages["high"]["a"]["X2"],
              "x2_low": voltages["low"]["a"]["X2"], "v1": voltages["high"]["b"]["V1"],
              "out_high": voltages["high"]["b"]["OUT"], "out_low": voltages["low"]["b"]["OUT"]}
    lines = []
    names = []
    for point, level in points.items():
        lines.append(f"* held node {point} at {level:.3f} V")
        if point.startswith(("x1", "x2")):
            lines.append(f"Vvg_{point} vg_{point} 0 {level:.6f}")
            lines.append(f"Xvg_{point} vcm vg_{point} off dum 0 vgswitch")
            lines.append(f"Vpair_{point} pair_{point} 0 {level:.6f}")
            lines.append(f"Xpair_{point} vcm pair_{point} pairout_{point} bias_pair_{point} vcm off vdd 0 ota")
            names += [(f"leak_vgswitch_{point}_pa", f"Vvg_{point}"), (f"leak_pair_{point}_pa", f"Vpair_{point}")]
        else:
            lines.append(f"Vtg_{point} tg_{point} 0 {level:.6f}")
            lines.append(f"Xtg_{point} vcm tg_{point} off on vdd 0 tgate")
            lines.append(f"Vout_{point} out_{point} 0 {level:.6f}")
            lines.append(f"Efollow_{point} follow_{point} 0 out_{point} 0 1")
            lines.append(f"Xout_{point} vcm vcm out_{point} bias_out_{point} follow_{point} off vdd 0 ota")
            names += [(f"leak_tgate_{point}_pa", f"Vtg_{point}"), (f"leak_output_{point}_pa", f"Vout_{point}")]
        lines.append("")
    measures = []
    for name, source in names:
        measures.append(f"meas tran {name}_avg avg i({source}) from={LEAK_FROM_US}u to={LEAK_TO_US}u")
        measures.append(f"let {name} = -1e12 * {name}_avg")
        measures.append(f'echo "{name} = $&{name}"')
    return f"""\
* sleep leakage of each device on a held node, generated by benches/make_sleep_benches.py from {SOURCE}
{HEADER}{PARAMS}{OPTIONS}
* Positive is current drawn out of the held node. A vgswitch has its other side on VCM (the top plate
* tied there), CK at VSS and its dummies at vdummy; an OTA is asleep with the node on INN, or, for an
* output, with its VCM pin driven from a copy of the output so that its sleep switch carries nothing;
* a tgate is open (CK at VSS, CKB at VDD) with its other side on VCM.
Vdd vdd 0 {{vdd}}
Vcm vcm 0 {{vcm}}
Voff off 0 0
Von on 0 {{vdd}}
Vdum dum 0 {{vdummy}}

{chr(10).join(lines)}
.control
{THREADS}
tran 1u {LEAK_TO_US}u 0 {MAX_STEP_US}u uic
{chr(10).join(measures)}
.endc
.end
"""


def decks(design, array=ARRAY_CELL):
    names = array_units(array)
    return {"sleep_a.sp": droop_deck(design, "a", array_names=names),
            "sleep_b.sp": droop_deck(design, "b", array_names=names), "sleep_leak.sp": leak_deck(design)}


def main(folder=ROOT / "benches", source=ROOT / SOURCE, array=ARRAY_CELL):
    try:
        design = tomllib.loads(Path(source).read_text())
        written = decks(design, array)
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        sys.exit(f"make_sleep_benches: can't read the section from {source} or {array}: {error}")
    Path(folder).mkdir(parents=True, exist_ok=True)
    for name, text in written.items():
        path = Path(folder) / name
        path.write_text(text)
        print(f"wrote {path}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="type out the sleep benches from the section design")
    parser.add_argument("--design", type=Path, default=ROOT / SOURCE, help="design file to read")
    parser.add_argument("--array", type=Path, default=ARRAY_CELL, help="schematic of the capacitor array")
    parser.add_argument("--out", type=Path, default=ROOT / "benches", help="folder to write the decks into")
    options = parser.parse_args()
    main(options.out, options.design, options.array)
