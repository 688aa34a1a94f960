import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path[0] = str(Path(__file__).resolve().parents[2])

from benches.dffr.bench import (CANDIDATES, CELL, CHOSEN, CLOCK_TO_Q_TARGET_PS, CORNER, HOLD_TARGET_PS,  # noqa: E402
                                KIT_LABEL, KIT_SETUP_PS, KIT_TOLERANCE, REPO, SEARCHES, SETUP_TARGET_PS, BenchError,
                                kit_agrees, kit_circuit, misses, own_circuit, run_reset, run_search, size_problems,
                                summary)
from benches.dffr.search import SearchError  # noqa: E402
from char.corners import CornerError  # noqa: E402
from char.measure import MeasureError  # noqa: E402
from char.run import RunError  # noqa: E402

FAILURES = (BenchError, CornerError, MeasureError, RunError, SearchError)
JOBS = tuple(search.name for search in SEARCHES) + ("reset",)
COLUMNS = ("setup rise", "setup fall", "hold rise", "hold fall", "clk-Q rise", "clk-Q fall", "reset-Q", "devices")


class StudyError(Exception):
    pass


def circuits(labels):
    """The kit's flip-flop, the candidates and the cell's CDL, in that order, each with its layout problems."""
    known = [KIT_LABEL, *(label for label, _ in CANDIDATES), CELL[0]]
    unknown = sorted(set(labels or ()) - set(known))
    if unknown:
        raise StudyError(f"no circuit {' '.join(unknown)}; known are {' '.join(known)}")
    found = []
    if not labels or KIT_LABEL in labels:
        found.append((kit_circuit(), []))
    for label, path in (*CANDIDATES, CELL):
        if not labels or label in labels:
            circuit = own_circuit(path, label)
            found.append((circuit, size_problems(circuit.devices)))
    return found


def run_job(circuit, name, folder, keep):
    if name == "reset":
        return run_reset(circuit, folder, keep)
    search = next(search for search in SEARCHES if search.name == name)
    return run_search(circuit, search, folder, keep)


def study(chosen, runs, workers, keep=False):
    """Every figure of every circuit, gathered in the order of the plan whatever order the runs end in."""
    plan = [(circuit, name, runs / circuit.label / name) for circuit, _ in chosen for name in JOBS]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, circuit, name, folder, keep) for circuit, name, folder in plan]
    results = {}
    for future, (circuit, name, folder) in zip(futures, plan):
        error = future.exception()
        if error is not None:
            if not isinstance(error, FAILURES):
                raise error
            raise StudyError(f"{circuit.label} {name}: {error} (run folder {folder})") from None
        results.setdefault(circuit.label, {})[name] = future.result()
    return results


def table(chosen, results):
    lines = [f"{'circuit':<16}" + "".join(f"{column:>12}" for column in COLUMNS)]
    for circuit, _ in chosen:
        outcomes = results[circuit.label]
        values = [outcomes[name].figure for name in JOBS[:4]]
        values += [outcomes["setup_rise"].clock_to_q, outcomes["setup_fall"].clock_to_q, outcomes["reset"].figure]
        lines.append(f"{circuit.name if circuit.label == KIT_LABEL else circuit.label:<16}"
                     + "".join(f"{value:>12.1f}" for value in values) + f"{len(circuit.devices):>12d}")
    return lines


def verdicts(chosen, results):
    """One line a circuit; the lines and whether the kit and the chosen candidate came out as they must."""
    lines = []
    good = True
    for circuit, problems in chosen:
        outcomes = results[circuit.label]
        if circuit.label == KIT_LABEL:
            setup = outcomes["setup_rise"].figure
            agrees = kit_agrees(setup)
            good &= agrees
            lines.append(f"kit: rising-D setup {setup:.1f} ps against {KIT_SETUP_PS:g} ps, "
                         f"{'within' if agrees else 'outside'} {100 * KIT_TOLERANCE:g} %")
            continue
        setup, hold, clock_to_q = summary(outcomes)
        missed = misses(outcomes)
        verdict = "meets the targets" if not missed else "misses " + ", ".join(
            f"{name} by {value:.1f} ps" for name, value in missed.items())
        layout = "within the layout limits" if not problems else "outside the layout limits: " + "; ".join(problems)
        lines.append(f"{circuit.label}: setup {setup:.1f} ps, hold {hold:.1f} ps, clock-to-Q {clock_to_q:.1f} ps, "
                     f"{verdict}, {layout}")
        if circuit.label in (CHOSEN, CELL[0]):
            good &= not problems
    return lines, good


def main(argv=None):
    parser = argparse.ArgumentParser(description="setup, hold, clock-to-Q and reset-to-Q of the DFFR_X1 candidates, "
                                                 "the cell's CDL and the kit's flip-flop on the schematic")
    parser.add_argument("--runs", default=str(REPO / "build" / "dffr"), help="folder for the run folders")
    parser.add_argument("--circuits", nargs="+", help=f"labels to run ({KIT_LABEL}, "
                        f"{', '.join(label for label, _ in CANDIDATES)}, {CELL[0]}); all by default")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--keep", action="store_true", help="keep the run folders of passing runs")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    start = time.monotonic()
    try:
        chosen = circuits(args.circuits)
        results = study(chosen, Path(args.runs).resolve(), args.jobs, args.keep)
    except (StudyError, *FAILURES) as error:
        print(f"dffr study: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - start

    print(f"figures in ps at {CORNER} on the schematic, 50 ps slews, 5 fF on Q")
    for line in table(chosen, results):
        print(line)
    lines, good = verdicts(chosen, results)
    for line in lines:
        print(line)
    seconds = sum(outcome.seconds for outcomes in results.values() for outcome in outcomes.values())
    print(f"targets: setup at most {SETUP_TARGET_PS:g} ps, hold at most {HOLD_TARGET_PS:g} ps, clock-to-Q at most "
          f"{CLOCK_TO_Q_TARGET_PS:g} ps; chosen {CHOSEN}")
    print(f"{len(chosen) * len(JOBS)} ngspice runs, {seconds:.1f} s of ngspice time, "
          f"{wall:.1f} s on {args.jobs} workers")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
