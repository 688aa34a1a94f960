import argparse
import os
import re
import shutil
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

sys.path[0] = str(Path(__file__).resolve().parents[1])

from char.corners import CornerError, find_corner  # noqa: E402
from char.decks import LOADS_PF, SLEWS_NS, DeckError, arcs, leakage_deck, timing_deck  # noqa: E402
from char.description import DescriptionError, read_cell  # noqa: E402
from char.library import LibertyError, library_text  # noqa: E402
from char.measure import MeasureError  # noqa: E402
from char.measure_cell import measure_arc  # noqa: E402
from char.run import RunError, run_deck  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
FAILURES = (CornerError, DeckError, DescriptionError, LibertyError, MeasureError, RunError)


class CharacterisationError(Exception):
    pass


def lef_area(path, cell_name):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CharacterisationError(f"{path}: LEF not found") from None
    match = re.search(r"^\s*MACRO\s+" + re.escape(cell_name) + r"\b.*?^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;",
                      text, re.MULTILINE | re.DOTALL)
    if not match:
        raise CharacterisationError(f"{path}: no SIZE for MACRO {cell_name}")
    try:
        return round(float(match.group(1)) * float(match.group(2)), 6)
    except ValueError:
        raise CharacterisationError(f"{path}: SIZE {match.group(1)} BY {match.group(2)} is not numeric") from None


def jobs_for(cell, corner, netlist, runs):
    """Every deck of one cell at one corner, in a fixed order: the timing arcs, then leakage."""
    found = []
    for arc in arcs(cell):
        found.append((f"{cell.name}/{arc.name}", "timing", arc, runs / corner.name / cell.name / arc.name,
                      timing_deck(cell, corner, netlist, arc)))
    found.append((f"{cell.name}/leakage", "leakage", None, runs / corner.name / cell.name / "leakage",
                  leakage_deck(cell, corner, netlist)))
    return found


def read_leakage(lines, cell, corner):
    """Leakage of every input state as the power that all sources give, the supply and the inputs held high."""
    states = list(cell.states())
    values = []
    for index, line in enumerate(lines):
        if len(line) != 3 + len(cell.inputs) or line[0] != "state" or line[1] != str(index) or index >= len(states):
            raise MeasureError(f"unparsed line {' '.join(line)!r}")
        try:
            currents = [float(field) for field in line[2:]]
        except ValueError:
            raise MeasureError(f"unparsed line {' '.join(line)!r}") from None
        levels = [corner.vdd] + [corner.vdd * states[index][pin] for pin in cell.inputs]
        values.append((states[index], -sum(level * current for level, current in zip(levels, currents)) * 1e12))
    if len(values) != len(states):
        raise MeasureError(f"{len(values)} leakage lines for {len(states)} input states")
    return values


def check_points(lines):
    expected = [["point", str(i), str(j)] for i in range(len(SLEWS_NS)) for j in range(len(LOADS_PF))]
    if lines != expected:
        raise MeasureError(f"printed {len(lines)} point lines, expected {len(expected)} in order")


def run_job(job, cell, corner):
    name, kind, arc, folder, deck = job
    lines = run_deck(folder, deck, name.split("/")[-1])
    if kind == "timing":
        check_points(lines)
        result = measure_arc(folder, cell.name, arc, corner.vdd)
    else:
        result = read_leakage(lines, cell, corner)
    shutil.rmtree(folder)
    return result


def characterise(cell_names, corner_names, runs, lef_folder, workers):
    plan = []
    for corner_name in corner_names:
        corner = find_corner(corner_name)
        for cell_name in cell_names:
            cell = read_cell(cell_name)
            netlist = (REPO / "build" / "extracted" / f"{cell_name}.spice").resolve()
            if not netlist.is_file():
                raise CharacterisationError(f"{cell_name} at {corner_name}: {netlist} not found; run make extract")
            for job in jobs_for(cell, corner, netlist, runs):
                plan.append((corner, cell, job))

    # On the first failure the decks not yet started are cancelled and those running are let finish.
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, job, cell, corner): (corner, cell, job) for corner, cell, job in plan}
        wait(futures, return_when=FIRST_EXCEPTION)
        for future in futures:
            future.cancel()
        wait(futures)

    for future, (corner, cell, job) in futures.items():
        if future.cancelled():
            continue
        error = future.exception()
        if error is not None:
            if not isinstance(error, FAILURES):
                raise error
            raise CharacterisationError(f"{cell.name} at {corner.name}, deck {job[0]}: {error} "
                                        f"(run folder {job[3]})") from None
        results[(corner.name, job[0])] = future.result()

    libraries = {}
    for corner_name in corner_names:
        corner = find_corner(corner_name)
        entries = []
        for cell_name in cell_names:
            cell = read_cell(cell_name)
            area = lef_area(Path(lef_folder) / f"{cell_name}.lef", cell_name)
            arc_results = [results[(corner_name, f"{cell_name}/{arc.name}")] for arc in arcs(cell)]
            entries.append((cell, area, arc_results, results[(corner_name, f"{cell_name}/leakage")]))
        libraries[corner_name] = library_text(corner, entries)
    return libraries


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise cells with ngspice and write one Liberty file a corner")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--lef", default=str(REPO / "lef"), help="folder of NAME.lef, for the area")
    parser.add_argument("--runs", default=str(REPO / "build" / "char"), help="folder for the run folders")
    parser.add_argument("-o", "--out", required=True, help="folder for baud_slice_CORNER.lib")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        libraries = characterise(args.cells, args.corners, Path(args.runs).resolve(), args.lef, args.jobs)
    except (CharacterisationError, *FAILURES) as error:
        print(f"characterise: {error}; no Liberty written", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner_name, text in libraries.items():
        target = out / f"baud_slice_{corner_name}.lib"
        part = target.with_suffix(".lib.part")
        part.write_text(text)
        part.replace(target)
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
