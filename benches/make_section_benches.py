"""Type out the section's benches (response, supply, wake, wake_midstep) from design/sc_biquad.toml"""

import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))

import clocks  # noqa: E402
import sleep_wake  # noqa: E402

SOURCE = "design/sc_biquad.toml"
HEADER = """\
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/sc_biquad.spice
"""

# timing, in us; period k starts at the CLK rising edge at CLK_DELAY + k * PERIOD
PERIOD = 250
# CLK rises first at 20 us, so that t = 0 lies late in phase 2, where the start state is set
CLK_DELAY = 20
# phase 1 runs from about 6 us to 128 us of a period and phase 2 from about 131 us to 250 us
IN_STEP_AT = 190
PHASE1_MID = 60

# response: a step record for the poles and zeros, and two runs held at the z model's DC states for the
# DC gain, 120 periods in all (tests/test_measure.py, test_split_holds_every_figure_under_noise)
RESPONSE_PERIODS = 80
RESPONSE_STEP_PERIOD = 18
RESPONSE_LEVELS = (-0.1, 0.1)
DC_PERIODS = 20
DC_LEVELS = {"high": 0.1, "low": -0.1}

# supply: 10 periods to settle, 20 running, EN falls, 3 to enter sleep, 20 asleep
SUPPLY_SETTLE = 10
SUPPLY_COUNT = 20
SUPPLY_ENTRY = 3

# wake: 4 periods running after the first phi1 (period 1), 40 asleep, the window and three samples
WAKE_RUNNING = 4
WAKE_ASLEEP = 40
WAKE_HELD = 0.25
WAKE_WINDOW = 500
# the clock generator's EN sweep found the longest wake with EN 193 us after a CLK rising edge
WORST_EN_PHASE = 193
WAKE_CASES = {
    "p1": ("falls in phase 1, wakes 1 us after a CLK rising edge", PHASE1_MID, 1),
    "p2": ("falls in phase 2, wakes 1 us before a CLK rising edge", IN_STEP_AT, PERIOD - 1),
    "worst": (f"falls in phase 1, wakes {WORST_EN_PHASE} us after a CLK rising edge", PHASE1_MID, WORST_EN_PHASE),
}

# mid-step wake: a 200 mV step from VCM - 250 mV, EN low once both integrators are 100 mV from VCM
MIDSTEP_LEVELS = (-0.25, -0.05)
MIDSTEP_STEP_PERIOD = 20
MIDSTEP_AWAY = 0.1
MIDSTEP_ASLEEP = 20
MIDSTEP_AFTER = 20

PROBES = ("v(out) v(in) v(en) v(xdut.p1) v(xdut.p2s) v(xdut.v1) i(Vdd) v(xdut.x1) v(xdut.x2) v(xdut.run) "
          "v(xdut.ready) v(xdut.p2es) v(xdut.t1v) v(xdut.g1e) v(xdut.g2e)")

# Start state: every loop closed, EN high and CLK low late in phase 2, 20 us before a CLK rising edge.
# The levels are those of the settled run at tt on the cells' schematics at 750 us (doc/sc_biquad.rst,
# "Start and solver"). The latches and ramp of the clock generator and the bias's timer are held by .ic; the bias's
# reference and start-up get .nodeset, so that the operating point leaves their zero-current state.
START_LINES = {"v(xdut.p1)": "0", "v(xdut.p2s)": "{vdd}", "v(xdut.p2es)": "{vdd}", "v(xdut.t1v)": "0",
               "v(xdut.g1e)": "0", "v(xdut.g2e)": "{vdd}", "v(xdut.run)": "{vdd}", "v(xdut.ready)": "{vdd}"}
START_IC = {"xdut.xclk.l": "{vdd}", "xdut.xclk.lb": "0", "xdut.xclk.q": "{vdd}", "xdut.xclk.qb": "0",
            "xdut.xclk.sf": "0", "xdut.xclk.sfb": "{vdd}", "xdut.xclk.s": "0", "xdut.xbias.ct": "{vdd}"}
START_NODESET = {"xdut.xbias.vp": 0.8476, "xdut.xbias.vn": 0.1923, "xdut.xbias.vg": 0.4096,
                 "xdut.xbias.vh": 0.6298, "xdut.xbias.x": 0.0854, "xdut.xbias.s": 0.0017}


def start(period):
    return CLK_DELAY + period * PERIOD


def pwl(points):
    return "pwl(" + " ".join(f"{time:.10g}u {level}" for time, level in points) + ")"


def step_points(low, high, at):
    return [(0, f"{{vcm{low:+g}}}"), (at, f"{{vcm{low:+g}}}"), (at + 0.01, f"{{vcm{high:+g}}}")]


# EN is high from the start: with EN low at the operating point the OTAs tie their outputs to VCM and
# the .ic state is lost before EN rises
def en_points(falls=None, rises=None):
    points = [(0, "{vdd}")]
    if falls is not None:
        points += [(falls, "{vdd}"), (falls + 0.01, 0), (rises, 0), (rises + 0.01, "{vdd}")]
    return points


def model_start(model, vin):
    """The z model's DC state for IN at vin on the nodes that the decks set by .ic, in V."""
    state = model.dc_state(vin)
    return {"v(out)": state["OUT"], "v(xdut.v1)": state["V1"], "v(xdut.x1)": state["X1"], "v(xdut.x2)": state["X2"]}


def ic_line(model, vin):
    return ".ic " + " ".join(f"{node}={level:.6f}" for node, level in model_start(model, vin).items())


def start_lines():
    return "\n".join([".ic " + " ".join(f"v({node})={level}" for node, level in START_IC.items()),
                      ".nodeset " + " ".join(f"v({node})={level:.4f}" for node, level in START_NODESET.items())])


def start_values(model, vin, vdd):
    """The value that each probed node is set to at t = 0, in V."""
    values = model_start(model, vin)
    values.update({name: vdd if level == "{vdd}" else float(level) for name, level in START_LINES.items()})
    return values


def clk_pwl(stop):
    """CLK low until CLK_DELAY, with the clock generator's edges and breakpoints after every edge."""
    points, at, level = [(0, 0)], CLK_DELAY, 0
    edge, tick = clocks.CLK_EDGE / 1e-6, clocks.CLK_TICK / 1e-6
    while at < stop:
        target = 0 if level else "{vdd}"
        points += [(at, level), (at + edge, target)]
        points += [(at + edge + tick * count, target) for count in range(1, clocks.CLK_TICKS + 1)]
        level, at = target, at + PERIOD / 2
    return pwl(points)


def deck(title, vcm, model, vin0, in_points, en, stop, extra=""):
    return f"""\
* {title}, generated by benches/make_section_benches.py from {SOURCE}
{HEADER}.param vcm={vcm:g}
* start: IN at {vin0:.6f} V

Vdd vdd 0 {{vdd}}
Vcm vcm 0 {{vcm}}
* CLK with 20 ns edges and a breakpoint each microsecond for 12 us after every edge, as in the clock
* generator's own bench (doc/clkgen.rst, "Bench")
Vclk clk 0 {clk_pwl(stop)}
Ven en 0 {pwl(en)}
Vin in 0 {pwl(in_points)}
Xdut vdd 0 vcm in out clk en sc_biquad
{extra}{ic_line(model, vin0)}
{start_lines()}

.control
set num_threads=1
option method=trap chgtol=1e-15 trtol=1
tran 0.1u {stop:g}u 0 {clocks.MAX_STEP / 1e-6:g}u
rusage all
wrdata section.txt {PROBES}
.endc
.end
"""


# The next section's input branch: two units sampled from OUT in its phase 1 and put on VCM in its
# phase 2, through the project's transmission gates, on clock lines of the bench that follow CLK
# as the section's own phases do.
NEXT_SECTION = f"""\
* next section's input branch on OUT: two units switched by tgates, on the bench's own clock lines
* its phase 2 is high at t = 0, as the section's is, so that its middle node is not left floating
Vn1 n1 0 pulse(0 {{vdd}} {CLK_DELAY + 6}u 10n 10n 120u {PERIOD}u)
Vn1b n1b 0 pulse({{vdd}} 0 {CLK_DELAY + 6}u 10n 10n 120u {PERIOD}u)
Vn2 n2 0 pulse({{vdd}} 0 {CLK_DELAY - 4}u 10n 10n 135u {PERIOD}u)
Vn2b n2b 0 pulse(0 {{vdd}} {CLK_DELAY - 4}u 10n 10n 135u {PERIOD}u)
Xnext_in out nb n1 n1b vdd 0 tgate
Xnext_vcm nb vcm n2 n2b vdd 0 tgate
Xnext_c1 nb vcm cap_cmim w=7u l=7u
Xnext_c2 nb vcm cap_cmim w=7u l=7u
"""


def midstep_sleep_period(model, vcm):
    """First period after the step at which both integrators are MIDSTEP_AWAY from VCM."""
    periods = MIDSTEP_STEP_PERIOD + 80
    low, high = (vcm + level for level in MIDSTEP_LEVELS)
    out = model.step(low, high, periods, MIDSTEP_STEP_PERIOD) - vcm
    v1 = model.step(low, high, periods, MIDSTEP_STEP_PERIOD, output="V1") - vcm
    away = np.flatnonzero((np.abs(out) >= MIDSTEP_AWAY) & (np.abs(v1) >= MIDSTEP_AWAY))
    away = away[away > MIDSTEP_STEP_PERIOD]
    if not away.size:
        raise KeyError(f"no period after the step has both integrators {MIDSTEP_AWAY} V from VCM")
    return int(away[0])


def decks(design):
    laid_out, _, model = sleep_wake.section_from(design)
    vcm = laid_out["vcm_v"]
    written = {}

    # response
    low, high = RESPONSE_LEVELS
    written["response.sp"] = deck(
        f"section: step response, IN from VCM{low * 1000:+g} mV to VCM{high * 1000:+g} mV at period "
        f"{RESPONSE_STEP_PERIOD}, {RESPONSE_PERIODS} periods", vcm, model, vcm + low,
        step_points(low, high, start(RESPONSE_STEP_PERIOD - 1) + IN_STEP_AT), en_points(),
        start(RESPONSE_PERIODS) + 10)
    for name, level in DC_LEVELS.items():
        written[f"response_dc_{name}.sp"] = deck(
            f"section: IN held at VCM{level * 1000:+g} mV from the z model's DC state, {DC_PERIODS} periods",
            vcm, model, vcm + level, [(0, f"{{vcm{level:+g}}}")], en_points(), start(DC_PERIODS) + 10)

    # supply
    falls = start(1 + SUPPLY_SETTLE + SUPPLY_COUNT) + PHASE1_MID
    rises = start(1 + SUPPLY_SETTLE + SUPPLY_COUNT + SUPPLY_ENTRY + SUPPLY_COUNT + 2)
    written["supply.sp"] = deck(
        f"section: VDD current over periods {1 + SUPPLY_SETTLE} to {SUPPLY_SETTLE + SUPPLY_COUNT} running and "
        f"{SUPPLY_COUNT} periods asleep with CLK running", vcm, model, vcm, [(0, "{vcm}")],
        en_points(falls, rises), rises - 10)

    # wake
    for sign, level in (("high", WAKE_HELD), ("low", -WAKE_HELD)):
        for case, (words, fall_at, wake_at) in WAKE_CASES.items():
            falls = start(1 + WAKE_RUNNING) + fall_at
            rises = start(1 + WAKE_RUNNING + WAKE_ASLEEP) + wake_at
            stop = rises + WAKE_WINDOW + 5 * PERIOD
            written[f"wake_{sign}_{case}.sp"] = deck(
                f"section: wake with IN at VCM{level * 1000:+g} mV, EN {words}, {WAKE_ASLEEP} periods asleep",
                vcm, model, vcm + level, [(0, f"{{vcm{level:+g}}}")], en_points(falls, rises), stop, NEXT_SECTION)

    # mid-step wake
    sleep_period = midstep_sleep_period(model, vcm)
    low, high = MIDSTEP_LEVELS
    falls = start(sleep_period) + PHASE1_MID
    rises = start(sleep_period + MIDSTEP_ASLEEP) + 1
    written["wake_midstep.sp"] = deck(
        f"section: IN stepped from VCM{low * 1000:+g} mV to VCM{high * 1000:+g} mV at period {MIDSTEP_STEP_PERIOD}, "
        f"EN low in period {sleep_period} for {MIDSTEP_ASLEEP} periods", vcm, model, vcm + low,
        step_points(low, high, start(MIDSTEP_STEP_PERIOD - 1) + IN_STEP_AT), en_points(falls, rises),
        rises + MIDSTEP_AFTER * PERIOD, NEXT_SECTION)
    return written


def main(folder=ROOT / "benches", source=ROOT / SOURCE):
    try:
        written = decks(tomllib.loads(Path(source).read_text()))
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        sys.exit(f"make_section_benches: can't read the section from {source}: {error}")
    Path(folder).mkdir(parents=True, exist_ok=True)
    for name, text in written.items():
        path = Path(folder) / name
        path.write_text(text)
        print(f"wrote {path}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="type out the section's benches from the section design")
    parser.add_argument("--design", type=Path, default=ROOT / SOURCE, help="design file to read")
    parser.add_argument("--out", type=Path, default=ROOT / "benches", help="folder to write the decks into")
    options = parser.parse_args()
    main(options.out, options.design)
