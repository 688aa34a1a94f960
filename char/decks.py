import re
from dataclasses import dataclass
from pathlib import Path

from char.corners import header

# The grid and the run lengths are fixed here, never derived from the machine, so every machine writes the same Liberty.
SLEWS_NS = (0.01, 0.025, 0.05, 0.1, 0.2, 0.4)
LOADS_PF = (0.001, 0.005, 0.01, 0.02, 0.04, 0.08)
SLEW_SHARE = 0.6
START_NS = 0.1
HALF_PERIOD_NS = 4.0
MAX_STEP_PS = 2.0
PRINT_STEP_PS = 1.0

TAG = "baudchar"


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    side: tuple
    input_high_output: int
    input_low_output: int

    @property
    def sense(self):
        return "positive_unate" if self.input_high_output > self.input_low_output else "negative_unate"

    @property
    def name(self):
        side = "".join(f"_{pin}{value}" for pin, value in self.side)
        return f"{self.related}_{self.output}{side}"


def drive(cell_name):
    match = re.search(r"_X(\d+)$", cell_name)
    if not match:
        raise DeckError(f"{cell_name}: the name gives no drive strength (_Xk)")
    if match.group(1).startswith("0"):
        raise DeckError(f"{cell_name}: drive {match.group(1)} in the name is below 1 or has a leading zero, "
                        "and the load grid is scaled by the drive")
    return int(match.group(1))


def loads_pf(cell_name):
    return tuple(load * drive(cell_name) for load in LOADS_PF)


def arcs(cell):
    """Every input pin and side state under which the pin moves an output, in pin and state order."""
    found = []
    for output in cell.outputs:
        for related in cell.inputs:
            others = [pin for pin in cell.inputs if pin != related]
            for state in cell.states():
                if state[related] != 0:
                    continue
                low = cell.evaluate(output.name, state)
                high = cell.evaluate(output.name, {**state, related: 1})
                if low != high:
                    found.append(Arc(related, output.name, tuple((pin, state[pin]) for pin in others), high, low))
    return found


def statements(text):
    """Lines of a SPICE file with their continuations joined, each as its line number and fields."""
    joined = []
    for index, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1][1].extend(stripped[1:].split())
        elif stripped:
            joined.append((index, stripped.split()))
    return joined


def ports_in(text, cell_name):
    """The ports of the .subckt line of cell_name in a netlist's text, or None where it has none."""
    for _, fields in statements(text):
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell_name:
            return fields[2:]
    return None


def subcircuit_ports(netlist, cell_name):
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise DeckError(f"{netlist}: extracted netlist not found; run make extract") from None
    except IsADirectoryError:
        raise DeckError(f"{netlist}: extracted netlist is a folder") from None
    except UnicodeDecodeError:
        raise DeckError(f"{netlist}: extracted netlist is not text") from None
    ports = ports_in(text, cell_name)
    if ports is None:
        raise DeckError(f"{netlist}: no .subckt {cell_name}")
    return ports


def instance(netlist, cell):
    ports = subcircuit_ports(netlist, cell.name)
    known = set(cell.inputs) | {pin.name for pin in cell.outputs} | {"VDD", "VSS"}
    unknown = [port for port in ports if port not in known]
    missing = sorted(known - set(ports))
    if unknown or missing:
        raise DeckError(f"{netlist}: ports of {cell.name} differ from its description "
                        f"(unknown {' '.join(unknown) or 'none'}, missing {' '.join(missing) or 'none'})")
    return f"xdut {' '.join(port.lower() for port in ports)} {cell.name}"


def point_file(slew_index, load_index):
    return f"point_{slew_index}_{load_index}.txt"


def ramp_s(slew_ns):
    """Length in s of a straight rail-to-rail ramp whose 20 to 80 % slew is slew_ns."""
    return slew_ns / SLEW_SHARE * 1e-9


def deck_start(cell, corner, netlist, title):
    return [header(corner, f"{cell.name} {title} at {corner.name}"), f'.include "{netlist}"', instance(netlist, cell),
            f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]


def grid_control(cell, load, source, vectors, stop):
    """The .control block of the slew and load grid, one transient a point: source(ramp) gives the alter line of
    each slew, and load names the output's capacitor."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for slew_index, slew in enumerate(SLEWS_NS):
        lines.append(source(ramp_s(slew)))
        for load_index, capacitance in enumerate(loads_pf(cell.name)):
            lines += [
                f"alter {load} = {capacitance * 1e-12:g}",
                f"tran {PRINT_STEP_PS:g}p {stop:.12g} 0 {MAX_STEP_PS:g}p",
                f"wrdata {point_file(slew_index, load_index)} {' '.join(vectors)}",
                f"echo {TAG} point {slew_index} {load_index}",
                "destroy all",
            ]
    lines += ["quit", ".endc", ".end"]
    return lines


def grid_lines():
    """The tagged lines that a grid's .control block prints, in order."""
    return [["point", str(i), str(j)] for i in range(len(SLEWS_NS)) for j in range(len(LOADS_PF))]


def timing_deck(cell, corner, netlist, arc):
    """One transient per grid point, the related pin rising then falling, all run from one .control block."""
    vdd = corner.vdd
    start = START_NS * 1e-9
    half = HALF_PERIOD_NS * 1e-9
    related = arc.related.lower()
    lines = deck_start(cell, corner, netlist, arc.name)
    first_ramp = ramp_s(SLEWS_NS[0])
    lines.append(f"v{related} {related} 0 pulse(0 {vdd:g} {start:g} {first_ramp:g} {first_ramp:g} "
                 f"{half - first_ramp:g} {3 * half:g})")
    for pin, value in arc.side:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {vdd * value:g}")
    output = arc.output.lower()
    lines.append(f"cload {output} 0 {loads_pf(cell.name)[0] * 1e-12:g}")

    def source(ramp):
        return f"alter @v{related}[pulse] = [ 0 {vdd:g} {start:g} {ramp:.6g} {ramp:.6g} {half - ramp:.6g} {3 * half:g} ]"
    vectors = [f"v({related})", f"v({output})", "i(vvdd)", f"i(v{related})"]
    lines += grid_control(cell, "cload", source, vectors, start + 2 * half)
    return "\n".join(lines) + "\n"


def leakage_deck(cell, corner, netlist):
    lines = deck_start(cell, corner, netlist, "leakage")
    for pin in cell.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 0")
    lines.append(".control")
    for index, state in enumerate(cell.states()):
        for pin in cell.inputs:
            lines.append(f"alter v{pin.lower()} dc = {corner.vdd * state[pin]:g}")
        currents = " ".join(f"$&v{pin.lower()}#branch" for pin in cell.inputs)
        lines += ["op", f"echo {TAG} state {index} $&vvdd#branch {currents}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
