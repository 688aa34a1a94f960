import re
import shutil
import subprocess
from pathlib import Path

from char.corners import spiceinit
from char.decks import TAG

# A deck of 36 transients takes a few seconds, so this bound only stops a hung simulator.
TIMEOUT_S = 600
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


class RunError(Exception):
    pass


def run_deck(folder, deck_text, name="deck", files=None, allowed=None):
    """Run one deck in a fresh folder of its own and return the lines it printed under the tag.

    files maps the names of further files in the folder to their text. An error line that the pattern allowed
    matches, such as a measure that a search step expects to fail, does not stop the run."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit())
    for file_name, text in (files or {}).items():
        (folder / file_name).write_text(text)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)

    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise RunError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice ran longer than {TIMEOUT_S} s") from None
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)

    if result.returncode != 0:
        raise RunError(f"ngspice exited {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        if ERROR_LINE.match(line) and not (allowed and allowed.match(line)):
            raise RunError(f"ngspice printed {line.strip()!r}")
    return [line.split()[1:] for line in result.stdout.splitlines() if line.startswith(TAG + " ")]
