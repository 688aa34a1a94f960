from dataclasses import dataclass, field

from char.decks import HALF_PERIOD_NS, START_NS, SLEWS_NS, loads_pf, point_file
from char.measure import MeasureError, delay_and_slew, integral, level_at, read_wrdata

# A rail is reached when the output is this share of the supply from it.
SETTLED_SHARE = 0.02

# Each window ends this long before the next input edge, because the supply current there already carries that edge.
GUARD_NS = 0.05

# pin capacitance from the points at 50 ps input slew and the second load
CAPACITANCE_POINT = (SLEWS_NS.index(0.05), 1)

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")


@dataclass
class ArcResult:
    arc: object
    tables: dict = field(default_factory=dict)
    rise_capacitance: float = 0.0
    fall_capacitance: float = 0.0


def vectors(arc):
    related = arc.related.lower()
    return [f"v({related})", f"v({arc.output.lower()})", "i(vvdd)", f"i(v{related})"]


def check_rail(waveform, name, at, level, vdd, what):
    value = level_at(waveform, name, at)
    if abs(value - level * vdd) > SETTLED_SHARE * vdd:
        raise MeasureError(f"{what}: {name} is {value:.4g} V at {at:.4g} s, not settled at {level * vdd:.4g} V")


def measure_window(waveform, arc, vdd, load_pf, input_direction, start, end):
    """Delay, slew, internal energy and input charge of one input edge inside [start, end]."""
    related, output, supply, source = vectors(arc)
    before = arc.input_low_output if input_direction == "rise" else arc.input_high_output
    after = arc.input_high_output if input_direction == "rise" else arc.input_low_output
    output_direction = "rise" if after else "fall"
    what = f"input {input_direction} at {start:.4g} s"

    check_rail(waveform, output, start, before, vdd, what)
    check_rail(waveform, output, end, after, vdd, what)
    delay, slew = delay_and_slew(waveform, related, output, vdd, input_direction, output_direction, start, end)

    # Internal energy is what the supply gives, less leakage at the settled end and the load's CV2 when it charges.
    supplied = -vdd * integral(waveform, supply, start, end)
    leakage = -vdd * level_at(waveform, supply, end) * (end - start)
    charged = load_pf * 1e-12 * vdd * vdd if output_direction == "rise" else 0.0
    energy = supplied - leakage - charged

    # The source delivers charge into the pin on a rising edge, which ngspice gives as negative current.
    charge = integral(waveform, source, start, end)
    capacitance = (-charge if input_direction == "rise" else charge) / vdd
    if capacitance <= 0:
        raise MeasureError(f"{what}: input charge {charge:.4g} C has the wrong sign")
    return output_direction, delay, slew, energy, capacitance


def measure_arc(folder, cell_name, arc, vdd):
    start = START_NS * 1e-9
    half = HALF_PERIOD_NS * 1e-9
    loads = loads_pf(cell_name)
    result = ArcResult(arc, {name: [[None] * len(loads) for _ in SLEWS_NS] for name in TABLES})
    for slew_index, _ in enumerate(SLEWS_NS):
        for load_index, load in enumerate(loads):
            path = folder / point_file(slew_index, load_index)
            waveform = read_wrdata(path, vectors(arc))
            for direction, begin in (("rise", start), ("fall", start + half)):
                try:
                    edge, delay, slew, energy, capacitance = measure_window(
                        waveform, arc, vdd, load, direction, begin, begin + half - GUARD_NS * 1e-9)
                except MeasureError as error:
                    raise MeasureError(f"{path.name}: {error}") from None
                result.tables[f"cell_{edge}"][slew_index][load_index] = delay * 1e9
                result.tables[f"{edge}_transition"][slew_index][load_index] = slew * 1e9
                result.tables[f"{edge}_power"][slew_index][load_index] = energy * 1e12
                if (slew_index, load_index) == CAPACITANCE_POINT:
                    setattr(result, f"{direction}_capacitance", capacitance * 1e12)
    return result
