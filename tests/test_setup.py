import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def fresh_clone(tmp_path):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, tmp_path / name)
    return tmp_path


def dry_run(folder, target):
    done = subprocess.run(["make", "-n", target], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


@pytest.mark.parametrize("target, first_step", [("run", "-m epred device"), ("test", "-m pytest")])
def test_a_fresh_clone_makes_its_venv_first(fresh_clone, target, first_step):
    lines = dry_run(fresh_clone, target)
    made = next(k for k, line in enumerate(lines) if "python3 -m venv .venv" in line)
    installed = next(k for k, line in enumerate(lines) if 'pip install -q -e ".[test]"' in line)
    assert made < installed
    if target == "run":
        step = next(k for k, line in enumerate(lines) if first_step in line)
        assert installed < step


def test_an_existing_venv_is_not_made_again(fresh_clone):
    (fresh_clone / ".venv").mkdir()
    (fresh_clone / ".venv" / ".installed").touch()
    lines = dry_run(fresh_clone, "run")
    assert not any("-m venv" in line for line in lines)


def test_make_help_names_the_targets_and_corners(fresh_clone):
    done = subprocess.run(["make", "help"], cwd=fresh_clone, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0
    for word in ("make run", "make test", "make stage", "CORNER=typ_1p20V_25C", "slow_1p08V_125C", "CELLS="):
        assert word in done.stdout


def test_the_makefile_sets_the_kit_for_every_step(fresh_clone):
    done = subprocess.run(["make", "-p", "-n", "help"], cwd=fresh_clone, capture_output=True, text=True,
                          timeout=60, env={"PATH": "/usr/bin:/bin", "PDK": "nokit"})
    assert "PDK = ihp-sg13g2" in done.stdout
