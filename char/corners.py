import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
LIMITS = REPO / "signoff" / "baud_slice.limits.toml"
KIT = "ihp-sg13g2"
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    hbt: str = "typ"


def read_corners(path=LIMITS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"{path}: not found") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None

    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  entry["res"], entry["cap"], entry.get("hbt", "typ")))
        except KeyError as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} has no {error.args[0]}") from None
    if not corners:
        raise CornerError(f"{path}: no [[corner]] entries")
    return corners


def find_corner(name, path=LIMITS):
    for corner in read_corners(path):
        if corner.name == name:
            return corner
    raise CornerError(f"{path}: no corner named {name}")


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise CornerError(f"{kit}: kit not found")
    return kit


def models_folder():
    return kit_root() / "libs.tech" / "ngspice" / "models"


# The same corner sections, options and order as signoff's own decks, so that both simulate one model set.
def header(corner, title):
    models = models_folder()
    lines = [
        f"* {title}",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".lib {models}/cornerHBT.lib hbt_{corner.hbt}",
        f".lib {models}/cornerDIO.lib dio_{corner.process}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    for line in lines[1:8]:
        path = Path(line.split()[1])
        if not path.is_file():
            raise CornerError(f"{path}: model file not found")
    return "\n".join(lines) + "\n"


def spiceinit(root=REPO):
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise CornerError(f"{osdi / name}: not found")
        lines.append(f"osdi {osdi / name}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    return "\n".join(lines) + "\n"
