import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
REQUIREMENTS = [line.split("#")[0].strip() for line in (ROOT / "requirements.txt").read_text().splitlines()]
REQUIREMENTS = [line for line in REQUIREMENTS if line]
NAMES = {re.split(r"[=<>!~\[ ]", line)[0] for line in REQUIREMENTS}
STAMP = "build/requirements.stamp"


# SCRATCH PROJECT AND FRESH VENVS
# Only the Makefile and requirements.txt are copied, so no step past the
# install can run by mistake.

@pytest.fixture
def project(tmp_path):
    folder = tmp_path / "project"
    folder.mkdir()
    for name in ("Makefile", "requirements.txt"):
        shutil.copy(ROOT / name, folder / name)
    return folder


def venv_without_pip(path):
    subprocess.run([sys.executable, "-m", "venv", str(path), "--without-pip"], check=True, capture_output=True)
    return path / "bin"


def make(folder, *arguments, path=None, **extra):
    environment = {key: value for key, value in os.environ.items() if key != "PYTHON"}
    environment.pop("VIRTUAL_ENV", None)
    if path is not None:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    environment.update(extra)
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True)


def missing_package(python, module, folder=ROOT):
    # run as make runs it, since a package's own __init__ may import nothing
    probe = subprocess.run([str(python), "-m", module, "--help"], cwd=folder, capture_output=True, text=True)
    found = re.search(r"No module named '?([\w.]+)", probe.stderr)
    return found.group(1).split(".")[0] if found else None


@pytest.mark.parametrize("imports, missing", [("", None), ("import absent_package.part", "absent_package")],
                         ids=["nothing_missing", "missing_in_a_module"])
def test_the_probe_runs_a_package_as_make_does(tmp_path, imports, missing):
    package = tmp_path / "scratch"
    package.mkdir()
    # the package's own __init__ imports nothing, as that of the characteriser
    (package / "__init__.py").write_text("")
    (package / "__main__.py").write_text("from . import deep\n")
    (package / "deep.py").write_text(imports + "\n")
    assert missing_package(sys.executable, "scratch", tmp_path) == missing


# ORDER OF THE STEPS

@pytest.mark.parametrize("target", ["all", "check"])
def test_install_comes_before_the_first_step_that_needs_a_package(project, tmp_path, target):
    bin_folder = venv_without_pip(tmp_path / "venv")
    listing = make(project, "-n", target, path=bin_folder)
    assert listing.returncode == 0, listing.stderr
    lines = listing.stdout.splitlines()

    install = [index for index, line in enumerate(lines) if "-m pip install" in line]
    assert install, listing.stdout
    needing = []
    for index, line in enumerate(lines):
        step = re.search(r"python3 -m ([\w.]+)", line)
        if step and step.group(1) != "pip":
            wanted = missing_package(bin_folder / "python", step.group(1))
            if wanted in NAMES:
                needing.append(index)
    assert needing, "no step of make needs a package of requirements.txt"
    assert install[0] < needing[0]


# FAILURES NAME THE PACKAGE
# The test's own pip, with an empty target in place of a fresh venv and no
# index, finds none of the packages installed and can't fetch them.

def test_missing_pip_stops_and_names_every_package(project, tmp_path):
    bin_folder = venv_without_pip(tmp_path / "venv")
    result = make(project, STAMP, path=bin_folder)
    assert result.returncode != 0
    assert "has no pip" in result.stderr
    for package in REQUIREMENTS:
        assert package in result.stderr
    assert not (project / STAMP).exists()


def test_refused_install_names_the_package(project, tmp_path):
    result = make(project, STAMP, PYTHON=sys.executable, PIP_NO_INDEX="1", PIP_TARGET=str(tmp_path / "target"))
    assert result.returncode != 0
    assert f"pip refused {REQUIREMENTS[0]}" in result.stderr
    assert not (project / STAMP).exists()


def test_garbled_requirement_is_refused(project, tmp_path):
    (project / "requirements.txt").write_text("numpy=!2.4.6\n")
    result = make(project, STAMP, PYTHON=sys.executable, PIP_NO_INDEX="1", PIP_TARGET=str(tmp_path / "target"))
    assert result.returncode != 0
    assert "pip refused numpy=!2.4.6" in result.stderr
    assert not (project / STAMP).exists()


def test_missing_requirements_file_stops(project):
    (project / "requirements.txt").unlink()
    result = make(project, STAMP, PYTHON=sys.executable)
    assert result.returncode != 0
    assert not (project / STAMP).exists()


# ONCE, AND AGAIN WHEN THE LIST CHANGES
# A stand-in interpreter answers make's pip calls and records them, so that
# the case counts the installs without paying for pip itself.

def recording_python(folder):
    script, calls = folder / "python", folder / "calls.txt"
    script.write_text(f'#!/bin/sh\necho "$*" >> "{calls}"\n')
    script.chmod(0o755)
    calls.write_text("")
    return script, calls


def installs(calls):
    return [line for line in calls.read_text().splitlines() if line.startswith("-m pip install")]


def test_install_runs_once_and_again_after_a_change(project, tmp_path):
    python, calls = recording_python(tmp_path)
    every = [f"-m pip install -q {package}" for package in REQUIREMENTS]
    first = make(project, STAMP, PYTHON=str(python))
    assert first.returncode == 0, first.stderr
    said = [line for line in first.stdout.splitlines() if line.startswith("make: installing")]
    assert said == [f"make: installing {' '.join(REQUIREMENTS)} from requirements.txt with {python}"]
    assert installs(calls) == every
    assert (project / STAMP).exists()

    second = make(project, STAMP, PYTHON=str(python))
    assert second.returncode == 0
    assert "installing" not in second.stdout
    assert installs(calls) == every

    stamp_time = (project / STAMP).stat().st_mtime
    os.utime(project / "requirements.txt", (stamp_time + 10, stamp_time + 10))
    third = make(project, STAMP, PYTHON=str(python))
    assert third.returncode == 0
    assert "make: installing" in third.stdout
    assert installs(calls) == every + every
