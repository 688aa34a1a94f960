import os
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]


@pytest.fixture(scope="session")
def baudgen():
    path = Path(os.environ.get("BAUDGEN", REPO / "build" / "core" / "baudgen"))
    if not path.is_absolute():
        path = REPO / path
    if not (path.is_file() and os.access(path, os.X_OK)):
        pytest.fail(f"baudgen not found at {path}; build the core first or set BAUDGEN")
    return path


@pytest.fixture(scope="session")
def run(baudgen):
    def call(*args, env=None, cwd=None):
        return subprocess.run([str(baudgen), *map(str, args)], capture_output=True, text=True,
                              env=env, cwd=cwd, timeout=120)
    return call


@pytest.fixture(scope="session")
def listed_cells(run):
    result = run("list")
    assert result.returncode == 0, result.stderr
    return result.stdout.split()
