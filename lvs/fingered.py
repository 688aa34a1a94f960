import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

NORMALISER = Path(__file__).resolve().parent / "normalise.py"
DECK = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
STAGES = ("extract", "normalise", "compare")
STAGE_TIMEOUT = 300

MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "Netlists don't match"
NET_ONLY = re.compile(r"NET_ONLY (enabled|mode)|Selected NET_ONLY option: true")

FALLBACK = r"(?:, fell back to the largest count legal for (?:both devices|every device))?"
DEVICE_LINE = re.compile(r"(\S+) (\S+) (\S+) w=\d+\.\d+ um: nf (\d+), finger \d+\.\d+ um \(requested (\d+) x base (\d+)" + FALLBACK + r"\)")
GROUP_LINE = re.compile(r"(\S+) (all \S+ devices): nf (\d+) \(requested (\d+) x base (\d+)" + FALLBACK + r"\)")
# the row builder's count line of each group, which may be held at a count for a written reason
ROWS_LINE = re.compile(r"(\S+) (group [A-Za-z0-9_ ]+?): nf (\d+) \(requested (\d+) x base (\d+)"
                       r"(?:, fell back to the largest count legal for every device|, held at \d+ because [^()]+)?\)")
SUMMARY_LINE = re.compile(r"(\S+) nf=(\d+)(?: \(requested (\d+)\))?: \d+(?:\.\d+)? x \d+(?:\.\d+)? um, own check clean")


class DriverError(Exception):
    pass


def verdict_of_text(text):
    if not text.strip():
        return False, "empty log"
    if MISMATCH_LINE in text:
        return False, "mismatch"
    if NET_ONLY.search(text):
        return False, "net-only run, nothing compared"
    if not any(MATCH_LINE in line for line in text.splitlines()):
        return False, "no verdict line in the log"
    return True, "match"


def verdict_of_log(path):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError:
        return False, f"no log at {path}"
    return verdict_of_text(text)


def read_fingers(path, cell):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DriverError(f"fingers file {path} cannot be read: {error}") from None

    requested = set()
    counts = []
    summaries = 0
    for number, line in enumerate(lines, 1):
        where = f"{path} line {number}"
        if device := DEVICE_LINE.fullmatch(line):
            name, label, count, request = device.group(1), device.group(2), device.group(4), device.group(5)
        elif group := GROUP_LINE.fullmatch(line) or ROWS_LINE.fullmatch(line):
            name, label, count, request = group.group(1), group.group(2), group.group(3), group.group(4)
        elif summary := SUMMARY_LINE.fullmatch(line):
            name, label, count, request = summary.group(1), None, None, summary.group(3) or summary.group(2)
            summaries += 1
        else:
            raise DriverError(f"{where} is not a line that baudgen prints: {line!r}")

        if name != cell:
            raise DriverError(f"{where} is about {name}, not {cell}")
        requested.add(int(request))
        if label is not None:
            if label in (known for known, _ in counts):
                raise DriverError(f"{where} names {label} a second time")
            counts.append((label, int(count)))

    if not counts:
        raise DriverError(f"fingers file {path} names no finger count for {cell}")
    if summaries != 1:
        raise DriverError(f"fingers file {path} has {summaries} summary lines of {cell}, not one")
    if len(requested) != 1:
        raise DriverError(f"fingers file {path} names more than one requested nf: {sorted(requested)}")
    return requested.pop(), counts


def report_line(cell, nf, outcome, counts):
    head = cell if nf is None else f"{cell} nf={nf}"
    return f"{head}: {outcome}" + "".join(f", {label} {count}" for label, count in counts)


def run_stage(name, command, run_dir, timeout=STAGE_TIMEOUT, quote=False):
    run_dir.mkdir(parents=True, exist_ok=True)
    transcript = run_dir / "stage.out"

    # run_lvs.py starts KLayout through a shell, so a time-out kills the whole
    # process group, or KLayout would outlive the driver
    with open(transcript, "w") as out:
        process = subprocess.Popen([str(part) for part in command], stdout=out, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except BaseException as error:
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            process.wait()
            if isinstance(error, subprocess.TimeoutExpired):
                raise DriverError(f"{name} stage timed out after {timeout} s") from None
            raise

    if code != 0:
        lines = transcript.read_text(errors="replace").strip().splitlines()
        if quote and lines:
            raise DriverError(f"{name} stage exit {code}, {lines[-1]}")
        raise DriverError(f"{name} stage exit {code}, see {transcript}")


def only_file(folder, pattern, exclude=None):
    found = [path for path in sorted(folder.glob(pattern)) if not (exclude and path.match(exclude))]
    return found[0] if len(found) == 1 else None


def environment():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise DriverError("PYTHON_EXE is not set")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DriverError("PDK_ROOT is not set")
    deck = Path(root) / DECK
    if not deck.is_file():
        raise DriverError(f"kit LVS deck {deck} is missing")
    return python, deck


def fingered_lvs(cell, gds, reference, run_dir, implicit_nets=None):
    python, deck = environment()
    for role, path in (("GDS", gds), ("reference", reference)):
        if not Path(path).is_file():
            raise DriverError(f"{role} {path} is missing or not a file")

    # Stage folders of an earlier run are removed first, so that an old verdict never counts.
    run_dir = Path(run_dir)
    folders = {stage: run_dir / stage for stage in STAGES}
    for folder in folders.values():
        shutil.rmtree(folder, ignore_errors=True)

    # extract
    join = ["--implicit_nets", ",".join(implicit_nets)] if implicit_nets else []
    run_stage("extract", [python, deck, "--layout", Path(gds).resolve(), "--topcell", cell, "--net_only",
                          *join, "--run_dir", folders["extract"]], folders["extract"])
    extracted = only_file(folders["extract"], "*_extracted.cir")
    if extracted is None:
        raise DriverError(f"extract stage wrote no extracted netlist in {folders['extract']}")

    # normalise
    combined = folders["normalise"] / f"{cell}.cir"
    run_stage("normalise", [python, NORMALISER, Path(reference).resolve(), cell, combined], folders["normalise"], quote=True)

    # compare
    run_stage("compare", [python, deck, "--layout_netlist", extracted, "--netlist", combined, "--topcell", cell,
                          "--no_simplify", "--run_dir", folders["compare"]], folders["compare"])
    log = only_file(folders["compare"], "*.log", exclude="lvs_run_*.log")
    if log is None:
        return False, f"no deck log in {folders['compare']}"
    return verdict_of_log(log)


def main(argv):
    parser = argparse.ArgumentParser(prog="fingered.py", description="LVS of one cell through the kit's deck, with the reference combined by lvs/normalise.py.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--reference", required=True)
    parser.add_argument("--run-dir", required=True)
    parser.add_argument("--fingers", help="what baudgen printed when it drew the GDS")
    parser.add_argument("--nf", type=int, help="the requested nf, for the report line without a fingers file")
    args = parser.parse_args(argv)

    nf, counts = args.nf, []
    try:
        if args.fingers:
            nf, counts = read_fingers(args.fingers, args.cell)
            if args.nf is not None and args.nf != nf:
                raise DriverError(f"--nf {args.nf} differs from nf {nf} requested in {args.fingers}")
        matched, reason = fingered_lvs(args.cell, args.gds, args.reference, args.run_dir)
    except DriverError as error:
        matched, reason = False, str(error)

    if matched:
        outcome = "match"
    else:
        outcome = "mismatch" if reason == "mismatch" else f"failed, {reason}"
        print(f"fingered.py: {args.cell}: {reason}, run folder {args.run_dir}", file=sys.stderr)
    print(report_line(args.cell, nf, outcome, counts))
    return 0 if matched else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
