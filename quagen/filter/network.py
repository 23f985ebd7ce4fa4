"""Switched-capacitor network of the biquad section"""

from dataclasses import dataclass, field

import sympy

PHASES = ("phi1", "phi2")
DRIVEN = ("IN", "VCM")


@dataclass(frozen=True)
class Capacitor:
    name: str
    bottom: str
    top: str
    role: str


@dataclass(frozen=True)
class Switch:
    node: str
    to: str
    phase: str


@dataclass(frozen=True)
class Amplifier:
    name: str
    ground: str
    output: str


@dataclass
class Network:
    amplifiers: list
    capacitors: list
    switches: list
    notes: dict = field(default_factory=dict)

    def nodes(self):
        found = {node for cap in self.capacitors for node in (cap.bottom, cap.top)}
        found |= {node for switch in self.switches for node in (switch.node, switch.to)}
        return sorted(found)

    def switched(self):
        """Capacitors with at least one plate on a switched node, so they carry kT/C noise."""
        nodes = {switch.node for switch in self.switches}
        return [cap for cap in self.capacitors if cap.bottom in nodes or cap.top in nodes]


def biquad():
    """Two-integrator loop with the negative-resistance branch and feed-forward capacitors.

    OTA2 drives OUT and is undamped, OTA1 carries the damping capacitor CQ. C1 and CN are
    switched in anti-phase, so they act as negative resistors, and they meet at one top-plate
    node (T1), so they share its two switches. CK and CK1 are unswitched and place the notch.
    Every bottom plate is on IN, VCM or an OTA output.
    """
    amplifiers = [Amplifier("OTA1", "X1", "V1"), Amplifier("OTA2", "X2", "OUT")]
    capacitors = [
        Capacitor("CA", "V1", "X1", "integrating capacitor of OTA1"),
        Capacitor("CB", "OUT", "X2", "integrating capacitor of OTA2"),
        Capacitor("C1", "B1", "T1", "input branch, anti-phase"),
        Capacitor("CN", "BN", "T1", "negative-resistance branch from OUT to OTA1"),
        Capacitor("CQ", "BQ", "TQ", "damping branch of OTA1"),
        Capacitor("C2", "B2", "T2", "coupling branch from OTA1 to OTA2"),
        Capacitor("CK", "IN", "X2", "feed-forward capacitor to OTA2"),
        Capacitor("CK1", "IN", "X1", "feed-forward capacitor to OTA1"),
    ]
    switches = [
        Switch("B1", "IN", "phi1"), Switch("B1", "VCM", "phi2"),
        Switch("BN", "OUT", "phi1"), Switch("BN", "VCM", "phi2"),
        Switch("T1", "VCM", "phi1"), Switch("T1", "X1", "phi2"),
        Switch("BQ", "V1", "phi1"), Switch("BQ", "VCM", "phi2"),
        Switch("TQ", "X1", "phi1"), Switch("TQ", "VCM", "phi2"),
        Switch("B2", "V1", "phi1"), Switch("B2", "VCM", "phi2"),
        Switch("T2", "X2", "phi1"), Switch("T2", "VCM", "phi2"),
    ]
    return Network(amplifiers, capacitors, switches)


def _groups(network, phase):
    """Nodes joined by the switches closed in one phase."""
    parent = {node: node for node in network.nodes()}

    def find(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for switch in network.switches:
        if switch.phase == phase:
            parent[find(switch.node)] = find(switch.to)
    groups = {}
    for node in network.nodes():
        groups.setdefault(find(node), set()).add(node)
    return list(groups.values())


def _check(network):
    names = [cap.name for cap in network.capacitors]
    if len(set(names)) != len(names):
        raise ValueError("two capacitors share a name")
    for switch in network.switches:
        if switch.phase not in PHASES:
            raise ValueError(f"switch {switch.node}-{switch.to} has unknown phase {switch.phase}")
    for phase in PHASES:
        for group in _groups(network, phase):
            fixed = [node for node in group if node in DRIVEN]
            fixed += [amp.ground for amp in network.amplifiers if amp.ground in group]
            fixed += [amp.output for amp in network.amplifiers if amp.output in group]
            if len(fixed) > 1:
                raise ValueError(f"{phase} shorts {' and '.join(sorted(fixed))}")


def transfer(network, values=None):
    """H(z) from IN to every amplifier output, by charge conservation at the end of each phase.

    Values are sampled at the end of phi1 (z^0); the end of the phi2 before it is one half
    period earlier. IN is held from the end of one phi1 to the end of the next, so its phi2
    value is the previous phi1 value. Each virtual-ground group gets a noise charge symbol
    q_GROUND in phi1 and q_GROUND_2 in phi2. Returns (z, {output: expression}, symbols).
    """
    _check(network)
    z = sympy.symbols("z")
    caps = {cap.name: sympy.Symbol(cap.name, positive=True) for cap in network.capacitors}
    if values:
        caps = {name: sympy.nsimplify(values[name]) if name in values else symbol for name, symbol in caps.items()}
    vin = sympy.Symbol("Vin")
    grounds = {amp.ground: amp for amp in network.amplifiers}
    outputs = {amp.output for amp in network.amplifiers}
    noise = {}

    # node voltages in each phase, in z; IN in phi2 is the held sample of the last phi1
    voltage = {}
    unknowns = []
    for phase in PHASES:
        for group in _groups(network, phase):
            if "VCM" in group:
                value = sympy.Integer(0)
            elif "IN" in group:
                value = vin if phase == "phi1" else vin / z
            elif group & set(grounds):
                value = sympy.Integer(0)
            else:
                value = None
            out = group & outputs
            if out:
                value = sympy.Symbol(f"{out.pop()}_{phase}")
                unknowns.append(value)
            if value is None:
                value = sympy.Symbol(f"float_{min(group)}_{phase}")
                unknowns.append(value)
            for node in group:
                voltage[node, phase] = value

    def plate_charge(node_set, phase):
        total = 0
        for cap in network.capacitors:
            if cap.top in node_set:
                total += caps[cap.name] * (voltage[cap.top, phase] - voltage[cap.bottom, phase])
            if cap.bottom in node_set:
                total += caps[cap.name] * (voltage[cap.bottom, phase] - voltage[cap.top, phase])
        return total

    # conservation on every group that no source drives; phi2 ends half a period before phi1
    equations = []
    for phase, before, shift in (("phi1", "phi2", 1), ("phi2", "phi1", 1 / z)):
        for group in _groups(network, phase):
            if group & (set(DRIVEN) | outputs):
                continue
            charge_now = plate_charge(group, phase)
            charge_before = plate_charge(group, before) * shift
            ground = sorted(group & set(grounds))
            if ground:
                name = f"q_{ground[0]}" + ("" if phase == "phi1" else "_2")
                noise[name] = sympy.Symbol(name)
                charge_now += noise[name]
            equations.append(sympy.Eq(charge_now, charge_before))

    solution = sympy.solve(equations, unknowns, dict=True)
    if len(solution) != 1:
        raise ValueError("the network's charge equations have no single solution")
    solved = solution[0]
    result = {}
    for amp in network.amplifiers:
        result[amp.output] = sympy.simplify(solved[sympy.Symbol(f"{amp.output}_phi1")])
    return z, result, {"Vin": vin, **caps, **noise}
