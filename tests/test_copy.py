# ----------------------------------------------------------------------------
# test_copy.py  a copied project builds into itself
# ----------------------------------------------------------------------------
import hashlib
import shutil
import subprocess
from pathlib import Path

import pytest

from rhbd import ROOT

CELL  = "rhbd_inv_x1"
VENV  = ROOT / "build" / "venv"
PARTS = ("Makefile", "pyproject.toml", "rhbd", "rules", "signoff", f"cells/{CELL}")


def digests(folder):
    """{path: sha256} of every file below folder, the venv left out."""
    found = {}
    for path in sorted(Path(folder).rglob("*")):
        if path.is_file() and not path.is_symlink() and VENV not in path.parents:
            found[str(path.relative_to(folder))] = hashlib.sha256(path.read_bytes()).hexdigest()
    return found


@pytest.fixture
def copy(tmp_path):
    """A small project tree with the original's build/venv, copied as cp -a copies it."""
    if not (VENV / "bin" / "python").exists():
        pytest.fail(f"{VENV} is missing: run make venv first")
    target = tmp_path / "copy"
    for part in PARTS:
        (target / part).parent.mkdir(parents=True, exist_ok=True)
        subprocess.run(["cp", "-a", str(ROOT / part), str(target / part)], check=True)
    for cache in target.rglob("__pycache__"):
        shutil.rmtree(cache)
    (target / "build").mkdir()
    subprocess.run(["cp", "-a", str(VENV), str(target / "build" / "venv")], check=True)
    return target


def make(folder, *targets):
    return subprocess.run(["make", "--no-print-directory", "-C", str(folder), *targets, f"CELLS={CELL}"],
                          capture_output=True, text=True, timeout=300)


def test_copy_imports_and_builds_into_itself(copy):
    before = digests(ROOT / "build")
    run = subprocess.run(["build/venv/bin/python", "-c", "import rhbd; print(rhbd.ROOT)"], cwd=copy,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert Path(run.stdout.strip()) == copy

    run = make(copy, "cells")
    assert run.returncode == 0, run.stdout + run.stderr
    for folder, suffix in (("gds", "gds"), ("lef", "lef"), ("cells", "json")):
        assert (copy / "build" / folder / f"{CELL}.{suffix}").stat().st_size > 0
    assert digests(ROOT / "build") == before


def test_missing_python_fails_clearly(copy):
    (copy / "build" / "venv" / "bin" / "python").unlink()
    run = make(copy, "cells")
    assert run.returncode != 0
    assert "build/venv/bin/python is missing" in run.stderr
    assert not (copy / "build" / "gds").exists()


def test_venv_without_klayout_fails_clearly(copy):
    packages = next((copy / "build" / "venv" / "lib").glob("python3*/site-packages"))
    shutil.rmtree(packages / "klayout")
    run = make(copy, "cells")
    assert run.returncode != 0
    assert "has no klayout.db" in run.stderr and "remove build/venv" in run.stderr
    assert not (copy / "build" / "gds").exists()


def test_installed_rhbd_in_venv_fails_clearly(copy):
    # Stands for a venv made by an earlier editable install of the original tree
    packages = next((copy / "build" / "venv" / "lib").glob("python3*/site-packages"))
    record = packages / "rhbd-0.1.0.dist-info"
    record.mkdir()
    (record / "METADATA").write_text("Metadata-Version: 2.1\nName: rhbd\nVersion: 0.1.0\n")
    (record / "direct_url.json").write_text('{"url": "file:///elsewhere/rhbd", "dir_info": {"editable": true}}')
    run = make(copy, "cells")
    assert run.returncode != 0
    assert "installed rhbd package (from file:///elsewhere/rhbd)" in run.stderr
    assert not (copy / "build" / "gds").exists()
