import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest
from numpy._core import _multiarray_umath as umath

from gomsa import arithmetic

ROOT = Path(__file__).parents[1]
MISSING_SPEC = "tests/cases/no_such_spec.toml"
DISPATCHED = """
from numpy._core import _multiarray_umath as umath
print(" ".join(name for name in umath.__cpu_dispatch__ if umath.__cpu_features__.get(name)) or "none")
"""


def _clean():
    """This process's environment without any pinned name."""
    return {name: value for name, value in os.environ.items() if name not in arithmetic.PINNED}


def _size_start(environment):
    """The arithmetic line that `gomsa size` prints before it reads its specification, which here is missing."""
    result = subprocess.run([sys.executable, "-m", "gomsa", "size", MISSING_SPEC], cwd=ROOT, capture_output=True,
                            text=True, env=environment)
    assert result.returncode == 1, result.stderr
    assert "no_such_spec.toml" in result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("arithmetic: ")]
    assert len(lines) == 1, result.stdout
    return lines[0]


def test_the_disabled_groups_are_what_the_installed_numpy_dispatches():
    assert numpy.__version__ == "2.4.6"
    assert tuple(umath.__cpu_dispatch__) == arithmetic.NUMPY_DISPATCH


def test_every_name_is_pinned_in_an_empty_environment():
    assert arithmetic.missing({}) == arithmetic.PINNED


@pytest.mark.parametrize("name", ["OPENBLAS_CORETYPE", "GLIBC_TUNABLES"])
def test_a_name_that_the_environment_sets_is_left_as_it_is(name):
    new = arithmetic.missing({name: "set"})
    assert name not in new and len(new) == len(arithmetic.PINNED) - 1


def test_a_command_runs_on_the_pinned_arithmetic():
    line = _size_start(_clean())
    assert "dispatched none" in line
    assert "OpenBLAS numpy Nehalem, scipy Nehalem, 1 thread" in line
    assert "GLIBC_TUNABLES glibc.cpu.hwcaps=-AVX,-AVX2,-FMA,-FMA4" in line


def test_a_command_keeps_what_the_environment_sets():
    # the second machine of the issue that pinned the arithmetic: numpy's own choice and another OpenBLAS core
    environment = dict(_clean(), NPY_DISABLE_CPU_FEATURES="", OPENBLAS_CORETYPE="Sandybridge")
    line = _size_start(environment)
    asked = subprocess.run([sys.executable, "-c", DISPATCHED], capture_output=True, text=True, env=environment)
    assert asked.returncode == 0, asked.stderr
    assert f"dispatched {asked.stdout.strip()};" in line
    assert "OpenBLAS numpy Sandybridge, scipy Sandybridge" in line


def test_pinning_after_numpy_is_imported_fails():
    result = subprocess.run([sys.executable, "-c", "import numpy\nfrom gomsa import arithmetic\narithmetic.pin([])"],
                            cwd=ROOT, capture_output=True, text=True, env=dict(_clean(), PYTHONPATH=str(ROOT)))
    assert result.returncode != 0
    assert "numpy was imported before the arithmetic was pinned" in result.stderr


def test_the_runner_without_a_command_fails():
    result = subprocess.run([sys.executable, "-m", "gomsa.arithmetic"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage" in result.stderr


def test_the_runner_passes_the_pinned_names_to_its_command():
    result = subprocess.run([sys.executable, "-m", "gomsa.arithmetic", "env"], cwd=ROOT, capture_output=True,
                            text=True, env=_clean())
    assert result.returncode == 0, result.stderr
    given = dict(line.split("=", 1) for line in result.stdout.splitlines() if "=" in line)
    assert {name: given.get(name) for name in arithmetic.PINNED} == arithmetic.PINNED


def test_a_missing_openblas_copy_fails(monkeypatch):
    monkeypatch.setattr("glob.glob", lambda pattern: [])
    with pytest.raises(RuntimeError, match="OpenBLAS not found"):
        arithmetic.report()
