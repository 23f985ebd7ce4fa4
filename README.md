# quagen

quagen is a Python library on klayout.db that draws matched analog structures for IHP SG13G2 1.2 V
CMOS, and a set of blocks built with it. Every device is a PCell of the kit's SG13_dev library
(sg13_lv_nmos, sg13_lv_pmos and cap_cmim), and every rule value that a generator needs is read
from the kit's own files. The first block is one switched-capacitor biquad section of an implanted ECG
recorder's lead filter, which keeps 0 to 40 Hz and suppresses mains above 50 Hz by at least 50 dB at a
4 kHz clock.

## Getting started

You need the machine's EDA tools on PATH (ngspice, klayout, magic, netgen, openvaf and `signoff`),
`make` and `patch`, the kit ihp-sg13g2 in the folder that `$PDK_ROOT` names (it has no default, and
every command stops with a message when it is unset), and Python 3.10 or newer with pip. Two commands
set up and run everything:

    make         # installs quagen and its Python packages, checks the generated files, builds every layout
    make test    # the same checks, pytest, then `signoff run` of every configuration, then prints signoff/pending

Some committed files are generated: `design/sc_biquad.toml` from the locked specification
`design/ecg.toml`, the OTA's settling, wake and supply benches, the array's schematic
`cells/sc_biquad_caps.spice`, the sleep-state benches `benches/sleep_*.sp`, the section's schematic
`cells/sc_biquad.spice` and its benches `benches/response*.sp`, `supply.sp`, `wake_*.sp` from
`design/sc_biquad.toml`. Each says so in its first line. `make` and
`make test` write fresh copies into `build/generated/` and stop, naming the file, when a committed one
differs. After you change a generator or the design script, `make design` rewrites the committed
copies, which you then commit. `make layout` builds only the layouts into `build/gds/`, `make signoff`
runs only the sign-off, and `make clean` removes `build/`.

## Sign-off

The project is signed off by `signoff`, a tool that this machine provides and the project needs. It
runs the kit's DRC deck, LVS with Magic and netgen, the extraction, and every specification row on the
extracted netlists over the locked corners. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, the one list
of what is not built or not met yet.

## What is built

| cell | what it is | ports |
|---|---|---|
| tgate | transmission gate, 0.3 um / 0.13 um, with a half-size dummy switch on each side | A, B, CK, CKB, VDD, VSS |
| vgswitch | NMOS-only switch for virtual-ground nodes, 0.5 um / 0.13 um, with half-size NMOS dummies (doc/switches.rst) | A, B, CK, CKB, VSS |
| sc_biquad_caps | the section's eight capacitors in one common-centroid array of 7 x 7 um units with a dummy ring | X1, X2, T1, TQ, T2, V1, OUT, B1, BN, BQ, B2, IN, VSS |
| ota | two-stage Miller OTA, about 0.19 uA at the locked corners (doc/ota.rst), with a sleep state that holds its integrator's charge | INP, INN, OUT, IBIAS, VCM, EN, VDD, VSS |
| bias | MOS-only self-cascode current reference with start-up, two 22 to 29 nA outputs for the OTAs gated by RUN, and READY (doc/bias.rst) | VDD, VSS, RUN, IB1, IB2, READY |
| clkgen | non-overlapping two-phase clock whose gap comes from one ramp and two thresholds, with early phases, EN synchronised to CLK, the sleep state's gate levels and RUN for the OTAs and bias; 123 transistors, 17,563 um2 (doc/clkgen.rst) | CLK, EN, READY, VCM, P1, P1B, P2S, P2SB, P2ES, P2ESB, T1V, T1VB, G1E, G1EB, G2E, G2EB, RUN, VDD, VSS |
| sc_biquad | the lowest-Q biquad section: two OTAs, clkgen, bias, the array and fourteen switches; schematic only, run at the five locked corners outside signoff (wake fails at four), its rows not signed off (doc/sc_biquad.rst) | VDD, VSS, VCM, IN, OUT, CLK, EN |

The main NMOS gate is on CK and its dummies on CKB; the main PMOS gate is on CKB and its dummies on
CK. Each dummy has its source and drain on the terminal that it sits beside, so it takes back the
channel charge that the switch releases to that side. NMOS devices sit in a closed ptap ring (VSS)
and PMOS devices in a closed ntap ring inside their N-well (VDD). A and B are on Metal2, CK and CKB on
Metal3, and the supplies on the rings' Metal1. The OTA's ports are on Metal4; `doc/ota.rst` gives
its circuit, devices and figures at every corner. `doc/caparray.rst` explains the array's placement,
wiring and geometry checks, `doc/switches.rst` the switch sizes and their leakage, and
`doc/sleep.rst` the sleep state, its leakage budget and the two schemes that were compared.

| library module | contents |
|---|---|
| quagen/kit.py | layers, rule values and PCells, read from the kit under `$PDK_ROOT` |
| quagen/primitives/tgate.py | the switch with half-size dummies, and its NMOS-only variant |
| quagen/primitives/matched.py | rows of single-finger PCells (ABBA pairs, mirrors of whole fingers) with shared diffusion, end dummies, tracks and a ring |
| quagen/primitives/caparray.py | common-centroid arrays of unit cap_cmim with a dummy ring, rectangles in the centre column |
| quagen/primitives/logic.py | rows of logic gates drawn from a schematic's own devices, with their wiring and rings |
| quagen/primitives/guard.py | closed ptap and ntap rings, each recorded with the devices it encloses |
| quagen/geometry.py | the ring and array checks that the geometry tests run on every built layout |
| quagen/capnet.py | every cap_cmim of an extracted array accounted for, unit counts and rectangles against the design, ratios to CA bounded by the design's 0.5 %, plate parasitics |
| quagen/spice.py | ngspice runs outside signoff, for tests and hand-calculation checks |
| quagen/filter/ | the ECG specification to Cauer sections, capacitor ratios, unit counts and the z model |
| quagen/measure.py | sampled-output analysis: f0, Q and DC gain by a fit, model deviation, wake error |

A generator is a short script in `layout/`, for example:

    from quagen import kit
    from quagen.primitives import tgate

    layout = kit.new_layout()
    switch = tgate.switch(layout, "tg2", width=2.0, length=0.13, pmos=True)
    layout.write("tg2.gds")

A missing `$PDK_ROOT`, a kit file that is missing or can't be read, and a kit name other than
ihp-sg13g2 each stop with a `KitError` that names the file or setting.

## Section design

`make design` finds the Cauer response, splits it into three biquads and sizes the capacitors of the
lowest-Q section (20.3 Hz, Q 0.714, notch at 153 Hz). Its result, `design/sc_biquad.toml`, is
committed and must equal a fresh run. `doc/design.rst` explains the network, the unit counts and the
z model that the benches are compared with.

## Switch figures

The switch rows are project rows of `signoff/sc_biquad.toml`, run on the extracted netlist at every
corner. The bound on on-resistance follows from sampling 2 units (149 fF) through a switch on each
plate: the switches get a tenth of a 125 us phase to settle to 1e-4, which allows 4.5 Mohm. The rows
`tgate_ron_cold` and `vgswitch_ron_cold` hold the same bound at the crossing ss, -20 C, 1.08 V,
which sets the widths: the vgswitch is 0.5 um (3.77 Mohm there, with B 10 mV below VCM) and the
tgate 0.3 um, the least width with dummies of the kit's least width Act_a. Two stretch rows print
the spread of the same crossing over 40 mismatch samples. The charge-injection benches open the
switch at VCM onto 150 fF with a 200 ps clock edge, once with the cell and once with the same
devices and no dummies. The leakage benches hold a terminal at 0.35, 0.6 and 0.85 V in the sleep
state and print the current drawn from it, and stretch rows record it at every corner and at
ff 85 C, 1.08 and 1.32 V. `doc/switches.rst` gives every figure, the figures of the earlier 1 um
cells and the gate levels the switches need in sleep.

## Python packages

quagen imports klayout, numpy, scipy and sympy, and its tests use pytest. All five are installed from
PyPI by `make`.
