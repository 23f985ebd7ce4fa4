"""Ideal-element ngspice deck of the section's network, for checking its z model"""

from quagen.filter import network

PERIOD = 250e-6
GAP = 2e-6
EDGE = 50e-9


def phase1_window():
    return 0.0, PERIOD / 2 - GAP


def deck(values_farad, start, periods, step_at, low, high, vcm, net=None, swap=None):
    """A transient deck: ideal switches, VCVS amplifiers of gain 1e6, IN stepping at the start
    of phi1 of period step_at, from the start voltages given for some nodes (the rest at vcm).
    swap names one switched node whose two phases are exchanged."""
    net = net or network.biquad()
    half = PERIOD / 2
    lines = ["* ideal section for the z-model check", f"Vcm VCM 0 {vcm}",
             f"Vin IN 0 PWL(0 {low} {step_at * PERIOD - EDGE} {low} {step_at * PERIOD} {high})",
             f"Vphi1 phi1 0 PULSE(0 1 {GAP / 2} {EDGE} {EDGE} {half - GAP - EDGE} {PERIOD})",
             f"Vphi2 phi2 0 PULSE(0 1 {half + GAP / 2} {EDGE} {EDGE} {half - GAP - EDGE} {PERIOD})",
             ".model ideal SW(vt=0.5 vh=0.1 ron=10 roff=1e15)"]
    for amp in net.amplifiers:
        lines.append(f"E{amp.name} {amp.output} VCM VCM {amp.ground} 1e6")
        lines.append(f"R{amp.name}leak {amp.ground} VCM 1e15")
    for cap in net.capacitors:
        lines.append(f"C{cap.name} {cap.bottom} {cap.top} {values_farad[cap.name]:.6e}")
    for index, switch in enumerate(net.switches):
        phase = switch.phase
        if swap == switch.node:
            phase = "phi2" if phase == "phi1" else "phi1"
        lines.append(f"S{index} {switch.node} {switch.to} {phase} 0 ideal")
    for node in net.nodes():
        if node not in ("IN", "VCM"):
            lines.append(f"Rhold{node} {node} VCM 1e15")
    held = [node for node in net.nodes() if node not in ("IN", "VCM")]
    # uic starts every node that .ic does not name at 0 V, sources included
    lines += [f".ic v(IN)={low} v(VCM)={vcm} " + " ".join(f"v({node})={start.get(node, vcm)}" for node in held),
              f".tran 0.2u {periods * PERIOD} uic",
              ".control", "run", "set filetype=ascii", "wrdata out.txt v(OUT) v(IN)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
