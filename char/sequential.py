import itertools
from collections import deque
from dataclasses import dataclass

from char.decks import (HALF_PERIOD_NS, MAX_STEP_PS, PRINT_STEP_PS, SLEWS_NS, TAG, Arc, DeckError, deck_start,
                        grid_control, loads_pf, point_file, ramp_s)
from char.description import parse_function
from char.measure import MeasureError, integral, level_at, read_wrdata
from char.measure_cell import GUARD_NS, TABLES, check_rail, measure_window

# Data and clear edges other than the one under test have this fixed slew, far from any constraint.
FIXED_SLEW_NS = 0.05

# The clear releases here, so the operating point at time zero holds Q low and every run starts from it.
RELEASE_NS = 0.1

# clock to Q
DATA_NS = 0.4
CLOCK_NS = 1.0
WINDOW_NS = HALF_PERIOD_NS

# clear to Q
CAPTURE_NS = 1.0
SIDE_CLOCK_NS = 2.0
SIDE_DATA_NS = 2.5
CLEAR_NS = 5.0

# capacitance walk
EDGE_STEP_NS = 2.0

# Inner nodes of a stack whose devices are both off charge through leakage alone. With a 100 us hold at 27 C one
# state's leakage still moved 1.7 % in the second half of the hold, so the leakage walk holds each state 10 ms.
HOLD_US = 10000.0
HOLD_MAX_STEP_US = 1000.0
READ_SHARE = 0.99
EARLY_SHARE = 0.5

# Leakage has settled when the reads at EARLY_SHARE and READ_SHARE of the hold, and every visit to one state,
# agree within this share.
SETTLE_SHARE = 0.01

CLEAR_TABLES = ("cell_fall", "fall_transition")
CAPACITANCE_FILE = "capacitance.txt"
LEAKAGE_FILE = "leakage.txt"


@dataclass(frozen=True)
class FlopPins:
    clock: str
    clear: str
    clear_level: int
    data: tuple
    output: str


@dataclass
class FlopResult:
    clock: dict
    clear: dict
    capacitance: dict
    leakage: list
    constraints: list


def flop_pins(cell):
    """The clock, the clear and the level that asserts it, and the data pins of a rising-edge flop."""
    flop = cell.flop
    if flop is None:
        raise DeckError(f"{cell.name} has no flip-flop")
    if flop.clocked_on not in cell.inputs:
        raise DeckError(f"{cell.name}: clocked_on {flop.clocked_on!r} is not one input pin, and only the rising "
                        f"edge of one pin is characterised")
    if len(cell.outputs) != 1:
        raise DeckError(f"{cell.name}: a flip-flop is characterised with one output, not {len(cell.outputs)}")
    if not flop.clear:
        raise DeckError(f"{cell.name}: the flip-flop has no clear, and its runs start from the state that the clear sets")
    clear = parse_function(flop.clear, cell.inputs, f"{cell.name} ff clear")
    names = sorted(str(symbol) for symbol in clear.free_symbols)
    if len(names) != 1 or names[0] == flop.clocked_on:
        raise DeckError(f"{cell.name}: clear {flop.clear!r} is not one input pin other than the clock")
    levels = [level for level in (0, 1) if bool(clear.subs({names[0]: bool(level)}))]
    if len(levels) != 1:
        raise DeckError(f"{cell.name}: clear {flop.clear!r} is asserted at both levels or at none")
    data = tuple(pin for pin in cell.inputs if pin not in (flop.clocked_on, names[0]))
    return FlopPins(flop.clocked_on, names[0], levels[0], data, cell.outputs[0].name)


def next_state(cell, inputs):
    expression = parse_function(cell.flop.next_state, cell.inputs, f"{cell.name} ff next_state")
    return int(bool(expression.subs({pin: bool(inputs[pin]) for pin in cell.inputs})))


# states of the flop

def toggled(cell, pins, state, pin):
    """The state after one input edge: the clear holds Q low, and a rising clock edge loads the next state."""
    after = {**state, pin: 1 - state[pin]}
    if after[pins.clear] == pins.clear_level:
        after[pins.output] = 0
    elif pin == pins.clock and after[pin] == 1:
        after[pins.output] = next_state(cell, after)
    return after


def start_state(cell, pins):
    state = {pin: 0 for pin in cell.inputs}
    state[pins.clear] = pins.clear_level
    state[pins.output] = 0
    return state


def key(state):
    return tuple(state.values())


def condition(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def reachable(cell, pins):
    """Every state of the inputs and Q that input edges reach from the cleared state, in pin order with Q last."""
    start = start_state(cell, pins)
    seen = {key(start)}
    queue = deque([start])
    while queue:
        state = queue.popleft()
        for pin in cell.inputs:
            after = toggled(cell, pins, state, pin)
            if key(after) not in seen:
                seen.add(key(after))
                queue.append(after)
    names = [*cell.inputs, pins.output]
    return [dict(zip(names, values)) for values in itertools.product((0, 1), repeat=len(names)) if values in seen]


def walk(cell, pins):
    """Input edges from the cleared state that make every edge of every reachable state at least once.

    Returns the start state and a list of (pin, state after). Where the present state has no edge left, the walk
    takes the shortest way to the nearest state that has one, trying pins in order."""
    start = start_state(cell, pins)
    left = {(key(state), pin) for state in reachable(cell, pins) for pin in cell.inputs}
    steps = []
    state = start
    while left:
        pending = [pin for pin in cell.inputs if (key(state), pin) in left]
        route = [pending[0]] if pending else way_to_edge(cell, pins, state, left)
        for pin in route:
            left.discard((key(state), pin))
            state = toggled(cell, pins, state, pin)
            steps.append((pin, state))
    return start, steps


def way_to_edge(cell, pins, state, left):
    routes = {key(state): []}
    queue = deque([state])
    while queue:
        here = queue.popleft()
        for pin in cell.inputs:
            after = toggled(cell, pins, here, pin)
            if key(after) in routes:
                continue
            routes[key(after)] = routes[key(here)] + [pin]
            if any((key(after), other) in left for other in cell.inputs):
                return routes[key(after)]
            queue.append(after)
    raise DeckError(f"{cell.name}: no input edge reaches the states still to walk")


def data_levels(cell, pins):
    """Levels of the data pins that load a one and a zero, the first of each in pin order."""
    found = {}
    for values in itertools.product((0, 1), repeat=len(pins.data)):
        inputs = {pin: 0 for pin in cell.inputs} | dict(zip(pins.data, values))
        inputs[pins.clear] = 1 - pins.clear_level
        found.setdefault(next_state(cell, inputs), dict(zip(pins.data, values)))
    if set(found) != {0, 1}:
        raise DeckError(f"{cell.name}: next_state {cell.flop.next_state!r} does not take both levels")
    return found[1], found[0]


def side_states(cell, pins):
    """Levels of the clock and the data pins while the clear is asserted, in pin order."""
    names = [pin for pin in cell.inputs if pin != pins.clear]
    return [tuple(zip(names, values)) for values in itertools.product((0, 1), repeat=len(names))]


def side_name(side):
    return "".join(f"_{pin}{value}" for pin, value in side)


# decks

def level_source(name, vdd, changes, start_level):
    """A source that starts at start_level and moves to each (time in s, level) with the fixed slew."""
    points = [(0.0, vdd * start_level)]
    level = start_level
    for at, new in changes:
        if new != level:
            points += [(at, vdd * level), (at + ramp_s(FIXED_SLEW_NS), vdd * new)]
            level = new
    if len(points) == 1:
        return f"v{name.lower()} {name.lower()} 0 {vdd * start_level:g}"
    return f"v{name.lower()} {name.lower()} 0 pwl({' '.join(f'{at:.12g} {volts:g}' for at, volts in points)})"


def load_line(cell, pins):
    output = pins.output.lower()
    return f"c{output} {output} 0 {loads_pf(cell.name)[0] * 1e-12:g}"


def clock_vectors(pins):
    return [f"v({pins.clock.lower()})", f"v({pins.output.lower()})", "i(vvdd)", f"i(v{pins.clock.lower()})"]


def clock_deck(cell, corner, netlist):
    """Clock to Q: the first rising edge loads a one and the second a zero, in one transient a grid point."""
    pins = flop_pins(cell)
    vdd = corner.vdd
    window = WINDOW_NS * 1e-9
    first = CLOCK_NS * 1e-9
    one, zero = data_levels(cell, pins)
    lines = deck_start(cell, corner, netlist, f"{pins.clock} to {pins.output}")
    lines.append(level_source(pins.clear, vdd, [(RELEASE_NS * 1e-9, 1 - pins.clear_level)], pins.clear_level))
    # the data pins change half way through the clock's low phase, far from both edges
    for pin in pins.data:
        lines.append(level_source(pin, vdd, [(DATA_NS * 1e-9, one[pin]), (first + 1.5 * window, zero[pin])],
                                  zero[pin]))
    clock = pins.clock.lower()

    def source(ramp):
        return (f"alter @v{clock}[pulse] = [ 0 {vdd:g} {first:g} {ramp:.6g} {ramp:.6g} {window - ramp:.6g} "
                f"{2 * window:g} ]")
    ramp = ramp_s(SLEWS_NS[0])
    lines.append(f"v{clock} {clock} 0 pulse(0 {vdd:g} {first:g} {ramp:.6g} {ramp:.6g} {window - ramp:.6g} "
                 f"{2 * window:g})")
    lines.append(load_line(cell, pins))
    lines += grid_control(cell, f"c{pins.output.lower()}", source, clock_vectors(pins), first + 3 * window)
    return "\n".join(lines) + "\n"


def clear_vectors(pins):
    return [f"v({pins.clear.lower()})", f"v({pins.output.lower()})", "i(vvdd)", f"i(v{pins.clear.lower()})"]


def clear_deck(cell, corner, netlist, side):
    """Clear to Q from Q high: a clock edge loads a one, the clock and the data pins take the side state, and
    then the clear is asserted with the grid's slew."""
    pins = flop_pins(cell)
    vdd = corner.vdd
    one, _ = data_levels(cell, pins)
    levels = dict(side)
    lines = deck_start(cell, corner, netlist, f"{pins.clear} to {pins.output}{side_name(side)}")
    for pin in pins.data:
        lines.append(level_source(pin, vdd, [(SIDE_DATA_NS * 1e-9, levels[pin])], one[pin]))
    lines.append(level_source(pins.clock, vdd, [(CAPTURE_NS * 1e-9, 1), (SIDE_CLOCK_NS * 1e-9, levels[pins.clock])],
                              0))

    clear = pins.clear.lower()
    asserted, released = vdd * pins.clear_level, vdd * (1 - pins.clear_level)
    release = ramp_s(FIXED_SLEW_NS)
    width = (CLEAR_NS - RELEASE_NS) * 1e-9 - release

    def source(ramp):
        return (f"alter @v{clear}[pulse] = [ {asserted:g} {released:g} {RELEASE_NS * 1e-9:g} {release:.6g} "
                f"{ramp:.6g} {width:.12g} 1 ]")
    lines.append(f"v{clear} {clear} 0 pulse({asserted:g} {released:g} {RELEASE_NS * 1e-9:g} {release:.6g} "
                 f"{ramp_s(SLEWS_NS[0]):.6g} {width:.12g} 1)")
    lines.append(load_line(cell, pins))
    lines += grid_control(cell, f"c{pins.output.lower()}", source, clear_vectors(pins), (CLEAR_NS + WINDOW_NS) * 1e-9)
    return "\n".join(lines) + "\n"


def walk_vectors(cell, pins):
    return [f"v({pins.output.lower()})", "i(vvdd)", *(f"i(v{pin.lower()})" for pin in cell.inputs)]


def walk_sources(cell, pins, vdd, step):
    start, steps = walk(cell, pins)
    lines = []
    for pin in cell.inputs:
        changes = [((index + 1) * step, state[pin]) for index, (moved, state) in enumerate(steps) if moved == pin]
        lines.append(level_source(pin, vdd, changes, start[pin]))
    lines.append(load_line(cell, pins))
    return lines, len(steps)


def walk_control(cell, pins, stop, max_step, file_name, count):
    return [".control", "set wr_singlescale", "set wr_vecnames",
            f"tran {PRINT_STEP_PS:g}p {stop:.12g} 0 {max_step:.12g}",
            f"wrdata {file_name} {' '.join(walk_vectors(cell, pins))}",
            f"echo {TAG} walk {count}",
            "quit", ".endc", ".end"]


def capacitance_deck(cell, corner, netlist):
    """One transient that makes every edge of every input in every reachable state, EDGE_STEP_NS apart."""
    pins = flop_pins(cell)
    step = EDGE_STEP_NS * 1e-9
    lines = deck_start(cell, corner, netlist, "input capacitance")
    sources, count = walk_sources(cell, pins, corner.vdd, step)
    lines += sources
    lines += walk_control(cell, pins, (count + 1) * step, MAX_STEP_PS * 1e-12, CAPACITANCE_FILE, count)
    return "\n".join(lines) + "\n"


def leakage_deck(cell, corner, netlist):
    """The same walk with every state held HOLD_US, for its leakage."""
    pins = flop_pins(cell)
    step = HOLD_US * 1e-6
    lines = deck_start(cell, corner, netlist, "leakage")
    # Trapezoidal integration rings over the long steps of a hold and its currents swing by microamperes.
    lines.append(".option method=gear")
    sources, count = walk_sources(cell, pins, corner.vdd, step)
    lines += sources
    lines += walk_control(cell, pins, (count + 1) * step, HOLD_MAX_STEP_US * 1e-6, LEAKAGE_FILE, count)
    return "\n".join(lines) + "\n"


# measurement

def walk_lines(cell):
    _, steps = walk(cell, flop_pins(cell))
    return [["walk", str(len(steps))]]


def empty_tables(names, loads):
    return {name: [[None] * len(loads) for _ in SLEWS_NS] for name in names}


def point_name(slew_index, load_index, loads, pin):
    return (f"point {slew_index} {load_index} ({pin} slew {SLEWS_NS[slew_index]:g} ns, "
            f"load {loads[load_index]:g} pF)")


def measure_clock(folder, cell, corner):
    """The six tables of the clock to Q arc: delay, slew and internal energy of the edges that load each level."""
    pins = flop_pins(cell)
    first = CLOCK_NS * 1e-9
    window = WINDOW_NS * 1e-9
    guard = GUARD_NS * 1e-9
    # as arcs, the first clock edge takes Q from 0 to 1 and the second from 1 to 0
    edges = ((Arc(pins.clock, pins.output, (), 1, 0), first),
             (Arc(pins.clock, pins.output, (), 0, 1), first + 2 * window))
    loads = loads_pf(cell.name)
    tables = empty_tables(TABLES, loads)
    for slew_index, load_index in itertools.product(range(len(SLEWS_NS)), range(len(loads))):
        try:
            waveform = read_wrdata(folder / point_file(slew_index, load_index), clock_vectors(pins))
            for arc, begin in edges:
                edge, delay, slew, energy, _ = measure_window(waveform, arc, corner.vdd, loads[load_index], "rise",
                                                              begin, begin + window - guard)
                tables[f"cell_{edge}"][slew_index][load_index] = delay * 1e9
                tables[f"{edge}_transition"][slew_index][load_index] = slew * 1e9
                tables[f"{edge}_power"][slew_index][load_index] = energy * 1e12
        except MeasureError as error:
            raise MeasureError(f"{point_name(slew_index, load_index, loads, pins.clock)}: {error}") from None
    return tables


def measure_clear(folder, cell, corner, side):
    """Delay and slew of Q falling as the clear is asserted, in one side state."""
    pins = flop_pins(cell)
    begin = CLEAR_NS * 1e-9
    end = begin + (WINDOW_NS - GUARD_NS) * 1e-9
    high = 0 if pins.clear_level else 1
    arc = Arc(pins.clear, pins.output, side, high, 1 - high)
    direction = "rise" if pins.clear_level else "fall"
    loads = loads_pf(cell.name)
    tables = empty_tables(CLEAR_TABLES, loads)
    for slew_index, load_index in itertools.product(range(len(SLEWS_NS)), range(len(loads))):
        try:
            waveform = read_wrdata(folder / point_file(slew_index, load_index), clear_vectors(pins))
            _, delay, slew, _, _ = measure_window(waveform, arc, corner.vdd, loads[load_index], direction, begin, end)
        except MeasureError as error:
            raise MeasureError(f"{point_name(slew_index, load_index, loads, pins.clear)}: {error}") from None
        tables["cell_fall"][slew_index][load_index] = delay * 1e9
        tables["fall_transition"][slew_index][load_index] = slew * 1e9
    return tables


def slowest(tables):
    """Pointwise greatest of several tables of one shape."""
    if not tables:
        raise MeasureError("no tables to take the greatest of")
    shape = [len(row) for row in tables[0]]
    for other in tables[1:]:
        if [len(row) for row in other] != shape:
            raise MeasureError("tables of different shapes")
    return [[max(table[i][j] for table in tables) for j in range(shape[i])] for i in range(len(shape))]


def read_walk(folder, file_name, cell, pins, step, count):
    path = folder / file_name
    waveform = read_wrdata(path, walk_vectors(cell, pins))
    if waveform.time[-1] < (count + 1) * step * (1 - 1e-9):
        raise MeasureError(f"{path.name}: the run ends at {waveform.time[-1]:.6g} s, before the walk's end")
    return waveform


def check_states(waveform, states, pins, vdd, step):
    """Q at the end of every step of the walk is the level that the flop's function gives."""
    output = f"v({pins.output.lower()})"
    for index, state in enumerate(states):
        check_rail(waveform, output, (index + READ_SHARE) * step, state[pins.output], vdd,
                   f"walk step {index} ({condition(state)})")


def measure_capacitance(folder, cell, corner):
    """Rise and fall capacitance of each input in pF, the greatest over its edges in every reachable state."""
    pins = flop_pins(cell)
    start, steps = walk(cell, pins)
    step = EDGE_STEP_NS * 1e-9
    waveform = read_walk(folder, CAPACITANCE_FILE, cell, pins, step, len(steps))
    check_states(waveform, [start] + [state for _, state in steps], pins, corner.vdd, step)

    found = {pin: {} for pin in cell.inputs}
    for index, (pin, state) in enumerate(steps, start=1):
        begin = index * step
        charge = integral(waveform, f"i(v{pin.lower()})", begin, begin + step - GUARD_NS * 1e-9)
        edge = "rise" if state[pin] else "fall"
        farads = (-charge if edge == "rise" else charge) / corner.vdd
        if farads <= 0:
            raise MeasureError(f"walk step {index}, {pin} {edge}: input charge {charge:.4g} C has the wrong sign")
        found[pin][edge] = max(found[pin].get(edge, 0.0), farads * 1e12)
    for pin, edges in found.items():
        if set(edges) != {"rise", "fall"}:
            raise MeasureError(f"the walk moves {pin} only one way")
    return {pin: (edges["rise"], edges["fall"]) for pin, edges in found.items()}


def leakage_at(waveform, cell, state, vdd, at):
    """Power from all sources at one time, the supply and the inputs held high, in pW."""
    total = vdd * level_at(waveform, "i(vvdd)", at)
    for pin in cell.inputs:
        total += vdd * state[pin] * level_at(waveform, f"i(v{pin.lower()})", at)
    return -total * 1e12


def settled(values):
    return max(values) - min(values) <= SETTLE_SHARE * min(abs(value) for value in values)


def measure_leakage(folder, cell, corner):
    """Leakage of every reachable state in pW, in pin order with Q last, read at the end of each hold."""
    pins = flop_pins(cell)
    start, steps = walk(cell, pins)
    step = HOLD_US * 1e-6
    waveform = read_walk(folder, LEAKAGE_FILE, cell, pins, step, len(steps))
    states = [start] + [state for _, state in steps]
    check_states(waveform, states, pins, corner.vdd, step)

    visits = {}
    for index, state in enumerate(states):
        late = leakage_at(waveform, cell, state, corner.vdd, (index + READ_SHARE) * step)
        early = leakage_at(waveform, cell, state, corner.vdd, (index + EARLY_SHARE) * step)
        if late <= 0 or not settled([early, late]):
            raise MeasureError(f"walk step {index} ({condition(state)}): leakage is {early:.4g} pW half way through "
                               f"the hold and {late:.4g} pW at its end, and does not settle")
        visits.setdefault(key(state), []).append(late)

    leakage = []
    for state in reachable(cell, pins):
        values = visits.get(key(state))
        if not values:
            raise MeasureError(f"the walk never reaches {condition(state)}")
        if not settled(values):
            raise MeasureError(f"{condition(state)}: leakage differs between visits, {min(values):.4g} to "
                               f"{max(values):.4g} pW")
        leakage.append((state, values[0]))
    return leakage


def flop_result(clock, clears, capacitance, leakage, constraints):
    """The figures of a flop's Liberty; the clear arc takes the slowest side state at every point."""
    clear = {name: slowest([tables[name] for tables in clears]) for name in CLEAR_TABLES}
    return FlopResult(clock, clear, capacitance, leakage, list(constraints))
