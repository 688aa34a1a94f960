import functools
import math
import re
import shutil
import string
import time
from dataclasses import dataclass
from pathlib import Path

from char.corners import CornerError, find_corner, header, kit_root
from char.decks import SLEW_SHARE, TAG
from char.measure import MeasureError, read_wrdata
from char.run import run_deck

from benches.dffr.search import (FLOOR_PS, MAX_STEPS, PUSH_OUT, STOP_PS, STOP_SHARE, Bisection, SearchError,
                                 Verdict, check_ends, data_to_clock, judge, reset_to_q, worse)

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[1]
CORNER = "slow_1p08V_125C"
PORTS = ("D", "CLK", "RESET_B", "Q", "VDD", "VSS")
KIT_CELL = "sg13g2_dfrbpq_1"
KIT_LABEL = "kit"
CANDIDATES = (
    ("A", HERE / "candidates" / "dffr_a.spice"),
    ("B", HERE / "candidates" / "dffr_b.spice"),
    ("C", HERE / "candidates" / "dffr_c.spice"),
    ("D", HERE / "candidates" / "dffr_d.spice"),
    ("E", HERE / "candidates" / "dffr_e.spice"),
    ("K", HERE / "candidates" / "dffr_k.spice"),
    ("O", HERE / "candidates" / "dffr_o.spice"),
)
CHOSEN = "O"
CELL = ("DFFR_X1", REPO / "cells" / "DFFR_X1" / "DFFR_X1.cdl")
KIT_NETLIST = Path("libs.ref") / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

KIT_SETUP_PS = 205.0
KIT_TOLERANCE = 0.05
SETUP_TARGET_PS = 160.0
HOLD_TARGET_PS = 0.0
CLOCK_TO_Q_TARGET_PS = 240.0

SLEW_PS = 50.0
LOAD_FF = 5.0
FIRST_EDGE_NS = 0.5
EDGE_NS = 3.0
CLOCK_HIGH_NS = 1.25
CLOCK_PERIOD_NS = 2.5
EARLY_DATA_NS = 1.5
WINDOW_NS = 0.2
READ_NS = 4.5
STOP_NS = 4.6
DATA_PERIOD_NS = 100.0
MAX_STEP_PS = 10.0
PRINT_STEP_PS = 1.0

# The data edge lands to about 0.01 ps of the bisection point, because ngspice substitutes a vector with six digits.
DATA_EDGE_PS = 0.02
AGREE_PS = 0.01

RESET_SETTLE_NS = 0.5
RESET_STOP_NS = 4.0

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
LENGTH_UM = 0.13
GRID_UM = 0.02
MIN_WIDTH_UM = 0.30
MAX_WIDTH_UM = {NMOS: 0.96, PMOS: 1.24}
SMALL_WIDTH_UM = {NMOS: 0.58, PMOS: 0.86}
MAX_LARGE = 8
MAX_DEVICES = 28
BULK = {NMOS: "VSS", PMOS: "VDD"}


class BenchError(Exception):
    pass


class DeckTemplate(string.Template):
    delimiter = "%"


@dataclass(frozen=True)
class Search:
    kind: str
    data: str
    reference: float
    passing: float
    failing: float

    @property
    def name(self):
        return f"{self.kind}_{self.data}"

    @property
    def q_direction(self):
        if self.kind == "setup":
            return self.data
        return "fall" if self.data == "rise" else "rise"

    def value(self, passing):
        return -passing if self.kind == "setup" else passing


# the reference point and the bracket's passing and failing ends, in ps from the CLK edge to the D edge
SEARCHES = (
    Search("setup", "rise", -1500.0, -500.0, 100.0),
    Search("setup", "fall", -1500.0, -500.0, 100.0),
    Search("hold", "rise", 1000.0, 300.0, -400.0),
    Search("hold", "fall", 1000.0, 300.0, -400.0),
)


@dataclass(frozen=True)
class ResetCase:
    clock: str
    data: str
    reset_ns: float
    data_ns: float


# Q is high after the first edge, and CLK rises again at 3 ns while RESET_B is still low. D stays high in
# the cases of data high, since its pulse then runs from VDD to VDD.
RESET_CASES = (
    ResetCase("low", "high", 2.4, DATA_PERIOD_NS),
    ResetCase("low", "low", 2.4, 1.0),
    ResetCase("high", "high", 1.2, DATA_PERIOD_NS),
    ResetCase("high", "low", 1.2, 0.9),
)


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float


@dataclass(frozen=True)
class Circuit:
    label: str
    name: str
    ports: tuple
    text: str
    devices: tuple


@dataclass(frozen=True)
class Outcome:
    figure: float
    clock_to_q: float
    steps: int
    seconds: float


SCALE = {"": 1e6, "u": 1.0, "n": 1e-3}


def micrometres(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(u|n|)", text.lower())
    if not match:
        raise BenchError(f"{where}: {text!r} is not a length")
    return round(float(match.group(1)) * SCALE[match.group(2)], 6)


def subcircuit_lines(path, name=None):
    """Lines of one .SUBCKT (the first, or the one named) with comments and blank lines dropped."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise BenchError(f"{path}: not found") from None
    inside = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        keyword = fields[0].lower()
        if inside is None:
            if keyword == ".subckt" and len(fields) >= 2 and (name is None or fields[1] == name):
                inside = [(number, line)]
            continue
        if keyword == ".subckt":
            raise BenchError(f"{path} line {number}: .SUBCKT inside {inside[0][1].split()[1]}")
        inside.append((number, line))
        if keyword == ".ends":
            return inside
    if inside is None:
        raise BenchError(f"{path}: no .SUBCKT {name}" if name else f"{path}: no .SUBCKT")
    raise BenchError(f"{path}: .SUBCKT {inside[0][1].split()[1]} has no .ENDS")


def read_devices(path, lines):
    """The devices of a subcircuit of M lines: NAME D G S B MODEL w=W l=L, nothing else."""
    devices = []
    for number, line in lines[1:-1]:
        fields = line.split()
        where = f"{path} line {number}"
        if fields[0][0] not in "mM" or len(fields) != 8:
            raise BenchError(f"{where}: not a device line of the form M D G S B MODEL w= l=: {line.strip()!r}")
        name, drain, gate, source, bulk, kind = fields[:6]
        if kind not in (NMOS, PMOS):
            raise BenchError(f"{where}: model {kind} is neither {NMOS} nor {PMOS}")
        values = {}
        for field in fields[6:]:
            key, _, value = field.partition("=")
            if key.lower() not in ("w", "l") or not value or key.lower() in values:
                raise BenchError(f"{where}: parameter {field!r}, only w= and l= once each")
            values[key.lower()] = micrometres(value, where)
        if name in (device.name for device in devices):
            raise BenchError(f"{where}: device {name} appears twice")
        devices.append(Device(name, kind, drain, gate, source, bulk, values["w"], values["l"]))
    if not devices:
        raise BenchError(f"{path}: the subcircuit has no devices")
    return tuple(devices)


# The cell is drawn at nf = 1 with one finger a device, so fingers written apart are simulated joined.
def own_circuit(path, label):
    lines = subcircuit_lines(path)
    fields = lines[0][1].split()
    devices = joined(read_devices(path, lines))
    # the kit's models are subcircuits, so each M line is run as an X instance of the same name
    body = [" ".join(fields)]
    body += [f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.kind} "
             f"w={device.width:g}u l={device.length:g}u" for device in devices]
    body.append(".ENDS")
    return Circuit(label, fields[1], tuple(fields[2:]), "\n".join(body) + "\n", devices)


def kit_circuit():
    try:
        path = kit_root() / KIT_NETLIST
    except CornerError as error:
        raise BenchError(str(error)) from None
    lines = subcircuit_lines(path, KIT_CELL)
    text = "\n".join(line for _, line in lines) + "\n"
    devices = []
    for number, line in lines[1:-1]:
        fields = line.split()
        values = dict(field.partition("=")[::2] for field in fields[6:])
        where = f"{path} line {number}"
        devices.append(Device(fields[0], fields[5], *fields[1:5], micrometres(values.get("w", "?"), where),
                              micrometres(values.get("l", "?"), where)))
    return Circuit(KIT_LABEL, KIT_CELL, tuple(lines[0][1].split()[2:]), text, tuple(devices))


def joined(devices):
    """Devices with the fingers NAME_1, NAME_2 ... of one device joined into one of their total W."""
    found = {}
    for device in devices:
        name = re.sub(r"_\d+$", "", device.name)
        if name not in found:
            found[name] = Device(name, device.kind, device.drain, device.gate, device.source, device.bulk,
                                 device.width, device.length)
            continue
        first = found[name]
        if (first.kind, first.gate, first.bulk, first.length) != (device.kind, device.gate, device.bulk, device.length):
            raise BenchError(f"fingers of {name} differ in kind, L or connection")
        if {first.drain, first.source} != {device.drain, device.source}:
            raise BenchError(f"fingers of {name} differ in kind, L or connection")
        found[name] = Device(name, first.kind, first.drain, first.gate, first.source, first.bulk,
                             round(first.width + device.width, 6), first.length)
    return tuple(found.values())


def combined(devices):
    """Devices by name for comparison: kind, total W, L, gate, the two diffusion nets in any order, bulk."""
    return {device.name: (device.kind, device.width, device.length, device.gate,
                          frozenset((device.drain, device.source)), device.bulk) for device in joined(devices)}


def size_problems(devices):
    """Where a circuit breaks the layout limits of the cell's rows: counts, the width grid and the tallest devices.

    A stacked device is found by its inner node. Devices in a keeper or gated from a poly line are not recognised
    and are kept within the small widths by the designer."""
    problems = []
    if len(devices) > MAX_DEVICES:
        problems.append(f"{len(devices)} devices, at most {MAX_DEVICES}")
    gates = {device.gate for device in devices}
    large = []
    for device in devices:
        if device.kind not in (NMOS, PMOS):
            problems.append(f"{device.name} is a {device.kind}, not {NMOS} or {PMOS}")
            continue
        if abs(device.length - LENGTH_UM) > 1e-9:
            problems.append(f"{device.name} L {device.length:g} um, not {LENGTH_UM:g} um")
        if device.bulk != BULK[device.kind]:
            problems.append(f"{device.name} bulk {device.bulk}, not {BULK[device.kind]}")
        steps = device.width / GRID_UM
        if abs(steps - round(steps)) > 1e-6:
            problems.append(f"{device.name} W {device.width:g} um is not a multiple of {GRID_UM:g} um")
        if device.width < MIN_WIDTH_UM - 1e-9:
            problems.append(f"{device.name} W {device.width:g} um is below {MIN_WIDTH_UM:g} um")
        if device.width > MAX_WIDTH_UM[device.kind] + 1e-9:
            problems.append(f"{device.name} W {device.width:g} um is above {MAX_WIDTH_UM[device.kind]:g} um")
        if device.width > SMALL_WIDTH_UM[device.kind] + 1e-9:
            large.append(device.name)
            # a diffusion net on no gate and no port is the inner node of a series stack
            inner = [net for net in (device.drain, device.source) if net not in gates and net not in PORTS]
            if inner:
                problems.append(f"{device.name} W {device.width:g} um sits in a series stack at {inner[0]}, "
                                f"at most {SMALL_WIDTH_UM[device.kind]:g} um there")
    if len(large) > MAX_LARGE:
        problems.append(f"{len(large)} devices above {SMALL_WIDTH_UM[NMOS]:g} um NMOS or "
                        f"{SMALL_WIDTH_UM[PMOS]:g} um PMOS ({' '.join(large)}), at most {MAX_LARGE}")
    return problems


def instance(circuit):
    if sorted(circuit.ports) != sorted(PORTS):
        raise BenchError(f"{circuit.label}: ports {' '.join(circuit.ports)}, expected {' '.join(PORTS)} in any order")
    return f"xdut {' '.join(port.lower() for port in circuit.ports)} {circuit.name}"


def timing(corner):
    ramp = SLEW_PS / SLEW_SHARE * 1e-12
    return {
        "vdd": f"{corner.vdd:g}",
        "half": f"{corner.vdd / 2:g}",
        "ramp": f"{ramp:.12g}",
        "clock_delay": f"{FIRST_EDGE_NS * 1e-9 - ramp / 2:.12g}",
        "clock_width": f"{CLOCK_HIGH_NS * 1e-9 - ramp:.12g}",
        "clock_period": f"{CLOCK_PERIOD_NS * 1e-9:g}",
        "data_period": f"{DATA_PERIOD_NS * 1e-9:g}",
        "load": f"{LOAD_FF * 1e-15:g}",
        "print_step": f"{PRINT_STEP_PS:g}p",
        "max_step": f"{MAX_STEP_PS:g}p",
        "tag": TAG,
    }


def search_deck(circuit, corner, search):
    ramp = SLEW_PS / SLEW_SHARE * 1e-12
    edge = EDGE_NS * 1e-9
    high, low = f"{corner.vdd:g}", "0"
    new, old = (high, low) if search.data == "rise" else (low, high)
    if search.kind == "setup":
        first, second = old, new
        delay = f"{edge - ramp / 2:.12g} + x * 1e-12"
        width = f"{DATA_PERIOD_NS * 1e-9 / 2:g}"
    else:
        # the captured level arrives early and the tested edge returns D to the level before it
        first, second = new, old
        delay = f"{EARLY_DATA_NS * 1e-9 - ramp / 2:.12g}"
        width = f"{edge - EARLY_DATA_NS * 1e-9 - ramp:.12g} + x * 1e-12"
    rising = search.q_direction == "rise"
    values = {
        **timing(corner),
        "header": header(corner, f"DFFR bench, {circuit.label}, {search.name} at {corner.name}").rstrip(),
        "netlist": "circuit.spice",
        "instance": instance(circuit),
        "d_first": first,
        "d_second": second,
        "passing": f"{search.passing:g}",
        "failing": f"{search.failing:g}",
        "reference": f"{search.reference:g}",
        "data_delay": delay,
        "data_width": width,
        "stop": f"{STOP_NS:g}n",
        "q_failing": low if rising else high,
        "q_direction": search.q_direction,
        "q_test": "gt" if rising else "lt",
        "window": f"{(EDGE_NS - WINDOW_NS) * 1e-9:g}",
        "window_ps": f"{(STOP_NS - EDGE_NS + WINDOW_NS) * 1e3:g}",
        "read_at": f"{READ_NS * 1e-9:g}",
        "push_limit": f"{1 + PUSH_OUT:g}",
        "stop_share": f"{STOP_SHARE:g}",
        "stop_ps": f"{STOP_PS:g}",
        "floor_ps": f"{FLOOR_PS:g}",
        "last_step": f"{2 + MAX_STEPS}",
    }
    return DeckTemplate((HERE / "search.sp").read_text()).substitute(values)


def reset_deck(circuit, corner):
    ramp = SLEW_PS / SLEW_SHARE * 1e-12
    vdd = f"{corner.vdd:g}"
    lines = []
    for index, case in enumerate(RESET_CASES):
        level = vdd if case.data == "high" else "0"
        lines += [
            f"* clock {case.clock}, data {case.data}",
            f"alter @vd[pulse] = [ {vdd} {level} {case.data_ns * 1e-9 - ramp / 2:.12g} {ramp:.12g} {ramp:.12g} "
            f"{DATA_PERIOD_NS * 1e-9:g} {DATA_PERIOD_NS * 1e-9:g} ]",
            f"alter @vreset_b[pulse] = [ {vdd} 0 {case.reset_ns * 1e-9 - ramp / 2:.12g} {ramp:.12g} {ramp:.12g} "
            f"{DATA_PERIOD_NS * 1e-9:g} {DATA_PERIOD_NS * 1e-9:g} ]",
            f"tran {PRINT_STEP_PS:g}p {RESET_STOP_NS:g}n 0 {MAX_STEP_PS:g}p",
            f"wrdata case_{index} v(clk) v(d) v(reset_b) v(q)",
            f"echo {TAG} case {index}",
            "destroy all",
        ]
    values = {
        **timing(corner),
        "header": header(corner, f"DFFR bench, {circuit.label}, reset at {corner.name}").rstrip(),
        "netlist": "circuit.spice",
        "instance": instance(circuit),
        "cases": "\n".join(lines),
    }
    return DeckTemplate((HERE / "reset.sp").read_text()).substitute(values)


# A failed meas is expected at a failing step and ngspice reports it as an error, so only those are let through.
MEASURE_FAILED = re.compile(r"^\s*Error: measure\s+(tclk|tq|qend)\s")


def run(folder, circuit, deck):
    """Run one deck in a fresh folder of its own; return the tagged lines and the seconds it took."""
    start = time.monotonic()
    lines = run_deck(folder, deck, files={"circuit.spice": circuit.text}, allowed=MEASURE_FAILED)
    return lines, time.monotonic() - start


def numbers(line, count, what):
    if len(line) != count + 1 or line[0] != what:
        raise SearchError(f"unparsed line {' '.join(line)!r}")
    try:
        return [float(field) for field in line[1:]]
    except ValueError:
        raise SearchError(f"unparsed line {' '.join(line)!r}") from None


# Within this of the limit ngspice's verdict stands, since its meas and the waveform differ by interpolation alone.
def on_limit(verdict, reference):
    if reference is None or math.isnan(verdict.clock_to_q):
        return False
    return abs(verdict.clock_to_q - (1 + PUSH_OUT) * reference) <= AGREE_PS


def replay(lines, search, folder, vdd):
    """Check every step that ngspice printed against its waveform and against the same bisection in Python.

    Returns the passing side as the search's figure and the reference clock-to-Q, both in ps."""
    if not lines or lines[-1][:1] != ["done"]:
        raise SearchError(f"{search.name}: no closing line")
    count, passing, failing = numbers(lines[-1], 3, "done")
    steps = [numbers(line, 5, "step") for line in lines[:-1]]
    if count != len(steps) or [int(step[0]) for step in steps] != list(range(len(steps))):
        raise SearchError(f"{search.name}: printed {len(steps)} step lines against a count of {count:g}")

    edge = EDGE_NS * 1e-9
    window = ((EDGE_NS - WINDOW_NS) * 1e-9, STOP_NS * 1e-9)
    reference = None
    bisection = None
    for index, (_, point, delay, final, ok) in enumerate(steps):
        if bisection is not None and bisection.done:
            raise SearchError(f"{search.name}: step {index} ran after the bisection had stopped")
        expected = (search.reference, search.passing, search.failing)[index] if index < 3 else bisection.point()
        if abs(point - expected) > 1e-3 + 1e-5 * abs(expected):
            raise SearchError(f"{search.name}: step {index} ran at {point:g} ps, the bisection's point is "
                              f"{expected:g} ps")

        try:
            waveform = read_wrdata(Path(folder) / f"step_{index}", ["v(clk)", "v(d)", "v(q)"])
            placed = data_to_clock(waveform, vdd, edge, search.data, expected)
        except MeasureError as error:
            raise SearchError(f"{search.name}: step {index}: {error}") from None
        if abs(placed - expected) > DATA_EDGE_PS:
            raise SearchError(f"{search.name}: step {index}: the data edge is {placed:.3f} ps from the clock, "
                              f"not {expected:g} ps")
        verdict = judge(waveform, vdd, edge, search.q_direction, *window, READ_NS * 1e-9, reference)
        if verdict.passed != bool(ok) and on_limit(verdict, reference):
            verdict = Verdict(bool(ok), verdict.clock_to_q, "on the push-out limit")
        if verdict.passed != bool(ok):
            raise SearchError(f"{search.name}: step {index} at {point:g} ps: ngspice says "
                              f"{'pass' if ok else 'fail'}, the waveform says "
                              f"{'pass' if verdict.passed else 'fail (' + verdict.reason + ')'}")
        if verdict.passed and abs(verdict.clock_to_q - delay) > AGREE_PS:
            raise SearchError(f"{search.name}: step {index}: ngspice measured {delay:g} ps, the waveform gives "
                              f"{verdict.clock_to_q:.3f} ps")

        if index == 0:
            if not verdict.passed:
                raise SearchError(f"{search.name}: the reference point at {point:g} ps fails: {verdict.reason}")
            reference = verdict.clock_to_q
        elif index == 1:
            check_ends(search.name, search.passing, verdict.passed, search.failing, False)
        elif index == 2:
            check_ends(search.name, search.passing, True, search.failing, verdict.passed)
            bisection = Bisection(search.passing, search.failing)
        else:
            bisection.record(expected, verdict.passed)

    if bisection is None:
        raise SearchError(f"{search.name}: ngspice stopped after {len(steps)} steps, before the bracket was tried")
    if not bisection.done:
        raise SearchError(f"{search.name}: ngspice stopped after {len(steps)} steps, before the bisection ended")
    for theirs, ours in ((passing, bisection.passing), (failing, bisection.failing)):
        if abs(theirs - ours) > 1e-3 + 1e-5 * abs(ours):
            raise SearchError(f"{search.name}: ngspice ended on {passing:g} and {failing:g} ps, the bisection on "
                              f"{bisection.passing:g} and {bisection.failing:g} ps")
    return search.value(bisection.passing), reference, len(steps)


def read_reset(lines, folder, vdd):
    """The worst reset-to-Q over the reset cases, in ps."""
    if lines != [["case", str(index)] for index in range(len(RESET_CASES))]:
        raise SearchError(f"printed {len(lines)} case lines, expected {len(RESET_CASES)} in order")
    delays = []
    for index, case in enumerate(RESET_CASES):
        try:
            waveform = read_wrdata(Path(folder) / f"case_{index}", ["v(clk)", "v(d)", "v(reset_b)", "v(q)"])
            delay = reset_to_q(waveform, vdd, case.reset_ns * 1e-9, (case.reset_ns + RESET_SETTLE_NS) * 1e-9,
                               RESET_STOP_NS * 1e-9)
        except MeasureError as error:
            raise SearchError(f"reset with clock {case.clock} and data {case.data}: {error}") from None
        delays.append(delay)
    return functools.reduce(worse, delays)


def run_search(circuit, search, folder, keep=False):
    corner = find_corner(CORNER)
    lines, seconds = run(folder, circuit, search_deck(circuit, corner, search))
    figure, reference, steps = replay(lines, search, folder, corner.vdd)
    if not keep:
        shutil.rmtree(folder)
    return Outcome(figure, reference, steps, seconds)


def run_reset(circuit, folder, keep=False):
    corner = find_corner(CORNER)
    lines, seconds = run(folder, circuit, reset_deck(circuit, corner))
    figure = read_reset(lines, folder, corner.vdd)
    if not keep:
        shutil.rmtree(folder)
    return Outcome(figure, math.nan, len(lines), seconds)


def summary(outcomes):
    """The worse edge of setup, of hold and of clock-to-Q, in ps."""
    setup = worse(outcomes["setup_rise"].figure, outcomes["setup_fall"].figure)
    hold = worse(outcomes["hold_rise"].figure, outcomes["hold_fall"].figure)
    clock_to_q = worse(outcomes["setup_rise"].clock_to_q, outcomes["setup_fall"].clock_to_q)
    return setup, hold, clock_to_q


def misses(outcomes):
    """By how much each schematic target is missed, in ps; empty when all are met."""
    found = {}
    for name, value, target in zip(("setup", "hold", "clock-to-Q"), summary(outcomes),
                                   (SETUP_TARGET_PS, HOLD_TARGET_PS, CLOCK_TO_Q_TARGET_PS)):
        if value > target:
            found[name] = value - target
    return found


def kit_agrees(setup):
    return abs(setup - KIT_SETUP_PS) <= KIT_TOLERANCE * KIT_SETUP_PS
