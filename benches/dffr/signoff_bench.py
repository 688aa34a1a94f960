import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path[0] = str(Path(__file__).resolve().parents[2])

from char.constraint import KINDS, ConstraintError, run_kind, worst  # noqa: E402
from char.corners import LIMITS, CornerError, read_corners, spiceinit  # noqa: E402
from char.decks import ports_in, statements  # noqa: E402
from char.description import DescriptionError, read_cell  # noqa: E402
from char.measure import MeasureError  # noqa: E402
from char.run import RunError  # noqa: E402

CELL = "DFFR_X1"
SLEW_NS = 0.05
LOAD_PF = 0.005
SEARCHES = ("setup_D_rise", "setup_D_fall", "hold_D_rise", "hold_D_fall")
ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
SUPPLIES = ("VDD", "VSS")
MOS_LIBRARY = "cornerMOSlv.lib"


class BenchError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"dffr bench: {message}\n")


def setting(environment, name):
    value = environment.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{where} {text!r} is not a number") from None


def text_of(path, name, what):
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise BenchError(f"{name} {path}: {what} not found") from None
    except IsADirectoryError:
        raise BenchError(f"{name} {path}: is a folder, not a file") from None
    except OSError as error:
        raise BenchError(f"{name} {path}: {what} cannot be read ({error.strerror})") from None
    try:
        text = data.decode()
    except UnicodeDecodeError:
        text = None
    if text is None or "\0" in text:
        raise BenchError(f"{name} {path}: {what} is not text")
    return text


def known_corner(name):
    for corner in read_corners():
        if corner.name == name:
            return corner
    raise BenchError(f"SIGNOFF_CORNER {name}: no [[corner]] of that name in {LIMITS.relative_to(LIMITS.parents[1])}")


def instance(text, where):
    """The instance line of the cell, once the ports of its .subckt line are those of its description."""
    ports = ports_in(text, CELL)
    if ports is None:
        raise BenchError(f"{where}: no .subckt {CELL}")
    try:
        pins = [pin.name for pin in read_cell(CELL).pins] + list(SUPPLIES)
    except DescriptionError as error:
        raise BenchError(str(error)) from None
    twice = sorted({port for port in ports if ports.count(port) > 1})
    missing = [pin for pin in pins if pin not in ports]
    unknown = [port for port in ports if port not in pins]
    if twice or missing or unknown:
        found = [f"missing {' '.join(missing)}" if missing else "", f"unknown {' '.join(unknown)}" if unknown else "",
                 f"named twice {' '.join(twice)}" if twice else ""]
        raise BenchError(f"{where}: ports of .subckt {CELL} differ from cells/{CELL}/{CELL}.toml "
                         f"({', '.join(word for word in found if word)})")
    return f"xdut {' '.join(port.lower() for port in ports)} {CELL}"


def header_corner(text, where):
    """The MOS section, supply and temperature that a header states, each given once."""
    found = {}
    for line, fields in statements(text):
        keyword = fields[0].lower()
        if keyword == ".lib" and len(fields) == 3 and fields[1].endswith(MOS_LIBRARY):
            entries = [("process", fields[2].removeprefix("mos_"))]
        elif keyword == ".temp":
            entries = [("temp", fields[1] if len(fields) == 2 else "")]
        elif keyword == ".param":
            entries = [("vdd", value) for name, _, value in (field.partition("=") for field in fields[1:])
                       if name.lower() == "vdd"]
        else:
            entries = []
        for key, value in entries:
            if key in found:
                raise BenchError(f"{where}: line {line} states {key} a second time")
            found[key] = value if key == "process" else number(value, f"{where}: line {line}: {key}")
    for key, statement in (("process", f".lib {MOS_LIBRARY}"), ("vdd", ".param vdd"), ("temp", ".temp")):
        if key not in found:
            raise BenchError(f"{where}: no {statement} line")
    return found


def agree(name, value, other, source):
    if value != other:
        shown = [f"{figure:.10g}" if isinstance(figure, float) else figure for figure in (value, other)]
        raise BenchError(f"{name} {shown[0]} differs from {shown[1]} of {source}")


def inputs(environment):
    """Corner, header, netlist, instance line and run folder of the bench, or a refusal before any run."""
    for name in ENVIRONMENT:
        setting(environment, name)
    try:
        corner = known_corner(environment["SIGNOFF_CORNER"])
    except CornerError as error:
        raise BenchError(str(error)) from None
    vdd, temp = (number(environment[name], name) for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"))
    source = f"corner {corner.name}"
    agree("SIGNOFF_VDD", vdd, corner.vdd, source)
    agree("SIGNOFF_TEMP", temp, corner.temp, source)
    if environment.get("SIGNOFF_PROCESS"):
        agree("SIGNOFF_PROCESS", environment["SIGNOFF_PROCESS"], corner.process, source)

    netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
    where = f"SIGNOFF_NETLIST {netlist}"
    instance_line = instance(text_of(netlist, "SIGNOFF_NETLIST", "extracted netlist"), where)

    header = Path(environment["SIGNOFF_HEADER"]).resolve()
    where = f"SIGNOFF_HEADER {header}"
    stated = header_corner(text_of(header, "SIGNOFF_HEADER", "header"), where)
    agree("SIGNOFF_VDD", vdd, stated["vdd"], where)
    agree("SIGNOFF_TEMP", temp, stated["temp"], where)
    agree(f"corner {corner.name}: process", corner.process, stated["process"], where)

    folder = Path(environment["SIGNOFF_DIR"]).resolve()
    for path in [folder] + [folder / name for name in SEARCHES]:
        if path.exists() and not path.is_dir():
            raise BenchError(f"SIGNOFF_DIR {path}: is a file, not a folder")
    try:
        spiceinit()
    except CornerError as error:
        raise BenchError(str(error)) from None
    return corner, header, netlist, instance_line, folder


def measure(environment, workers=len(SEARCHES)):
    """Setup, hold and clock-to-Q of DFFR_X1 at 50 ps slews and 5 fF, each the worse D edge, in ps."""
    corner, header, netlist, instance_line, folder = inputs(environment)
    kinds = [kind for kind in KINDS if kind.name in SEARCHES]

    def one(kind):
        return run_kind(folder / kind.name, CELL, kind, corner, netlist, instance_line, load_pf=LOAD_PF,
                        points=[(SLEW_NS, SLEW_NS)], header_file=header)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = {outcome.kind.name: outcome for outcome in pool.map(one, kinds)}
    setup = worst([outcomes["setup_D_rise"].values[0], outcomes["setup_D_fall"].values[0]])
    hold = worst([outcomes["hold_D_rise"].values[0], outcomes["hold_D_fall"].values[0]])
    clock_to_q = worst([outcomes["setup_D_rise"].clock_to_q[0], outcomes["setup_D_fall"].clock_to_q[0]])
    return {"clk_to_q_ps": clock_to_q, "setup_ps": setup, "hold_ps": hold}


def jobs(text):
    if not text.isdigit() or int(text) < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of at least 1")
    return int(text)


def main(argv=None):
    parser = Parser(description="DFFR_X1's clock-to-Q, setup and hold for signoff's dffr rows")
    parser.add_argument("--jobs", type=jobs, default=len(SEARCHES))
    args = parser.parse_args(argv)
    try:
        figures = measure(os.environ, args.jobs)
    except (BenchError, ConstraintError, CornerError, MeasureError, RunError) as error:
        print(f"dffr bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
