import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path[0] = str(Path(__file__).resolve().parents[2])

from char.constraint import KINDS, ConstraintError, run_kind, worst  # noqa: E402
from char.corners import Corner  # noqa: E402
from char.measure import MeasureError  # noqa: E402
from char.run import RunError  # noqa: E402

CELL = "DFFR_X1"
SLEW_NS = 0.05
LOAD_PF = 0.005
SEARCHES = ("setup_D_rise", "setup_D_fall", "hold_D_rise", "hold_D_fall")
ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


class BenchError(Exception):
    pass


def setting(environment, name):
    value = environment.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def subcircuit_instance(netlist, name):
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise BenchError(f"{netlist}: extracted netlist not found") from None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return f"xdut {' '.join(port.lower() for port in fields[2:])} {name}"
    raise BenchError(f"{netlist}: no .subckt {name}")


def measure(environment, workers=len(SEARCHES)):
    """Setup, hold and clock-to-Q of DFFR_X1 at 50 ps slews and 5 fF, each the worse D edge, in ps."""
    for name in ENVIRONMENT:
        setting(environment, name)
    try:
        vdd, temp = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    corner = Corner(environment["SIGNOFF_CORNER"], environment.get("SIGNOFF_PROCESS", ""), vdd, temp, "", "")
    header = Path(environment["SIGNOFF_HEADER"]).resolve()
    if not header.is_file():
        raise BenchError(f"{header}: header not found")
    netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
    instance = subcircuit_instance(netlist, CELL)
    folder = Path(environment["SIGNOFF_DIR"]).resolve()
    kinds = [kind for kind in KINDS if kind.name in SEARCHES]

    def one(kind):
        return run_kind(folder / kind.name, CELL, kind, corner, netlist, instance, load_pf=LOAD_PF,
                        points=[(SLEW_NS, SLEW_NS)], header_file=header)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = {outcome.kind.name: outcome for outcome in pool.map(one, kinds)}
    setup = worst([outcomes["setup_D_rise"].values[0], outcomes["setup_D_fall"].values[0]])
    hold = worst([outcomes["hold_D_rise"].values[0], outcomes["hold_D_fall"].values[0]])
    clock_to_q = worst([outcomes["setup_D_rise"].clock_to_q[0], outcomes["setup_D_fall"].clock_to_q[0]])
    return {"clk_to_q_ps": clock_to_q, "setup_ps": setup, "hold_ps": hold}


def main(argv=None):
    parser = argparse.ArgumentParser(description="DFFR_X1's clock-to-Q, setup and hold for signoff's dffr rows")
    parser.add_argument("--jobs", type=int, default=len(SEARCHES))
    args = parser.parse_args(argv)
    try:
        figures = measure(os.environ, max(1, args.jobs))
    except (BenchError, ConstraintError, MeasureError, RunError) as error:
        print(f"dffr bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
