import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from char.corners import CornerError, kit_root, spiceinit  # noqa: E402
from views.library import Library, ViewError  # noqa: E402

DECK = Path(__file__).resolve().with_name("inv_delay.sp")
NETLIST = REPO / "build" / "extracted" / "INV_X1.spice"
RUN_ROOT = REPO / "build" / "hand_check"
TIMEOUT = 300

CELL = "INV_X1"
INPUT = "A"
OUTPUT = "Y"
TOLERANCE = 0.03
MEASURES = ("rise_delay", "fall_delay", "rise_slew", "fall_slew")
EDGES = (("rise", "rise_delay", "cell_rise"), ("fall", "fall_delay", "cell_fall"))
OUTPUT_SLEW = {"rise_delay": "rise_slew", "fall_delay": "fall_slew"}

# The table index is the 20-80 % slew at 50 % delay thresholds, which is what the deck drives and measures.
LIBRARY_SETTINGS = {
    "time_unit": "1ns",
    "capacitive_load_unit": [1, "pf"],
    "input_threshold_pct_rise": 50,
    "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50,
    "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20,
    "slew_upper_threshold_pct_rise": 80,
    "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_fall": 80,
    "slew_derate_from_library": 1,
}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    slew: float
    load: float


@dataclass(frozen=True)
class Comparison:
    edge: str
    bench: float
    table: str
    value: float
    output_slew: float
    tolerance: float = TOLERANCE

    @property
    def error(self):
        return (self.value - self.bench) / self.bench

    @property
    def agrees(self):
        return abs(self.error) <= self.tolerance

    def line(self):
        verdict = "within" if self.agrees else "outside"
        return (f"{CELL} {INPUT}->{OUTPUT} {self.edge}: bench {self.bench:.5f} ns "
                f"(output slew {self.output_slew:.5f} ns), {self.table} {self.value:.5f} ns, "
                f"error {100 * self.error:+.2f} %, {verdict} {100 * self.tolerance:g} %")


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)", text.strip().lower())
    if not match or match.group(2) not in SCALE:
        raise ValueError(text)
    return float(match.group(1)) * SCALE[match.group(2)]


def deck_point(deck):
    text = read_text(deck, "deck")
    values = {}
    for name in ("slew", "load"):
        found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise CheckError(f"{deck}: needs exactly one line .param {name}=VALUE, found {len(found)}")
        try:
            values[name] = spice_number(found[0])
        except ValueError:
            raise CheckError(f"{deck}: .param {name}={found[0]} is not a number") from None
    return Point(slew=values["slew"] * 1e9, load=values["load"] * 1e12)


def read_text(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise CheckError(f"{path}: {what} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: {what} cannot be read ({error})") from None


# The deck names its model files and netlist bare, so the run's sourcepath finds them.
def run_spiceinit(netlist):
    try:
        models = kit_root() / "libs.tech" / "ngspice" / "models"
        lines = spiceinit()
    except CornerError as error:
        raise CheckError(str(error)) from None
    if not (models / "cornerMOSlv.lib").is_file():
        raise CheckError(f"{models / 'cornerMOSlv.lib'}: kit file not found")
    return lines + f"setcs sourcepath = ( $sourcepath '{models}' '{netlist.parent}' )\n"


def parse_measures(stdout, stderr, returncode, deck):
    if returncode != 0:
        last = stderr.strip().splitlines()[-1:] or ["no message"]
        raise CheckError(f"{deck}: ngspice exited with {returncode} ({last[0].strip()})")

    measures = {}
    for name in MEASURES:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", stdout, re.MULTILINE)
        if not found:
            failure = [line.strip() for line in stderr.splitlines() if name in line and "failed" in line]
            reason = f" ({failure[0]})" if failure else ""
            raise CheckError(f"{deck}: measure {name} failed or missing in the ngspice output{reason}")
        if len(found) > 1:
            raise CheckError(f"{deck}: measure {name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise CheckError(f"{deck}: measure {name} = {found[0]!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise CheckError(f"{deck}: measure {name} = {found[0]} is not a positive time")
        measures[name] = value * 1e9
    return measures


def run_deck(deck=DECK, netlist=NETLIST, run_root=RUN_ROOT):
    deck = Path(deck).resolve()
    netlist = Path(netlist).resolve()
    read_text(deck, "deck")
    if not netlist.is_file():
        raise CheckError(f"{netlist}: extracted netlist not found; make extract writes it")
    init = run_spiceinit(netlist)
    ngspice = shutil.which(os.environ.get("NGSPICE", "ngspice"))
    if ngspice is None:
        raise CheckError("ngspice not found")

    # fresh run folder
    Path(run_root).mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="inv_delay_", dir=run_root))
    (folder / ".spiceinit").write_text(init)

    try:
        result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT)
        (folder / "ngspice.out").write_text(result.stdout)
        (folder / "ngspice.err").write_text(result.stderr)
        measures = parse_measures(result.stdout, result.stderr, result.returncode, deck)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{deck}: ngspice ran longer than {TIMEOUT} s; run folder kept at {folder}") from None
    except OSError as error:
        raise CheckError(f"{deck}: ngspice cannot be started ({error}); run folder kept at {folder}") from None
    except CheckError as error:
        raise CheckError(f"{error}; run folder kept at {folder}") from None

    shutil.rmtree(folder)
    return measures


def attribute(group, name):
    value = group.get_attributes(name)
    if len(value) != 1:
        return None
    value = value[0]
    if isinstance(value, list):
        return [getattr(item, "value", item) for item in value]
    return getattr(value, "value", value)


def read_tables(path, point, names=("cell_rise", "cell_fall")):
    try:
        library = Library(path)
        for name, expected in LIBRARY_SETTINGS.items():
            found = attribute(library.group, name)
            if isinstance(expected, list) and isinstance(found, list):
                found = [item.lower() if isinstance(item, str) else item for item in found]
            if found != expected:
                raise CheckError(f"{path}: {name} is {found!r}, the bench needs {expected!r}")

        cell = library.cell(CELL)
        values = {}
        for name in names:
            figure = cell.delay(INPUT, OUTPUT, name, point.slew, point.load)
            if not figure.on_grid:
                raise CheckError(f"{path}: {CELL} {INPUT}->{OUTPUT} {name}: {point.slew:g} ns and {point.load:g} pF "
                                 "is not a grid point")
            values[name] = figure.value
    except ViewError as error:
        raise CheckError(str(error)) from None
    return values


def compare(measures, tables, edges=EDGES, tolerance=TOLERANCE):
    return [Comparison(edge, measures[measure], table, tables[table], measures[OUTPUT_SLEW[measure]], tolerance)
            for edge, measure, table in edges]


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Compares {CELL}'s delays in a Liberty with the hand-written bench.")
    parser.add_argument("liberty", type=Path)
    parser.add_argument("--deck", type=Path, default=DECK)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--run-dir", type=Path, default=RUN_ROOT, help="parent of the run folder")
    args = parser.parse_args(argv)

    try:
        point = deck_point(args.deck)
        tables = read_tables(args.liberty, point)
        measures = run_deck(args.deck, args.netlist, args.run_dir)
    except CheckError as error:
        print(f"hand check: {error}", file=sys.stderr)
        return 1

    comparisons = compare(measures, tables)
    for comparison in comparisons:
        print(comparison.line())
    return 0 if all(comparison.agrees for comparison in comparisons) else 1


if __name__ == "__main__":
    sys.exit(main())
