# ==============================================================================
# conftest.py  shared paths and runners for the package tests
# ==============================================================================

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load_bench(name):
    """A command bench script of benches/, loaded as a module."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench",
                                                  ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def run_module():
    """Run `python3 -m MODULE ARGS...` from the project root."""
    def run(module, *arguments, environment=None):
        env = dict(os.environ)
        env.pop("SIGNOFF_DIR", None)
        env.update(environment or {})
        return subprocess.run([sys.executable, "-m", module, *arguments],
                              cwd=ROOT, env=env, capture_output=True,
                              text=True)
    return run


@pytest.fixture
def run_ngspice(tmp_path):
    """Run a deck of tests/cases in a temporary folder and return it.

    A missing ngspice or a failed run fails the test, it is never skipped.
    """
    def run(deck):
        executable = shutil.which("ngspice")
        assert executable, "ngspice is not on PATH"
        result = subprocess.run([executable, "-b", str(CASES / deck)],
                                cwd=tmp_path, capture_output=True, text=True)
        log = result.stdout + result.stderr
        assert result.returncode == 0, log
        assert "error" not in log.lower(), log
        return tmp_path
    return run
