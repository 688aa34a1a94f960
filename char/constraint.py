import math
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy

from char.corners import header
from char.decks import SLEW_SHARE, TAG, DeckError, instance
from char.measure import MeasureError, crossing, level_at, read_wrdata
from char.run import run_deck

# The grid, the bracket and the step limits are fixed here, never derived from the machine.
CONSTRAINT_SLEWS_NS = (0.05, 0.4)
LOAD_PF = 0.005
PUSH_OUT = 0.10
STOP_PS = 0.5
STOP_SHARE = 0.02
FLOOR_PS = 0.1
MAX_STEPS = 16
MAX_WIDENINGS = 4
NEIGHBOUR_SPAN_PS = 40.0
GLITCH_SHARE = 0.1

FIRST_EDGE_NS = 0.5
EDGE_NS = 3.0
CLOCK_HIGH_NS = 1.25
CLOCK_PERIOD_NS = 2.5
RESET_RELEASE_NS = 1.5
CLOCK_SEARCH_NS = 0.5
WINDOW_NS = 0.2
READ_NS = 5.0
STOP_NS = 5.1
LONG_NS = 100.0
MAX_STEP_PS = 10.0
PRINT_STEP_PS = 1.0

# A widened bracket stays inside the transient, between the first clock edge and the read time.
LOWEST_PS = -1400.0
HIGHEST_PS = 1900.0

# The data edge lands to about 0.01 ps of the search point, because ngspice substitutes a vector with six digits.
PLACED_PS = 0.02

# ngspice reads a pulse width of zero as the whole run, so the narrowest pulse keeps 1 ps of flat top.
PULSE_TOP_PS = 1.0
AGREE_PS = 0.01

STEP_FIELDS = 8
DONE_FIELDS = 5

# a failed meas is expected at a failing step, so only those error lines are let through
MEASURE_FAILED = re.compile(r"^\s*Error: measure\s+(tclk|tq|qend|qpeak|tpin)\s")

PULSE_WORDS = {"rise": "high", "fall": "low"}


class ConstraintError(Exception):
    pass


@dataclass(frozen=True)
class ConstraintResult:
    """floors holds, for a pulse width, whether each entry is the stimulus floor of its slew."""
    kind: str
    pin: str
    related: str
    edge: str
    values: tuple
    floors: tuple = ()


@dataclass(frozen=True)
class Kind:
    """One constraint search: which pin moves at x ps from the tested clock edge and what counts as working.

    Every kind passes at large x and fails at small x. capture kinds must take the new level with no more than
    PUSH_OUT of clock-to-Q push-out; the others must keep Q low through the window. A pulse must also change the
    state, as pulse_change judges."""
    kind: str
    pin: str
    related: str
    edge: str
    capture: bool
    reference: float
    passing: float
    failing: float
    side: tuple = ()

    @property
    def name(self):
        side = "".join(f"_{pin}{value}" for pin, value in self.side)
        return f"{self.kind}_{self.pin}_{self.edge}{side}"

    @property
    def pulse(self):
        return self.kind == "pulse"

    @property
    def pulse_vector(self):
        return "v(clk)" if self.pin == "CLK" else "v(reset_b)"

    @property
    def q_direction(self):
        if not self.capture:
            return "fall"
        if self.kind == "hold":
            return "fall" if self.edge == "rise" else "rise"
        if self.kind == "setup":
            return self.edge
        return "rise"


# the brackets of the first grid point, in ps; a pulse's failing end is its own ramp, the narrowest full swing
KINDS = (
    Kind("setup", "D", "CLK", "rise", True, 1500.0, 500.0, -100.0),
    Kind("setup", "D", "CLK", "fall", True, 1500.0, 500.0, -100.0),
    Kind("hold", "D", "CLK", "rise", True, 1000.0, 300.0, -400.0),
    Kind("hold", "D", "CLK", "fall", True, 1000.0, 300.0, -400.0),
    Kind("recovery", "RESET_B", "CLK", "rise", True, 1500.0, 500.0, -100.0),
    Kind("removal", "RESET_B", "CLK", "rise", False, 1000.0, 300.0, -400.0),
    Kind("pulse", "CLK", "CLK", "rise", True, 1200.0, 600.0, 0.0),
    Kind("pulse", "CLK", "CLK", "fall", True, 1200.0, 600.0, 0.0),
    Kind("pulse", "RESET_B", "RESET_B", "fall", False, 1000.0, 600.0, 0.0, (("CLK", 0),)),
    Kind("pulse", "RESET_B", "RESET_B", "fall", False, 1000.0, 600.0, 0.0, (("CLK", 1),)),
)


def grid(kind):
    """Grid points in search order, each next to the one before, as (constrained slew, related slew) in ns."""
    if kind.pulse:
        return [(slew, slew) for slew in CONSTRAINT_SLEWS_NS]
    first, second = CONSTRAINT_SLEWS_NS
    return [(first, first), (first, second), (second, second), (second, first)]


def ramp_ps(slew_ns):
    return slew_ns / SLEW_SHARE * 1e3


def floor_ps(slew_ns):
    """The narrowest pulse that the search tries at a slew, its full-swing ramp and a flat top of PULSE_TOP_PS."""
    return ramp_ps(slew_ns) + PULSE_TOP_PS


def tolerance(passing):
    return max(FLOOR_PS, min(STOP_PS, STOP_SHARE * abs(passing)))


class Search:
    """Bisection of one grid point in ps, from its bracket, widened where an end is on the wrong side.

    The ends are tried first. A passing end that fails becomes the failing end and the passing end moves up by
    the bracket's width, twice as far each time, and likewise below. lowest bounds the failing end: a pulse
    narrower than its own ramp does not reach the rail, so there the search stops on the passing side."""

    def __init__(self, name, passing, failing, lowest=LOWEST_PS, floor_passes=False):
        if passing <= failing:
            raise ConstraintError(f"{name}: the passing end {passing:g} ps is not above the failing end {failing:g} ps")
        self.name = name
        self.passing = passing
        self.failing = max(failing, lowest)
        self.lowest = lowest
        self.width = passing - failing
        self.state = "passing"
        self.widenings = 0
        self.steps = 0
        self.floored = False
        self.floor_passes = floor_passes
        self.failing_known = False

    @property
    def done(self):
        return self.state == "done"

    def point(self):
        if self.state == "passing":
            return self.passing
        if self.state == "failing":
            return self.failing
        if self.state == "bisect":
            return (self.passing + self.failing) / 2
        raise ConstraintError(f"{self.name}: the search has ended")

    def widen(self):
        self.widenings += 1
        if self.widenings > MAX_WIDENINGS:
            raise ConstraintError(f"{self.name}: no bracket after {MAX_WIDENINGS} widenings, passing end "
                                  f"{self.passing:g} ps, failing end {self.failing:g} ps")
        self.width *= 2

    def record(self, point, passed):
        if abs(point - self.point()) > 1e-9:
            raise ConstraintError(f"{self.name}: step at {point:g} ps, the search's point is {self.point():g} ps")
        if self.state == "passing":
            if passed and self.failing_known:
                self.state = "bisect"
                self.stop_if_close()
                return
            if passed:
                self.state = "failing"
                return
            self.failing = point
            self.failing_known = True
            self.widen()
            self.passing = point + self.width
            if self.passing > HIGHEST_PS:
                raise ConstraintError(f"{self.name}: fails up to {point:g} ps")
            return
        if self.state == "failing":
            if not passed:
                self.state = "bisect"
                self.stop_if_close()
                return
            self.passing = point
            if point <= self.lowest:
                if not self.floor_passes:
                    raise ConstraintError(f"{self.name}: passes down to {point:g} ps")
                self.floored = True
                self.state = "done"
                return
            self.widen()
            self.failing = max(point - self.width, self.lowest)
            return
        self.steps += 1
        if passed:
            self.passing = point
        else:
            self.failing = point
        self.stop_if_close()

    def stop_if_close(self):
        if self.passing - self.failing < tolerance(self.passing) or self.steps >= MAX_STEPS:
            self.state = "done"


def search(decide, name, passing, failing, lowest=LOWEST_PS, floor_passes=False):
    """Run one search on a pass/fail function of x in ps and return the passing side and the step count."""
    state = Search(name, passing, failing, lowest, floor_passes)
    count = 0
    while not state.done:
        point = state.point()
        state.record(point, decide(point))
        count += 1
    return state.passing, count


def next_bracket(previous, lowest):
    """A bracket around the neighbour's result, kept above the lowest point that the search may try."""
    return max(previous + NEIGHBOUR_SPAN_PS, lowest + 2 * NEIGHBOUR_SPAN_PS), max(previous - NEIGHBOUR_SPAN_PS, lowest)


def grid_search(decides, kind, pin_slews):
    """The search over the grid points in order, each bracket centred on the result before it.

    decides holds a pass/fail function of x in ps for each point, pin_slews the constrained pin's slew in ns."""
    results = []
    for index, (decide, pin_slew) in enumerate(zip(decides, pin_slews)):
        lowest = floor_ps(pin_slew) if kind.pulse else LOWEST_PS
        if index == 0:
            passing, failing = first_bracket(kind, pin_slew)
        else:
            passing, failing = next_bracket(results[-1], lowest)
        value, _ = search(decide, f"{kind.name} point {index}", passing, failing, lowest, kind.pulse)
        results.append(value)
    return results


def worst(values):
    """The greatest of several figures of one constraint, refusing one that is not a number."""
    if not values:
        raise ConstraintError("no figure to take the worst of")
    for value in values:
        if not math.isfinite(value):
            raise ConstraintError(f"figure {value} is not a number")
    return max(values)


# stimulus

@dataclass(frozen=True)
class Source:
    """A pulse source whose delay and width may depend on x; times in ps, x in ps from the tested edge."""
    name: str
    start: str
    end: str
    delay: str
    width: str
    period: float
    ramp: float


def sources(kind, vdd, pin_ramp, clock_ramp):
    high, low = f"{vdd:g}", "0"
    edge = EDGE_NS * 1e3
    first = FIRST_EDGE_NS * 1e3
    long = LONG_NS * 1e3

    def level(name, value):
        return Source(name, value, value, "0", f"{long:g}", 2 * long, clock_ramp)

    clock_high = CLOCK_HIGH_NS * 1e3 - clock_ramp
    clock = Source("clk", low, high, f"{first - clock_ramp / 2:g}", f"{clock_high:g}", CLOCK_PERIOD_NS * 1e3,
                   clock_ramp)
    release_ramp = ramp_ps(CONSTRAINT_SLEWS_NS[0])
    release = Source("reset_b", low, high, f"{RESET_RELEASE_NS * 1e3 - release_ramp / 2:g}", f"{2 * long:g}",
                     4 * long, release_ramp)
    new, old = (high, low) if kind.edge == "rise" else (low, high)

    if kind.kind == "setup":
        data = Source("d", old, new, f"{edge - pin_ramp / 2:g} - x", f"{long:g}", 2 * long, pin_ramp)
        return clock, data, level("reset_b", high)
    if kind.kind == "hold":
        # the captured level arrives early, and the tested edge takes D back to the level before it
        captured, tested = (low, high) if kind.edge == "rise" else (high, low)
        early = RESET_RELEASE_NS * 1e3
        data = Source("d", tested, captured, f"{early - pin_ramp / 2:g}", f"{edge - early - pin_ramp:g} + x",
                      2 * long, pin_ramp)
        return clock, data, level("reset_b", high)
    if kind.kind == "recovery":
        reset = Source("reset_b", low, high, f"{edge - pin_ramp / 2:g} - x", f"{long:g}", 2 * long, pin_ramp)
        return clock, level("d", high), reset
    if kind.kind == "removal":
        reset = Source("reset_b", low, high, f"{edge - pin_ramp / 2:g} + x", f"{long:g}", 2 * long, pin_ramp)
        return clock, level("d", high), reset
    if kind.pin == "CLK" and kind.edge == "rise":
        pulse = Source("clk", low, high, f"{edge - pin_ramp / 2:g}", f"x - {pin_ramp:g}", 2 * long, pin_ramp)
        return pulse, level("d", high), release
    if kind.pin == "CLK":
        pulse = Source("clk", high, low, f"{edge - pin_ramp / 2:g} - x", f"x - {pin_ramp:g}", 2 * long, pin_ramp)
        return pulse, level("d", high), release
    side = dict(kind.side)["CLK"]
    clock_width = f"{clock_high:g}" if side == 0 else f"{long:g}"
    clock = Source("clk", low, high, f"{first - clock_ramp / 2:g}", clock_width, 2 * long, clock_ramp)
    pulse = Source("reset_b", high, low, f"{edge - pin_ramp / 2:g}", f"x - {pin_ramp:g}", 2 * long, pin_ramp)
    return clock, level("d", high), pulse


def seconds(expression):
    """An expression in ps, which may name x, as ngspice arithmetic in seconds."""
    return f"({expression}) * 1e-12"


def point_lines(kind, vdd, index, pin_ramp, clock_ramp, passing, failing, lowest):
    """The .control lines of one grid point: its ramps, then the search, one echo line a step."""
    window = (EDGE_NS - WINDOW_NS) * 1e-9
    clock_from = (EDGE_NS - CLOCK_SEARCH_NS) * 1e-9
    half = vdd / 2
    lines = [f"* point {index}"]
    if index == 0:
        lines += [f"let passing = {passing:g}", f"let failing = {failing:g}"]
    else:
        lines += [f"let passing = result + {NEIGHBOUR_SPAN_PS:g}", f"let failing = result - {NEIGHBOUR_SPAN_PS:g}"]
    lines += [
        f"if failing lt {lowest:g}",
        f"  let failing = {lowest:g}",
        "end",
        f"if passing lt {lowest + 2 * NEIGHBOUR_SPAN_PS:g}",
        f"  let passing = {lowest + 2 * NEIGHBOUR_SPAN_PS:g}",
        "end",
        "let width = passing - failing",
        "let stage = 0",
        "let step = 0",
        "let bisections = 0",
        "let widenings = 0",
        "let floored = 0",
        "let failing_known = 0",
        "let reference = 0",
        "let running = 1",
        "while running ne 0",
        "  if stage eq 0",
        f"    let x = {kind.reference:g}",
        "  end",
        "  if stage eq 1",
        "    let x = passing",
        "  end",
        "  if stage eq 2",
        "    let x = failing",
        "  end",
        "  if stage eq 3",
        "    let x = (passing + failing) / 2",
        "  end",
        "",
        "  * sources at x ps",
    ]
    for source in sources(kind, vdd, pin_ramp, clock_ramp):
        lines += [
            f"  let delay_{source.name} = {seconds(source.delay)}",
            f"  let width_{source.name} = {seconds(source.width)}",
            f"  alter @v{source.name}[pulse] = [ {source.start} {source.end} $&delay_{source.name} "
            f"{source.ramp * 1e-12:.12g} {source.ramp * 1e-12:.12g} $&width_{source.name} {source.period * 1e-12:g} ]",
        ]
    lines += [
        f"  tran {PRINT_STEP_PS:g}p {STOP_NS:g}n 0 {MAX_STEP_PS:g}p",
        f"  wrdata {step_file(index, '$&step')} v(clk) v(d) v(reset_b) v(q)",
        "",
        "  * a failed meas keeps the value set here",
        "  let tclk = 1",
        "  let tq = 1",
        f"  let qend = {vdd if kind.q_direction == 'fall' else 0:g}",
        f"  let qpeak = {vdd:g}",
        f"  meas tran qend find v(q) at={READ_NS * 1e-9:g}",
    ]
    if kind.capture:
        rising = kind.q_direction == "rise"
        lines += [
            f"  meas tran tclk when v(clk)={half:g} rise=1 td={clock_from:g}",
            f"  meas tran tq when v(q)={half:g} {kind.q_direction}=1 td={window:g}",
            "  let tcq = (tq - tclk) * 1e12",
            "  if stage eq 0",
            "    let reference = tcq",
            "  end",
            f"  let ok = (qend {'gt' if rising else 'lt'} {half:g}) and (tcq gt 0) "
            f"and (tcq le reference * {1 + PUSH_OUT:g})",
        ]
    elif kind.pulse:
        lines += ["  let tcq = 0", "  let qpeak = 0", f"  let ok = qend lt {GLITCH_SHARE * vdd:g}"]
    else:
        lines += [
            f"  meas tran qpeak max v(q) from={window:g} to={READ_NS * 1e-9:g}",
            "  let tcq = 0",
            f"  let ok = (qend lt {GLITCH_SHARE * vdd:g}) and (qpeak lt {GLITCH_SHARE * vdd:g})",
        ]
    if kind.pulse:
        lines += change_lines(kind, vdd)
    lines += [
        f"  echo {TAG} step {index} $&step $&stage $&x $&tcq $&qend $&qpeak $&ok",
        "",
        "  * reference, ends with widening, then bisection",
        "  if stage eq 0",
        "    if ok eq 0",
        "      let running = 0",
        "    end",
        "    let stage = 1",
        "  else",
        "    if stage eq 1",
        "      if ok eq 1",
        "        let stage = 2",
        "        if failing_known eq 1",
        "          let stage = 3",
        "        end",
        "      else",
        "        let failing = x",
        "        let failing_known = 1",
        "        let width = width * 2",
        "        let passing = x + width",
        "        let widenings = widenings + 1",
        "      end",
        "    else",
        "      if stage eq 2",
        "        if ok eq 0",
        "          let stage = 3",
        "        else",
        "          let passing = x",
        f"          if x le {lowest:g}",
        "            let floored = 1",
        "            let running = 0",
        "          end",
        "          let width = width * 2",
        "          let failing = x - width",
        f"          if failing lt {lowest:g}",
        f"            let failing = {lowest:g}",
        "          end",
        "          let widenings = widenings + 1",
        "        end",
        "      else",
        "        let bisections = bisections + 1",
        "        if ok eq 1",
        "          let passing = x",
        "        else",
        "          let failing = x",
        "        end",
        "      end",
        "    end",
        "  end",
        f"  if widenings gt {MAX_WIDENINGS}",
        "    let running = 0",
        "  end",
        f"  if passing gt {HIGHEST_PS:g}",
        "    let running = 0",
        "  end",
        "  if stage eq 3",
        "    let bracket = passing - failing",
        f"    let stop = {STOP_SHARE:g} * abs(passing)",
        f"    if stop gt {STOP_PS:g}",
        f"      let stop = {STOP_PS:g}",
        "    end",
        f"    if stop lt {FLOOR_PS:g}",
        f"      let stop = {FLOOR_PS:g}",
        "    end",
        "    if bracket lt stop",
        "      let running = 0",
        "    end",
        f"    if bisections ge {MAX_STEPS}",
        "      let running = 0",
        "    end",
        "  end",
        "  let step = step + 1",
        "  destroy all",
        "end",
        f"echo {TAG} done {index} $&step $&passing $&failing",
        "let result = passing",
    ]
    return lines


def change_lines(kind, vdd):
    """The .control lines that add pulse_change's rule to a pulse step's verdict."""
    low, high = f"{GLITCH_SHARE * vdd:g}", f"{(1 - GLITCH_SHARE) * vdd:g}"
    start = f"$&delay_{kind.pulse_vector[2:-1]}"
    read = f"{READ_NS * 1e-9:g}"
    lines = [
        "",
        "  * the pulse must change the state, read where its first ramp begins and at the read time",
        f"  let qstart = {vdd / 2:g}",
        f"  let pinstart = {vdd / 2:g}",
        f"  let pinend = {vdd / 2:g}",
        f"  let dend = {vdd / 2:g}",
        f"  meas tran qstart find v(q) at={start}",
        f"  meas tran pinstart find {kind.pulse_vector} at={start}",
        f"  meas tran pinend find {kind.pulse_vector} at={read}",
        f"  let same_level = ((pinstart lt {low}) and (pinend lt {low})) or "
        f"((pinstart gt {high}) and (pinend gt {high}))",
    ]
    if kind.pin == "CLK":
        lines += [
            f"  meas tran dend find v(d) at={read}",
            f"  let changed = ((qstart lt {low}) and (qend gt {high}) and (dend gt {high})) or "
            f"((qstart gt {high}) and (qend lt {low}) and (dend lt {low}))",
        ]
    else:
        lines.append(f"  let changed = (qstart gt {high}) and (qend lt {low})")
    lines.append("  let ok = ok and same_level and changed")
    return lines


def step_file(index, step):
    return f"point_{index}_step_{step}"


def first_bracket(kind, pin_slew):
    lowest = floor_ps(pin_slew) if kind.pulse else LOWEST_PS
    if kind.pulse:
        return ramp_ps(pin_slew) + kind.passing, lowest
    return kind.passing, kind.failing


def constraint_deck(cell_name, kind, corner, netlist, ports_instance, load_pf=LOAD_PF, points=None, header_file=None,
                    bracket=None):
    """One run that searches every grid point of one constraint in order.

    header_file replaces the characteriser's header with a file of the same models and options, such as the one
    that signoff gives its benches. bracket replaces the first point's passing and failing ends."""
    vdd = corner.vdd
    chosen = grid(kind) if points is None else points
    title = f"{cell_name} {kind.name} at {corner.name}"
    top = f'* {title}\n.include "{header_file}"' if header_file else header(corner, title)
    lines = [top, f'.include "{netlist}"', ports_instance,
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    for name in ("clk", "d", "reset_b"):
        lines.append(f"v{name} {name} 0 pulse(0 0 0 1p 1p 1n 2n)")
    lines += [f"cload q 0 {load_pf * 1e-12:g}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"echo {TAG} threads $num_threads", "let result = 0"]
    for index, (pin_slew, related_slew) in enumerate(chosen):
        pin_ramp, clock_ramp = ramp_ps(pin_slew), ramp_ps(related_slew)
        lowest = pin_ramp + PULSE_TOP_PS if kind.pulse else LOWEST_PS
        passing, failing = bracket or first_bracket(kind, pin_slew)
        lines += point_lines(kind, vdd, index, pin_ramp, clock_ramp, passing, failing, lowest)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", chosen


# reading a run

def numbers(line, count, what, name):
    if len(line) != count + 1 or line[0] != what:
        raise ConstraintError(f"{name}: unparsed line {' '.join(line)!r}")
    try:
        return [float(field) for field in line[1:]]
    except ValueError:
        raise ConstraintError(f"{name}: unparsed line {' '.join(line)!r}") from None


def pulse_start_ps(kind, x, pin_ramp):
    """Where a pulse's first ramp begins, in ps, as sources places it."""
    start = EDGE_NS * 1e3 - pin_ramp / 2
    return start - x if kind.pin == "CLK" and kind.edge == "fall" else start


def logic_level(value, vdd):
    if value < GLITCH_SHARE * vdd:
        return 0
    if value > (1 - GLITCH_SHARE) * vdd:
        return 1
    return None


def pulse_change(waveform, kind, vdd, start):
    """Whether a pulse changed the state, and the levels that say so; start is where its first ramp begins, in s.

    Q and the pulsed pin are read at start and at the read time. The pin must be at one level at both reads. A
    RESET_B pulse works when Q is high before it and low after it. A clock pulse works when Q after it differs
    from Q before it and equals D, the new bit, so that an output that only follows the clock does not pass."""
    read = READ_NS * 1e-9

    def level(vector, at):
        return logic_level(level_at(waveform, vector, at), vdd)

    q_before, q_after = level("v(q)", start), level("v(q)", read)
    pin_before, pin_after = level(kind.pulse_vector, start), level(kind.pulse_vector, read)
    same_level = pin_before is not None and pin_before == pin_after
    words = {0: "low", 1: "high", None: "between the rails"}
    text = f"Q is {words[q_before]} before the pulse and {words[q_after]} after it, {kind.pin} is " \
           f"{words[pin_before]} before and {words[pin_after]} after"
    if kind.pin == "CLK":
        new = level("v(d)", read)
        changed = q_before is not None and q_after is not None and q_before != q_after and q_after == new
        text += f", D is {words[new]}"
    else:
        changed = q_before == 1 and q_after == 0
    return same_level and changed, text


def judge(waveform, kind, vdd, reference, start=None):
    """Whether one step worked, from its waveform alone, and its clock-to-Q in ps (nan where there is none).

    start is where a pulse's first ramp begins, in s."""
    read = level_at(waveform, "v(q)", READ_NS * 1e-9)
    window = (EDGE_NS - WINDOW_NS) * 1e-9
    if kind.pulse and not pulse_change(waveform, kind, vdd, start)[0]:
        return False, math.nan
    if not kind.capture and kind.pulse:
        return read < GLITCH_SHARE * vdd, math.nan
    if not kind.capture:
        inside = (waveform.time >= window) & (waveform.time <= READ_NS * 1e-9)
        highest = float(numpy.max(waveform["v(q)"][inside])) if numpy.any(inside) else math.inf
        return read < GLITCH_SHARE * vdd and highest < GLITCH_SHARE * vdd, math.nan
    rising = kind.q_direction == "rise"
    if (read > vdd / 2) != rising:
        return False, math.nan
    try:
        clock = crossing(waveform.time, waveform["v(clk)"], vdd / 2, "rise", (EDGE_NS - CLOCK_SEARCH_NS) * 1e-9,
                         STOP_NS * 1e-9)
        q = crossing(waveform.time, waveform["v(q)"], vdd / 2, kind.q_direction, window, STOP_NS * 1e-9)
    except MeasureError:
        return False, math.nan
    delay = (q - clock) * 1e12
    if delay <= 0:
        return False, delay
    if reference is not None and delay > (1 + PUSH_OUT) * reference:
        return False, delay
    return True, delay


def moved_edge(kind):
    """The waveform and edge direction of the pin that moves with x, and the sign of x against the clock."""
    if kind.pulse:
        return None
    vector = "v(d)" if kind.pin == "D" else "v(reset_b)"
    if kind.kind == "hold":
        return vector, kind.edge, 1
    return vector, "rise" if kind.pin == "RESET_B" else kind.edge, -1 if kind.kind in ("setup", "recovery") else 1


def placed(waveform, kind, vdd, x):
    """Where the moved edge landed, in ps from the clock edge, or the pulse's width for a pulse."""
    if kind.pulse:
        vector = "v(clk)" if kind.pin == "CLK" else "v(reset_b)"
        second = "fall" if kind.edge == "rise" else "rise"
        begin = EDGE_NS * 1e3 - 50 - (x if kind.pin == "CLK" and kind.edge == "fall" else 0)
        start = crossing(waveform.time, waveform[vector], vdd / 2, kind.edge, begin * 1e-12, STOP_NS * 1e-9)
        end = crossing(waveform.time, waveform[vector], vdd / 2, second, start, STOP_NS * 1e-9)
        return (end - start) * 1e12
    vector, direction, sign = moved_edge(kind)
    clock = crossing(waveform.time, waveform["v(clk)"], vdd / 2, "rise", (EDGE_NS - CLOCK_SEARCH_NS) * 1e-9,
                     STOP_NS * 1e-9)
    at = clock + sign * x * 1e-12
    edge = crossing(waveform.time, waveform[vector], vdd / 2, direction, at - 20e-12, at + 20e-12)
    return sign * (edge - clock) * 1e12


def replay(lines, kind, points, folder, vdd, where, bracket=None):
    """Check every printed step against the same search in Python and against its own waveform.

    Returns the passing side of each grid point in ps, the number of steps run, each point's reference
    clock-to-Q in ps (nan for a search that keeps Q low) and whether each point passed at the stimulus floor."""
    name = f"{where} {kind.name}"
    if not lines or lines[0] != ["threads", "1"]:
        raise ConstraintError(f"{name}: the run does not report one thread")
    rows = lines[1:]
    results = []
    references = []
    floors = []
    total = 0
    position = 0
    for index, (pin_slew, _) in enumerate(points):
        label = f"{name} point {index}"
        lowest = floor_ps(pin_slew) if kind.pulse else LOWEST_PS
        if index == 0:
            passing, failing = bracket or first_bracket(kind, pin_slew)
        else:
            passing, failing = next_bracket(results[-1], lowest)
        state = Search(label, passing, failing, lowest, kind.pulse)
        reference = None
        count = 0
        while True:
            if position >= len(rows):
                raise ConstraintError(f"{label}: the run ended after {count} steps, before the point's closing line")
            row = rows[position]
            position += 1
            if row[:1] == ["done"]:
                break
            step = numbers(row, STEP_FIELDS, "step", label)
            point_index, step_index, _, x, delay, _, _, ok = step
            if int(point_index) != index or int(step_index) != count:
                raise ConstraintError(f"{label}: printed step {step_index:g} of point {point_index:g} as step {count}")
            expected = kind.reference if count == 0 else (state.point() if not state.done else math.nan)
            if count > 0 and state.done:
                raise ConstraintError(f"{label}: step {count} ran after the search had ended")
            if abs(x - expected) > 1e-3 + 1e-5 * abs(expected):
                raise ConstraintError(f"{label}: step {count} ran at {x:g} ps, the search's point is {expected:g} ps")
            passed = check_step(folder, kind, vdd, index, count, x, delay, bool(ok), reference, label,
                                ramp_ps(pin_slew))
            if count == 0:
                if not passed and kind.pulse:
                    changed, levels = pulse_change(step_waveform(folder, index, count, label), kind, vdd,
                                                   pulse_start_ps(kind, x, ramp_ps(pin_slew)) * 1e-12)
                    if not changed:
                        raise ConstraintError(f"{label}: the wide pulse of {x:g} ps does not change the state, "
                                              f"{levels}")
                if not passed:
                    raise ConstraintError(f"{label}: the reference step at {x:g} ps fails")
                reference = delay if kind.capture else None
            else:
                state.record(expected, passed)
            count += 1
        closing = numbers(row, DONE_FIELDS - 1, "done", label) if len(row) == DONE_FIELDS else None
        if closing is None:
            raise ConstraintError(f"{label}: unparsed line {' '.join(row)!r}")
        point_index, steps, ngspice_passing, ngspice_failing = closing
        if int(point_index) != index or int(steps) != count:
            raise ConstraintError(f"{label}: closing line counts {steps:g} steps, {count} were printed")
        if not state.done:
            raise ConstraintError(f"{label}: ngspice stopped after {count} steps, before the search ended")
        for theirs, ours in ((ngspice_passing, state.passing), (ngspice_failing, state.failing)):
            if abs(theirs - ours) > 1e-3 + 1e-5 * abs(ours):
                raise ConstraintError(f"{label}: ngspice ended on {ngspice_passing:g} and {ngspice_failing:g} ps, "
                                      f"the search on {state.passing:g} and {state.failing:g} ps")
        results.append(state.passing)
        references.append(reference if reference is not None else math.nan)
        floors.append(state.floored)
        total += count
    if position != len(rows):
        raise ConstraintError(f"{name}: {len(rows) - position} lines after the last point")
    return results, total, references, floors


def step_waveform(folder, index, count, label):
    try:
        return read_wrdata(Path(folder) / step_file(index, count), ["v(clk)", "v(d)", "v(reset_b)", "v(q)"])
    except MeasureError as error:
        raise ConstraintError(f"{label}: step {count}: {error}") from None


def check_step(folder, kind, vdd, index, count, x, delay, ok, reference, label, pin_ramp):
    """ngspice's verdict of one step, which must agree with the waveform's; returns the verdict."""
    waveform = step_waveform(folder, index, count, label)
    try:
        landed = placed(waveform, kind, vdd, x)
    except MeasureError as error:
        raise ConstraintError(f"{label}: step {count}: {error}") from None
    if abs(landed - x) > PLACED_PS:
        raise ConstraintError(f"{label}: step {count}: the edge is at {landed:.3f} ps, not {x:g} ps")
    start = pulse_start_ps(kind, x, pin_ramp) * 1e-12 if kind.pulse else None
    passed, measured = judge(waveform, kind, vdd, reference, start)
    if passed != ok and kind.capture and reference is not None and math.isfinite(measured):
        # on the push-out limit ngspice's interpolation and the waveform's may differ by a hair
        if abs(measured - (1 + PUSH_OUT) * reference) <= AGREE_PS:
            passed = ok
    if passed != ok:
        raise ConstraintError(f"{label}: step {count} at {x:g} ps: ngspice says {'pass' if ok else 'fail'}, the "
                              f"waveform says {'pass' if passed else 'fail'}")
    if passed and kind.capture and abs(measured - delay) > AGREE_PS:
        raise ConstraintError(f"{label}: step {count}: ngspice measured {delay:g} ps, the waveform gives "
                              f"{measured:.3f} ps")
    return passed


@dataclass(frozen=True)
class Outcome:
    """floors holds whether each point passed at the stimulus floor, the narrowest pulse tried."""
    kind: Kind
    values: list
    steps: int
    points: list
    clock_to_q: list
    floors: tuple = ()


def run_kind(folder, cell_name, kind, corner, netlist, ports_instance, files=None, load_pf=LOAD_PF, points=None,
             keep=False, header_file=None, bracket=None):
    deck, chosen = constraint_deck(cell_name, kind, corner, netlist, ports_instance, load_pf, points, header_file,
                                   bracket)
    lines = run_deck(folder, deck, kind.name, files=files, allowed=MEASURE_FAILED)
    values, steps, references, floors = replay(lines, kind, chosen, folder, corner.vdd,
                                               f"{cell_name} at {corner.name}", bracket)
    if not keep:
        shutil.rmtree(folder)
    return Outcome(kind, values, steps, chosen, references, tuple(floors))


def kinds_for(cell):
    if not cell.sequential:
        return ()
    flop = cell.flop
    if (flop.clocked_on, flop.next_state, flop.clear) != ("CLK", "D", "!RESET_B"):
        raise ConstraintError(f"{cell.name}: only a rising-edge flop on CLK and D with clear !RESET_B is searched")
    return KINDS


def results(outcomes):
    """ConstraintResult in ns for the Liberty in the order of KINDS, each the worst over its side states.

    A pulse width is the stimulus floor where a side state that gives the worst passed at the floor."""
    found = []
    for kind in KINDS:
        key = (kind.kind, kind.pin, kind.edge)
        if any((result.kind, result.pin, result.edge) == key for result in found):
            continue
        same = [outcome for outcome in outcomes if (outcome.kind.kind, outcome.kind.pin, outcome.kind.edge) == key]
        if not same:
            raise ConstraintError(f"no search of {kind.kind} {kind.pin} {kind.edge}")
        values, floors = [], []
        for index in range(len(same[0].values)):
            greatest = worst([outcome.values[index] for outcome in same])
            values.append(greatest / 1e3)
            floors.append(any(outcome.values[index] == greatest and index < len(outcome.floors)
                              and outcome.floors[index] for outcome in same))
        if kind.pulse:
            found.append(ConstraintResult(kind.kind, kind.pin, kind.related, kind.edge, tuple(values), tuple(floors)))
            continue
        shaped = ((values[0], values[1]), (values[3], values[2]))
        found.append(ConstraintResult(kind.kind, kind.pin, kind.related, kind.edge, shaped))
    return found


@dataclass(frozen=True)
class Job:
    name: str
    kind: Kind
    folder: Path
    cell_name: str
    netlist: Path
    instance: str


def constraint_jobs(cell, corner, netlist, runs):
    """The constraint searches of one cell at one corner, one run each, in the order of KINDS."""
    if not cell.sequential:
        return []
    try:
        ports_instance = instance(netlist, cell)
    except DeckError as error:
        raise ConstraintError(str(error)) from None
    return [Job(f"{cell.name}/{kind.name}", kind, Path(runs) / corner.name / cell.name / kind.name, cell.name,
                Path(netlist), ports_instance) for kind in kinds_for(cell)]


def run_job(job, corner):
    return run_kind(job.folder, job.cell_name, job.kind, corner, job.netlist, job.instance)
