import argparse
import os
import re
import shutil
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

sys.path[0] = str(Path(__file__).resolve().parents[1])

from char.constraint import (CONSTRAINT_SLEWS_NS, PULSE_WORDS, ConstraintError, constraint_jobs,  # noqa: E402
                             results as constraint_results)
from char.constraint import run_job as run_constraint  # noqa: E402
from char.corners import CornerError, find_corner  # noqa: E402
from char.decks import DeckError, arcs, drive, grid_lines, leakage_deck, timing_deck  # noqa: E402
from char.description import DescriptionError, MissingDescription, read_cell  # noqa: E402
from char.library import LibertyError, library_text  # noqa: E402
from char.measure import MeasureError, check_lines  # noqa: E402
from char.measure_cell import measure_arc  # noqa: E402
from char.run import RunError, run_deck  # noqa: E402
from char.sequential import (capacitance_deck, clear_deck, clock_deck, flop_pins, flop_result,  # noqa: E402
                             leakage_deck as flop_leakage_deck, measure_capacitance, measure_clear,
                             measure_clock, measure_leakage, side_name, side_states, walk_lines)

REPO = Path(__file__).resolve().parents[1]
FAILURES = (ConstraintError, CornerError, DeckError, DescriptionError, LibertyError, MeasureError, RunError)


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
    if cell.sequential:
        return flop_jobs(cell, corner, netlist, runs)
    found = []
    for arc in arcs(cell):
        found.append((f"{cell.name}/{arc.name}", "timing", arc, runs / corner.name / cell.name / arc.name,
                      timing_deck(cell, corner, netlist, arc)))
    found.append((f"{cell.name}/leakage", "leakage", None, runs / corner.name / cell.name / "leakage",
                  leakage_deck(cell, corner, netlist)))
    return found


def flop_jobs(cell, corner, netlist, runs):
    """The decks of a flop in a fixed order: clock to Q, clear to Q in each side state, input capacitance,
    leakage, then the constraint searches."""
    folder = runs / corner.name / cell.name
    found = [(f"{cell.name}/clock", "clock", None, folder / "clock", clock_deck(cell, corner, netlist))]
    for side in side_states(cell, flop_pins(cell)):
        name = f"clear{side_name(side)}"
        found.append((f"{cell.name}/{name}", "clear", side, folder / name, clear_deck(cell, corner, netlist, side)))
    found.append((f"{cell.name}/capacitance", "capacitance", None, folder / "capacitance",
                  capacitance_deck(cell, corner, netlist)))
    found.append((f"{cell.name}/leakage", "flop_leakage", None, folder / "leakage",
                  flop_leakage_deck(cell, corner, netlist)))
    for job in constraint_jobs(cell, corner, netlist, runs):
        found.append((job.name, "constraint", job, job.folder, None))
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


def run_job(job, cell, corner):
    name, kind, payload, folder, deck = job
    if kind == "constraint":
        return run_constraint(payload, corner)
    lines = run_deck(folder, deck, name.split("/")[-1])
    if kind == "timing":
        check_lines(lines, grid_lines())
        result = measure_arc(folder, cell.name, payload, corner.vdd)
    elif kind == "leakage":
        result = read_leakage(lines, cell, corner)
    elif kind in ("clock", "clear"):
        check_lines(lines, grid_lines())
        result = measure_clock(folder, cell, corner) if kind == "clock" else measure_clear(folder, cell, corner, payload)
    else:
        check_lines(lines, walk_lines(cell))
        result = (measure_capacitance if kind == "capacitance" else measure_leakage)(folder, cell, corner)
    shutil.rmtree(folder)
    return result


def flop_entry(cell, found):
    """A flop's FlopResult from its jobs' results, given as (job, result) in job order, with the search
    Outcome of each constraint job."""
    by_kind = {}
    for job, result in found:
        by_kind.setdefault(job[1], []).append(result)
    constraints = constraint_results(by_kind.get("constraint", []))
    return flop_result(by_kind["clock"][0], by_kind["clear"], by_kind["capacitance"][0], by_kind["flop_leakage"][0],
                       constraints)


def named_twice(names):
    return next((name for index, name in enumerate(names) if name in names[:index]), None)


def extracted_netlist(cell_name, corner_name):
    netlist = (REPO / "build" / "extracted" / f"{cell_name}.spice").resolve()
    if not netlist.is_file():
        raise CharacterisationError(f"{cell_name} at {corner_name}: {netlist} not found; run make extract")
    try:
        netlist.read_text()
    except UnicodeDecodeError:
        raise CharacterisationError(f"{cell_name} at {corner_name}: {netlist} is not a text file") from None
    except OSError as error:
        raise CharacterisationError(f"{cell_name} at {corner_name}: {netlist}: {error.strerror}") from None
    return netlist


def library_path(out, corner_name):
    return Path(out) / f"baud_slice_{corner_name}.lib"


def check_folder(path, option):
    """Refuse a folder that is a file, lies under a file, or whose nearest existing folder cannot be written."""
    path = Path(path).resolve()
    for folder in (path, *path.parents):
        if not folder.exists():
            continue
        if not folder.is_dir():
            if folder == path:
                raise CharacterisationError(f"{option} {path} is not a folder")
            raise CharacterisationError(f"{option} {path} lies under {folder}, which is not a folder")
        if not os.access(folder, os.W_OK | os.X_OK):
            raise CharacterisationError(f"{option} {path}: {folder} cannot be written")
        return


def check_outputs(out, corner_names, runs):
    check_folder(out, "-o")
    for corner_name in corner_names:
        target = library_path(out, corner_name)
        if target.exists() and not target.is_file():
            raise CharacterisationError(f"-o {out}: {target} is not a file")
    check_folder(runs, "--runs")


def characterise(cell_names, corner_names, runs, lef_folder, workers, out=None):
    """The Liberty text of each corner and the characteriser's notes.

    Every name, input and output is checked before any deck runs; out, when given, is the folder that
    write_libraries will write."""
    # Two runs of one name would share a run folder, so a repeated name is refused before any deck is written.
    for kind, names in (("cell", cell_names), ("corner", corner_names)):
        twice = named_twice(names)
        if twice:
            raise CharacterisationError(f"{kind} {twice} is named {names.count(twice)} times")
    for cell_name in cell_names:
        try:
            read_cell(cell_name)
        except MissingDescription as error:
            raise CharacterisationError(f"{cell_name} is not a cell of the library ({error})") from None
        drive(cell_name)
    if out is not None:
        check_outputs(out, corner_names, runs)

    plan = []
    for corner_name in corner_names:
        corner = find_corner(corner_name)
        for cell_name in cell_names:
            cell = read_cell(cell_name)
            netlist = extracted_netlist(cell_name, corner_name)
            for job in jobs_for(cell, corner, netlist, runs):
                check_folder(job[3], "--runs")
                plan.append((corner, cell, job))
    areas = {cell_name: lef_area(Path(lef_folder) / f"{cell_name}.lef", cell_name) for cell_name in cell_names}
    return run_plan(plan, cell_names, corner_names, areas, workers)


def floor_notes(corner_name, cell_name, constraints):
    """One line for each pulse width that is the stimulus floor of its slew."""
    notes = []
    for result in constraints:
        for slew, value, floor in zip(CONSTRAINT_SLEWS_NS, result.values, result.floors):
            if floor:
                notes.append(f"{cell_name} at {corner_name}: the {result.pin} {PULSE_WORDS[result.edge]} pulse width "
                             f"at {slew:g} ns slew is the stimulus floor, {value:.6g} ns")
    return notes


def run_plan(plan, cell_names, corner_names, areas, workers):
    """Run (corner, cell, job) entries in a pool and return the Liberty text of each corner from their results
    and the notes on them."""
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
    jobs = {(corner.name, cell.name): [] for corner, cell, _ in plan}
    for corner, cell, job in plan:
        jobs[(corner.name, cell.name)].append(job)

    libraries = {}
    notes = []
    for corner_name in corner_names:
        corner = find_corner(corner_name)
        entries = []
        for cell_name in cell_names:
            cell = read_cell(cell_name)
            area = areas[cell_name]
            if cell.sequential:
                result = flop_entry(cell, [(job, results[(corner_name, job[0])])
                                           for job in jobs[(corner_name, cell_name)]])
                entries.append((cell, area, result, result.leakage))
                notes += floor_notes(corner_name, cell_name, result.constraints)
                continue
            arc_results = [results[(corner_name, f"{cell_name}/{arc.name}")] for arc in arcs(cell)]
            entries.append((cell, area, arc_results, results[(corner_name, f"{cell_name}/leakage")]))
        libraries[corner_name] = library_text(corner, entries)
    return libraries, notes


def write_libraries(out, libraries):
    """Write every corner to a file of its own name beside its target, then rename all into place, so that a
    failure while writing leaves every earlier file as it was."""
    out = Path(out)
    parts = {}
    try:
        out.mkdir(parents=True, exist_ok=True)
        for corner_name, text in libraries.items():
            target = library_path(out, corner_name)
            part = out / f".{target.name}.{os.getpid()}.part"
            with open(part, "x") as stream:
                parts[target] = part
                stream.write(text)
        for target, part in parts.items():
            part.replace(target)
    except OSError as error:
        for part in parts.values():
            part.unlink(missing_ok=True)
        raise CharacterisationError(f"{error.filename}: {error.strerror}") from None
    return list(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise cells with ngspice and write one Liberty file a corner")
    parser.add_argument("--cells", nargs="+", required=True, help="cells to characterise (a repeated name is refused)")
    parser.add_argument("--corners", nargs="+", required=True,
                        help="corners of signoff/baud_slice.limits.toml (a repeated name is refused)")
    parser.add_argument("--lef", default=str(REPO / "lef"), help="folder of NAME.lef, for the area")
    parser.add_argument("--runs", default=str(REPO / "build" / "char"), help="folder for the run folders")
    parser.add_argument("-o", "--out", required=True, help="folder for baud_slice_CORNER.lib")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        libraries, notes = characterise(args.cells, args.corners, Path(args.runs).resolve(), args.lef, args.jobs,
                                        args.out)
        written = write_libraries(args.out, libraries)
    except (CharacterisationError, *FAILURES) as error:
        print(f"characterise: {error}; no Liberty written", file=sys.stderr)
        return 1

    for note in notes:
        print(note)
    for target in written:
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
