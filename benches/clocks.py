"""Clock generator benches"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from quagen import kit  # noqa: E402
from quagen.measure import MeasureError, read_output  # noqa: E402

DECK = ROOT / "benches" / "clocks.sp"
PERIOD = 250e-6
CLK_DELAY = 2e-6
PHASE1 = ("p1", "t1v", "g1e")
PHASE2 = ("p2s", "p2es", "g2e")
OUTPUTS = ("p1", "p1b", "p2s", "p2sb", "p2es", "p2esb", "t1v", "t1vb", "g1e", "g1eb", "g2e", "g2eb", "run")
SIGNALS = ("clk", "en", "ready") + OUTPUTS
# early phases and the main phase each belongs to
EARLY = {"g1e": "p1", "t1v": "p1", "p2es": "p2s", "g2e": "p2s"}
# levels asleep: 0 for VSS, 1 for VDD, None for VCM
SLEEP_LEVELS = {"p1": 0, "p1b": 1, "p2s": 1, "p2sb": 0, "p2es": 1, "p2esb": 0, "t1v": 1, "t1vb": 0,
                "g1e": 0, "g1eb": None, "g2e": 0, "g2eb": None, "run": 0}
# READY's stand-in falls this long after the CLK rising edge that ends a run; RUN falls at the CLK
# falling edge that follows it, half a period later
READY_FALL = PERIOD / 2 + 25e-6
# READY's stand-in rises this long after RUN: the bias cell's longest READY delay, 59.9 us after a
# sleep and 61.6 us after the power-up ramp, both at ss, -20 C, 1.08 V (doc/bias.rst), rounded up
READY_DELAY = 62e-6
SWEEP_STEP = 5e-6
SWEEP_START = 10e-6
SETTLE = 10e-6

# CLK's edges, and the breakpoints that follow each edge (benches/clocks.sp)
CLK_EDGE = 20e-9
CLK_TICKS = 12
CLK_TICK = 1e-6
# Longer steps let the trapezoidal rule flip a latch that nothing drives: at 5 us the master latch
# of a run at tt changed state in the middle of a CLK phase, and at 1 us it did not
MAX_STEP = 1e-6


class BenchError(RuntimeError):
    """A run failed, or its record lacks what a figure needs."""


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path


def corner_from_env(folder=None):
    """The corner signoff runs this bench at, or tt on the schematic when it runs alone."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "clocks")
    folder.mkdir(parents=True, exist_ok=True)
    if header and netlist:
        return Corner(os.environ.get("SIGNOFF_CORNER", "?"), float(os.environ["SIGNOFF_VDD"]), Path(header),
                      Path(netlist), folder)
    return local_corner(folder)


def local_corner(folder, process="tt", vdd=1.2, temp=27, netlist=ROOT / "cells" / "clkgen.spice"):
    """A header of the kit's models at one corner, for runs outside signoff."""
    models = kit.kit_file("mos_parameters").parent
    Path(folder).mkdir(parents=True, exist_ok=True)
    header = Path(folder) / "header.spice"
    header.write_text(f"* {process}, {vdd} V, {temp} C\n.lib {models}/cornerMOSlv.lib mos_{process}\n"
                      f".lib {models}/cornerCAP.lib cap_typ\n.option reltol=1e-4\n.temp {temp}\n.param vdd={vdd}\n")
    return Corner(process, vdd, header, Path(netlist), Path(folder))


def pwl(points):
    return " ".join(f"{time * 1e6:.4f}u {value:g}" for time, value in points)


def en_points(vdd, edges, edge=1e-9):
    """EN as a pwl from its edges: (time, level after) pairs, EN low at the start."""
    points, level = [(0.0, 0.0)], 0.0
    for time, high in edges:
        target = vdd if high else 0.0
        if target != level:
            points += [(time, level), (time + edge, target)]
            level = target
    return pwl(points)


def ready_falls(en_edges, wakes):
    """The times at which READY's stand-in falls, as the bias's READY falls with RUN. RUN falls
    with EN if no CLK rising edge has found EN and READY high since the last wake, for the cell
    never left its sleep; otherwise it falls 2 to 10 us after the first CLK rising edge that follows
    the EN fall, and the stand-in falls READY_FALL after that edge, or at the next EN rise if that
    comes first and wakes the cell. An EN fall whose next rise finds RUN high leaves READY high."""
    rises = sorted(at for at, high in en_edges if high)
    found = []
    for at, high in en_edges:
        if high:
            continue
        before = [wake for wake in wakes if wake < at]
        if not before:
            continue
        following = [rise for rise in rises if rise > at]
        if following and following[0] not in wakes:
            continue
        if clk_rise_after(max(before) + READY_DELAY) > at:
            found.append(at)
            continue
        fall = clk_rise_after(at) + READY_FALL
        found.append(min(fall, following[0]) if following else fall)
    return found


def ready_points(vdd, en_edges, wakes, edge=10e-9):
    """READY's stand-in as a pwl of time alone: low at the start, high READY_DELAY after each
    waking EN rise, and low again at each of ready_falls, unless it has not risen by then."""
    falls = ready_falls(en_edges, wakes)
    points, level = [(0.0, 0.0)], 0.0
    for wake in sorted(wakes):
        end = min((at for at in falls if at > wake), default=None)
        high_at = wake + READY_DELAY
        if end is not None and end <= high_at:
            continue
        points += [(high_at, level), (high_at + edge, vdd)]
        level = vdd
        if end is not None:
            points += [(end, vdd), (end + edge, 0.0)]
            level = 0.0
    return pwl(points)


def check_wakes(record, en_edges, wakes):
    """RUN low just before each waking EN rise and high before the others, and low at each fall of
    READY's stand-in that does not come with a waking EN rise, as the stand-in takes it."""
    for at, high in en_edges:
        if not high:
            continue
        running = record.high("run", at - 1e-9)
        if running == (at in wakes):
            raise BenchError(f"READY's stand-in takes RUN {'high' if at not in wakes else 'low'} as EN rises at "
                             f"{at * 1e6:.1f} us, but it is {'high' if running else 'low'}")
    for at in ready_falls(en_edges, wakes):
        if at not in wakes and at + 1e-6 <= record.time[-1] and record.high("run", at + 1e-6):
            raise BenchError(f"READY's stand-in falls at {at * 1e6:.1f} us, but RUN is still high")


def clk_points(vdd, tstop):
    """CLK as a pwl: low until CLK_DELAY, 50 % at PERIOD with CLK_EDGE edges, and CLK_TICKS
    vertices CLK_TICK apart after every edge, each a breakpoint of the solver."""
    points, at, level = [(0.0, 0.0)], CLK_DELAY, 0.0
    while at < tstop:
        target = 0.0 if level else vdd
        points += [(at, level), (at + CLK_EDGE, target)]
        points += [(at + CLK_EDGE + CLK_TICK * tick, target) for tick in range(1, CLK_TICKS + 1)]
        level, at = target, at + PERIOD / 2
    return pwl(points)


# The bias cell and two OTAs from their schematics beside the extracted clock generator: READY is the
# bias's own and both OTAs start and stop on RUN, each a follower of VCM. They have a supply of their
# own, so that i(Vdd) is still the clock generator's current.
BIAS = """* the bias cell's own READY, and both OTAs on RUN
Vddb vddb 0 {vdd}
Xbias vddb 0 run ib1 ib2 ready bias
Xota1 vcm o1 o1 ib1 vcm run vddb 0 ota
Xota2 vcm o2 o2 ib2 vcm run vddb 0 ota"""


def render(corner, name, en_edges, tstop, stop_at_wake=False, wakes=None, bias=False):
    """A run's folder with its deck and parameters, from benches/clocks.sp. wakes are the EN rises
    that find RUN low, every rise unless given; with bias the bias cell gives READY in place of the
    stand-in."""
    wakes = [at for at, high in en_edges if high] if wakes is None else wakes
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.spice").write_text(f".param tstop={tstop * 1e6:.3f}u\n")
    stop = f"stop when v(p2es) < {corner.vdd / 2:g}" if stop_at_wake else ""
    if bias:
        cells = "\n".join(f".include {ROOT / 'cells' / cell}.spice" for cell in ("bias", "ota"))
        ready = BIAS
    else:
        cells = ""
        ready = f"Vready ready 0 pwl({ready_points(corner.vdd, en_edges, wakes)})"
    deck = DECK.read_text()
    for key, value in (("HEADER", str(corner.header)), ("NETLIST", str(corner.netlist)), ("BIAS_CELLS", cells),
                       ("CLK_POINTS", clk_points(corner.vdd, tstop)), ("EN_POINTS", en_points(corner.vdd, en_edges)),
                       ("READY_SOURCE", ready), ("STOP_WHEN", stop), ("TMAX", f"{MAX_STEP * 1e6:g}u"), ("{tstop}", f"{tstop * 1e6:.3f}u")):
        deck = deck.replace(key, value)
    deck = deck.replace("set num_threads=1", "set num_threads=1\nset wr_vecnames\nset wr_singlescale")
    (folder / "run.sp").write_text(deck)
    return folder


def simulate(corner, name, en_edges, tstop, stop_at_wake=False, wakes=None, bias=False):
    """Run one deck at the trapezoidal rule and the header's reltol, and return its record; with
    READY's stand-in, checked against the wakes that the stand-in was drawn for. A run that ngspice
    ends early fails: it is never retried with another method or tolerance."""
    wakes = [at for at, high in en_edges if high] if wakes is None else wakes
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    folder = render(corner, name, en_edges, tstop, stop_at_wake, wakes, bias)
    waves = folder / "waves.txt"
    waves.unlink(missing_ok=True)
    init = kit.kit_file("spiceinit").read_text()
    (folder / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.kit_root().parent), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    trouble = [line.strip() for line in log.splitlines() if "Timestep too small" in line or "aborted" in line
               or re.match(r"\s*(Error|error:|Fatal)", line)]
    if done.returncode != 0 or trouble or not waves.is_file():
        raise BenchError(f"{name}: {trouble[0] if trouble else 'ngspice exit ' + str(done.returncode)}")
    time, signals = read_output(waves)
    print(f"{name}: {time.size} points")
    record = Record(time, {re.sub(r"^v\((.*)\)$", r"\1", key): value for key, value in signals.items()}, corner.vdd)
    if not bias:
        check_wakes(record, en_edges, wakes)
    return record


class Record:
    """Waveforms of one run and their edges at half the supply."""

    def __init__(self, time, signals, vdd):
        self.time = np.asarray(time, dtype=float)
        self.signals = signals
        self.vdd = vdd
        missing = [name for name in SIGNALS if name not in signals]
        if missing:
            raise MeasureError(f"the record has no {', '.join(missing)}")
        if self.time.size < 2:
            raise MeasureError("the record holds fewer than two points")
        self.edges = {name: crossings(self.time, signals[name], vdd / 2) for name in SIGNALS}

    def level(self, name, at):
        return float(np.interp(at, self.time, self.signals[name]))

    def high(self, name, at):
        return self.level(name, at) > self.vdd / 2


def crossings(time, values, threshold):
    """Every crossing of a threshold as (time, rising), the time interpolated between points."""
    above = np.asarray(values) > threshold
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        low, high = values[index], values[index + 1]
        at = time[index] + (threshold - low) * (time[index + 1] - time[index]) / (high - low)
        found.append((float(at), bool(above[index + 1])))
    return found


def pulses(record, name):
    """High intervals of a signal as (start, end), None where the record starts or ends high."""
    start = None if record.signals[name][0] > record.vdd / 2 else False
    found = []
    for at, rising in record.edges[name]:
        if rising:
            start = at
        else:
            found.append((None if start is None else start, at))
            start = False
    if start is not False:
        found.append((start, None))
    return found


def sleep_entry_rise(record, at):
    """A rise of T1V that enters sleep: the phase-2 VCM lines high, G2E, P1 and G1E low."""
    return (record.high("p2s", at) and record.high("p2es", at) and not record.high("g2e", at)
            and not record.high("p1", at) and not record.high("g1e", at))


def nonoverlap(record):
    """Least gap between a phase-1 and a phase-2 output, over both edges, in s, and the pair.

    At each rise of one output the last fall of the other must lie behind it; a rise while the
    other is high counts as a negative gap of the time that the other has been high. Asleep T1V
    and the phase-2 VCM lines are high together by design, so a rise of T1V into sleep is left out.
    """
    worst = (math.inf, None)
    for first in PHASE1:
        for second in PHASE2:
            for riser, other in ((first, second), (second, first)):
                for at, rising in record.edges[riser]:
                    if not rising:
                        continue
                    if riser == "t1v" and other in ("p2s", "p2es") and sleep_entry_rise(record, at):
                        continue
                    before = [edge for edge in record.edges[other] if edge[0] <= at]
                    if before and before[-1][1]:
                        gap = -(at - before[-1][0])
                    elif before:
                        gap = at - before[-1][0]
                    elif record.signals[other][0] > record.vdd / 2:
                        gap = -(at - record.time[0])
                    else:
                        continue
                    if gap < worst[0]:
                        worst = (gap, f"{other} to {riser} at {at * 1e6:.3f} us")
    if worst[1] is None:
        raise MeasureError("no phase rises after the other phase in the record")
    return worst


def sleep_order(record):
    """Least time from the last fall of G1E, G2E or P1 to a fall of RUN, in s; negative when one of
    them is still high as RUN falls, by the time it stays high."""
    falls = [at for at, rising in record.edges["run"] if not rising]
    if not falls:
        raise MeasureError("RUN never falls in the record")
    worst = math.inf
    for run_fall in falls:
        for name in ("g1e", "g2e", "p1"):
            if record.high(name, run_fall):
                later = [at for at, rising in record.edges[name] if not rising and at > run_fall]
                worst = min(worst, -((later[0] if later else record.time[-1]) - run_fall))
            else:
                before = [at for at, rising in record.edges[name] if not rising and at < run_fall]
                if before:
                    worst = min(worst, run_fall - before[-1])
    if math.isinf(worst):
        raise MeasureError("no phase falls before RUN does")
    return worst


def phase_widths(record, names=PHASE1 + PHASE2):
    """Each output's complete high pulses shorter than a CLK period, with its nominal width, the
    median of them."""
    widths = {}
    for name in names:
        found = [end - start for start, end in pulses(record, name) if start is not None and end is not None
                 and end - start < PERIOD]
        if len(found) < 2:
            raise MeasureError(f"{name} has {len(found)} complete phases in the record, a nominal needs two")
        widths[name] = (found, float(np.median(found)))
    return widths


def min_phase(record, names=PHASE1 + PHASE2):
    """Shortest phase against its output's nominal width, in s (negative when shorter), and where."""
    worst = (math.inf, None)
    for name, (found, nominal) in phase_widths(record, names).items():
        for width in found:
            if width - nominal < worst[0]:
                worst = (width - nominal, name)
    return worst


def early_lead(record):
    """Least time that an early phase ends before its main phase, and the least time it rises after
    it, in s. An early phase that rises into sleep (T1V) has no rise to compare."""
    lead, lag = math.inf, math.inf
    for early, main in EARLY.items():
        mains = [(start, end) for start, end in pulses(record, main) if start is not None and end is not None]
        for start, end in pulses(record, early):
            for main_start, main_end in mains:
                if start is not None and main_start <= start <= main_end:
                    lag = min(lag, start - main_start)
                if end is not None and main_start <= end <= main_end + 1e-9:
                    lead = min(lead, main_end - end)
    if math.isinf(lead) or math.isinf(lag):
        raise MeasureError("no early phase lies within its main phase")
    return lead, lag


def first_edge(record, name, rising, after):
    found = [at for at, up in record.edges[name] if up == rising and at > after]
    if not found:
        raise MeasureError(f"{name} never {'rises' if rising else 'falls'} after {after * 1e6:.3f} us")
    return found[0]


def sleep_entry(record):
    """Longest time from a fall of EN to the fall of RUN that ends the sleep entry, in CLK periods."""
    worst = -math.inf
    for at, rising in record.edges["en"]:
        if rising:
            continue
        worst = max(worst, (first_edge(record, "run", False, at) - at) / PERIOD)
    if math.isinf(worst):
        raise MeasureError("EN never falls in the record")
    return worst


def asleep_window(record):
    """From SETTLE after the last fall of RUN or of READY, whichever is later, to the end of the
    record."""
    falls = [at for at, rising in record.edges["run"] if not rising]
    if not falls:
        raise MeasureError("RUN never falls in the record")
    ready = [at for at, rising in record.edges["ready"] if not rising]
    start = max(falls[-1], ready[-1] if ready else falls[-1]) + SETTLE
    if record.time[-1] - start < PERIOD:
        raise MeasureError("the record holds less than a CLK period asleep")
    return start, record.time[-1]


def sleep_levels(record):
    """Largest distance of an output from its sleep level while asleep, in V."""
    start, end = asleep_window(record)
    window = (record.time >= start) & (record.time <= end)
    vcm = record.signals["vcm"][window] if "vcm" in record.signals else record.vdd / 2
    worst = 0.0
    for name, level in SLEEP_LEVELS.items():
        target = vcm if level is None else level * record.vdd
        worst = max(worst, float(np.max(np.abs(record.signals[name][window] - target))))
    return worst


def mean_current(record, start, end):
    """Mean current out of VDD over [start, end], in A."""
    if end > record.time[-1] or start < record.time[0]:
        raise MeasureError(f"the record ends before {end * 1e6:.1f} us")
    grid = np.linspace(start, end, 20001)
    current = np.interp(grid, record.time, record.signals["i(vdd)"])
    return -float(np.trapezoid(current, grid) / (end - start))


def clk_rise_after(at):
    """The first CLK rising edge at or after a time."""
    return CLK_DELAY + math.ceil((at - CLK_DELAY) / PERIOD - 1e-9) * PERIOD


def phase_of(at):
    """EN's time after the last CLK rising edge, in s."""
    return (at - CLK_DELAY) % PERIOD


def ready_lead(record, en_rise):
    """Time from READY rising to the first rise of P1 after EN rises, in s; negative when the first
    phi1 starts before the bias has settled."""
    return first_edge(record, "p1", True, en_rise) - first_edge(record, "ready", True, en_rise)


def wake_start(record, en_rise):
    """The fall of P2ES that starts the first phase after EN rises."""
    return first_edge(record, "p2es", False, en_rise)


# The full run wakes 8 us after a CLK rising edge, runs three phi1, drops EN during the third, and
# sleeps for a whole CLK period with CLK running.
CYCLE_EN = SWEEP_START
CYCLE_OFF = CYCLE_EN + 810e-6
CYCLE_STOP = 1450e-6


def cycle(corner):
    record = simulate(corner, "cycle", [(CYCLE_EN, True), (CYCLE_OFF, False)], CYCLE_STOP, bias=True)
    wake_end = first_edge(record, "p1", False, CYCLE_EN)
    figures = {}
    figures["nonoverlap_us"], pair = nonoverlap(record)
    figures["sleep_order_us"] = sleep_order(record)
    figures["min_phase_us"], short = min_phase(record)
    figures["lead_us"], figures["early_lag_us"] = early_lead(record)
    figures["sleep_entry_periods"] = sleep_entry(record)
    figures["sleep_level_mv"] = sleep_levels(record) * 1e3
    running = clk_rise_after(wake_end + PERIOD / 2)
    figures["idd_ua"] = mean_current(record, running, running + PERIOD) * 1e6
    asleep = asleep_window(record)[0]
    figures["sleep_idd_na"] = mean_current(record, asleep, asleep + PERIOD) * 1e9
    figures["ready_lead_us"] = ready_lead(record, CYCLE_EN)
    figures["wake_direct_us"] = wake_end - CYCLE_EN
    print(f"cycle: least gap {pair}, shortest phase on {short}")
    scaled = {name: value * 1e6 for name, value in figures.items() if name.endswith("_us")}
    figures.update(scaled)
    return record, figures, wake_end - wake_start(record, CYCLE_EN)


def sweep(corner, tail, step=SWEEP_STEP):
    """EN swept over one CLK period. Each run stops as the first phase starts (P2ES falls); the
    rest of the first phi1, from that fall to the fall of P1, is the full run's own (tail)."""
    delays = []
    for index in range(round(PERIOD / step)):
        en_rise = SWEEP_START + index * step
        stop = clk_rise_after(en_rise + READY_DELAY) + PERIOD + 20e-6
        record = simulate(corner, f"sweep{index:02d}", [(en_rise, True)], stop, stop_at_wake=True)
        delay = wake_start(record, en_rise) - en_rise + tail
        delays.append((delay, phase_of(en_rise)))
    return delays


def worst_delay(delays):
    """The longest wake delay of a sweep and the EN phase that gave it; the first of equal ones."""
    if not delays:
        raise MeasureError("the sweep holds no run")
    if any(math.isnan(delay) for delay, _ in delays):
        raise MeasureError("a sweep run gave no wake delay")
    return max(delays, key=lambda item: item[0])


def limits():
    """The nonoverlap and sleep-order bounds of the specification, so a failed full run can skip the sweep."""
    found = {}
    for path in (ROOT / "signoff" / "sc_biquad.limits.toml", ROOT / "signoff" / "sc_biquad.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if row.get("name") in ("nonoverlap", "sleep_order"):
                found[row["name"]] = float(row["min"])
    if set(found) != {"nonoverlap", "sleep_order"}:
        raise BenchError("the specification has no nonoverlap or sleep_order bound")
    return found


def clocks(corner):
    """The full run's figures alone: what the fault runs of nonoverlap and sleep_order need."""
    return cycle(corner)[1]


def wake(corner):
    """The full run and the EN sweep: the worst wake delay over one CLK period."""
    _, figures, tail = cycle(corner)
    bounds = limits()
    if figures["nonoverlap_us"] < bounds["nonoverlap"] or figures["sleep_order_us"] < bounds["sleep_order"]:
        # A generator that overlaps or stops the OTAs early fails already; the sweep would only
        # add minutes, so the wake figures stay unprinted and their rows fail as unmeasured.
        print("clocks_wake: the full run misses a bound, so the EN sweep is not run", file=sys.stderr)
        return {"wake_direct_us": figures["wake_direct_us"]}
    delays = sweep(corner, tail)
    worst, phase = worst_delay(delays)
    found = {"wake_direct_us": figures["wake_direct_us"], "wake_delay_us": worst * 1e6,
             "wake_phase_us": phase * 1e6}
    own = [delay for delay, at in delays if abs(at - phase_of(CYCLE_EN)) < 1e-9]
    if not own or abs(own[0] * 1e6 - found["wake_direct_us"]) > 0.05:
        raise BenchError(f"the sweep's wake delay at the full run's EN phase ({own[0] * 1e6 if own else 'none'} us) "
                         f"is not the full run's own ({found['wake_direct_us']:.3f} us)")
    return found


# Short EN pulses: a 40 us pulse that READY never follows, a 100 us pulse that one CLK edge
# samples, then EN high for good with a 50 us low pulse between edges and a 100 us low pulse over
# a rising edge, and three more running periods, so that most complete phases of the record are running
# ones and the nominal width, their median, is that of a running phase (the first phase after a wake
# is up to 0.25 us longer, doc/clkgen.rst).
PULSE_EN = [(20e-6, True), (60e-6, False), (160e-6, True), (260e-6, False), (760e-6, True),
            (1280e-6, False), (1330e-6, True), (1460e-6, False), (1560e-6, True)]
PULSE_STOP = 3010e-6
# the EN rises after the two low pulses find RUN high: the first misses the CLK rising edge, and the
# second ends before the falling edge that would set the sleep flag
PULSE_RUNNING = (1330e-6, 1560e-6)


def pulse(corner):
    record = simulate(corner, "pulse", PULSE_EN, PULSE_STOP,
                      wakes=[at for at, high in PULSE_EN if high and at not in PULSE_RUNNING])
    figures = {}
    figures["min_phase_us"], short = min_phase(record)
    figures["nonoverlap_us"], pair = nonoverlap(record)
    unsampled = [at for at, rising in record.edges["p1"] if rising and at < PULSE_EN[2][0]]
    figures["unsampled_phases"] = float(len(unsampled))
    print(f"pulse: least gap {pair}, shortest phase on {short}")
    return {name: value * 1e6 if name.endswith("_us") else value for name, value in figures.items()}


BENCHES = {"clocks": clocks, "wake": wake, "pulse": pulse}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 benches/clocks.py", description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    options = parser.parse_args(arguments)
    corner = corner_from_env()
    print(f"{options.bench} at {corner.name}, {corner.vdd} V, netlist {corner.netlist}")
    try:
        figures = BENCHES[options.bench](corner)
    except (BenchError, MeasureError) as error:
        print(f"{options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
