import os
import subprocess
from functools import lru_cache
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]


def baudgen_path():
    path = Path(os.environ.get("BAUDGEN", REPO / "build" / "core" / "baudgen"))
    if not path.is_absolute():
        path = REPO / path
    if not (path.is_file() and os.access(path, os.X_OK)):
        pytest.fail(f"baudgen not found at {path}; build the core first or set BAUDGEN", pytrace=False)
    return path


@lru_cache(maxsize=None)
def library_cells():
    result = subprocess.run([str(baudgen_path()), "list"], capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        pytest.fail(f"baudgen list failed: {result.stderr}", pytrace=False)
    cells = result.stdout.split()
    if not cells:
        pytest.fail("baudgen list names no cells", pytrace=False)
    return tuple(cells)


# Any test with a cell argument runs once for each cell that baudgen lists, with the cell's name as its id.
def pytest_generate_tests(metafunc):
    if "cell" in metafunc.fixturenames:
        metafunc.parametrize("cell", library_cells())


@pytest.fixture(scope="session")
def baudgen():
    return baudgen_path()


@pytest.fixture(scope="session")
def run(baudgen):
    def call(*args, env=None, cwd=None):
        return subprocess.run([str(baudgen), *map(str, args)], capture_output=True, text=True,
                              env=env, cwd=cwd, timeout=120)
    return call


@pytest.fixture(scope="session")
def listed_cells():
    return list(library_cells())
