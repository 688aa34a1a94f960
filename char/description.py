import itertools
import tomllib
from dataclasses import dataclass
from pathlib import Path

from liberty.boolean_functions import parse_boolean_function

REPO = Path(__file__).resolve().parents[1]


class DescriptionError(Exception):
    pass


class MissingDescription(DescriptionError):
    pass


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    function: str = ""


# the ff group of a flip-flop, in Liberty's terms
@dataclass(frozen=True)
class Flop:
    clocked_on: str
    next_state: str
    clear: str = ""


@dataclass(frozen=True)
class Cell:
    name: str
    function: str
    kit_cell: str
    pins: tuple
    flop: Flop = None

    @property
    def sequential(self):
        return self.flop is not None

    @property
    def inputs(self):
        return [pin.name for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin for pin in self.pins if pin.direction == "output"]

    def expression(self, output):
        for pin in self.outputs:
            if pin.name == output:
                return parse_function(pin.function, self.inputs, f"{self.name} pin {output}")
        raise DescriptionError(f"{self.name} has no output pin {output}")

    def evaluate(self, output, state):
        value = self.expression(output).subs({name: bool(state[name]) for name in self.inputs})
        if value not in (True, False):
            raise DescriptionError(f"{self.name} pin {output}: function does not reduce to a constant")
        return int(bool(value))

    def states(self):
        for values in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, values))


def parse_function(text, inputs, where):
    if not text or not text.strip():
        raise DescriptionError(f"{where}: empty function")
    try:
        expression = parse_boolean_function(text)
    except Exception as error:
        raise DescriptionError(f"{where}: function {text!r} cannot be parsed ({error.__class__.__name__})") from None
    unknown = sorted(str(symbol) for symbol in expression.free_symbols if str(symbol) not in inputs)
    if unknown:
        raise DescriptionError(f"{where}: function {text!r} names {', '.join(unknown)}, which are not input pins")
    return expression


def read_cell(name, root=REPO):
    path = Path(root) / "cells" / name / f"{name}.toml"
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise MissingDescription(f"{path}: cell description not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DescriptionError(f"{path}: {error}") from None

    if data.get("name") != name:
        raise DescriptionError(f"{path}: name is {data.get('name')!r}, not {name!r}")
    pins = []
    for entry in data.get("pin", []):
        if entry.get("direction") not in ("input", "output"):
            raise DescriptionError(f"{path}: pin {entry.get('name')!r} has direction {entry.get('direction')!r}")
        pins.append(Pin(entry["name"], entry["direction"], entry.get("function", "")))
    flop = read_flop(data, [pin.name for pin in pins if pin.direction == "input"], path) if "ff" in data else None
    cell = Cell(name, data.get("function", ""), data.get("kit_cell", ""), tuple(pins), flop)
    if not cell.inputs or not cell.outputs:
        raise DescriptionError(f"{path}: a cell needs at least one input and one output pin")
    if flop:
        for pin in cell.outputs:
            if pin.function != "IQ":
                raise DescriptionError(f"{path}: output {pin.name} of a flip-flop has function {pin.function!r}, not 'IQ'")
        return cell
    for pin in cell.outputs:
        try:
            cell.expression(pin.name)
        except DescriptionError as error:
            raise DescriptionError(f"{path}: {error}") from None
    return cell


def read_flop(data, inputs, path):
    entry = data["ff"]
    if not isinstance(entry, dict):
        raise DescriptionError(f"{path}: ff is not a table")
    unknown = sorted(set(entry) - {"clocked_on", "next_state", "clear"})
    if unknown:
        raise DescriptionError(f"{path}: ff has unknown keys {', '.join(unknown)}")
    for key in ("clocked_on", "next_state"):
        if key not in entry:
            raise DescriptionError(f"{path}: ff has no {key}")
    for key, text in entry.items():
        parse_function(text, inputs, f"{path} ff {key}")
    return Flop(entry["clocked_on"], entry["next_state"], entry.get("clear", ""))

