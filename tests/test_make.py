import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def tree(tmp_path, *parts):
    """A copy of the Makefile and the named parts of the project, with the Python environment up to date."""
    for part in ("Makefile", "pyproject.toml", "tools/crossings.toml", *parts):
        source = ROOT / part
        target = tmp_path / part
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, target)
    installed = tmp_path / "build" / "venv" / ".installed"
    installed.parent.mkdir(parents=True)
    installed.touch()
    later = (tmp_path / "pyproject.toml").stat().st_mtime + 10
    os.utime(installed, (later, later))
    return tmp_path


def make(folder, *targets, path=None, answers=None, **variables):
    environment = dict(os.environ)
    if path:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    if answers:
        environment["STUB_ANSWERS"] = str(answers)
    given = [f"{name}={value}" for name, value in variables.items()]
    return subprocess.run(["make", "--no-print-directory", "-C", str(folder), *targets, *given],
                          capture_output=True, text=True, env=environment)


# Verdicts of make signoff

def signoff_tree(tmp_path, answers):
    """Configurations whose stand-in signoff prints the given lines and exits with the given code."""
    folder = tree(tmp_path)
    (folder / "signoff").mkdir()
    (folder / "signoff" / "arnbg.limits.toml").write_text("")
    bin_folder = tmp_path / "stub"
    bin_folder.mkdir()
    shutil.copy(CASES / "signoff_stub.sh", bin_folder / "signoff")
    answer_folder = tmp_path / "answers"
    answer_folder.mkdir()
    for name, (lines, code) in answers.items():
        (folder / "signoff" / f"{name}.toml").write_text("")
        (answer_folder / f"{name}.log").write_text("".join(f"{line}\n" for line in lines))
        (answer_folder / f"{name}.exit").write_text(f"{code}\n")
    return folder, bin_folder, answer_folder


OPEN = "SIGNOFF OPEN arnbg (not signed off): spec 25/27, 2 pending"
PASS = "SIGNOFF PASS arnbg_squarer: drawn 3/3, spec 1/1"
FAIL = "SIGNOFF FAIL arnbg (not signed off): spec 24/27"


def test_signoff_ends_with_every_configurations_verdict(tmp_path):
    folder, stub, answers = signoff_tree(tmp_path, {"arnbg": (["row", OPEN], 0),
                                                    "arnbg_squarer": (["row", PASS], 0)})
    done = make(folder, "signoff", path=stub, answers=answers)

    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[-3:] == [
        "== verdicts",
        f"signoff/arnbg.toml: {OPEN}",
        f"signoff/arnbg_squarer.toml: {PASS}",
    ]
    assert (folder / "build" / "verdicts" / "arnbg.log").read_text() == f"row\n{OPEN}\n"


@pytest.mark.parametrize("answer", [
    (["row", FAIL], 1),
    (["row", "Traceback (most recent call last):"], 0),
    (["row", OPEN], 2),
    ([], 0),
], ids=["fail", "no_verdict", "open_with_error_exit", "nothing"])
def test_signoff_fails_unless_every_verdict_is_pass_or_open(answer, tmp_path):
    folder, stub, answers = signoff_tree(tmp_path, {"arnbg": answer, "arnbg_squarer": (["row", PASS], 0)})
    done = make(folder, "signoff", path=stub, answers=answers)

    assert done.returncode != 0
    lines = done.stdout.splitlines()
    assert lines[-3] == "== verdicts"
    assert lines[-2].startswith("signoff/arnbg.toml:")
    assert lines[-1] == f"signoff/arnbg_squarer.toml: {PASS}"


# Output folders that cannot be written

def blocked(folder, *parts):
    """A file where an output folder goes, which stops even root from writing there."""
    path = folder.joinpath(*parts)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("not a folder\n")


@pytest.mark.parametrize("target, output", [("sim", "sim"), ("sweep-tc", "sweep-tc")])
def test_sim_into_an_unwritable_folder_gives_one_line(target, output, tmp_path):
    folder = tree(tmp_path, "arnbg", "tools/sim.py", "signoff/arnbg.limits.toml")
    blocked(folder, "build", output)
    done = make(folder, target, PYTHON=sys.executable)

    assert done.returncode != 0
    assert "Traceback" not in done.stderr
    # make's own lines read "make:" or, when make test runs this test, "make[1]:"
    ours = [line for line in done.stderr.splitlines() if not re.match(r"make(\[\d+\])?: ", line)]
    assert len(ours) == 1
    assert ours[0].startswith(f"sim: cannot make the run folder {folder}/build/{output}/")


@pytest.mark.parametrize("target, output", [("gds", "gds"), ("layout", "drc")])
def test_layout_into_an_unwritable_folder_gives_one_line(target, output, tmp_path):
    folder = tree(tmp_path)
    blocked(folder, "build", output)
    done = make(folder, target, PDK_ROOT=tmp_path, PYTHON_EXE="true")

    assert done.returncode != 0
    assert f"cannot write to build/{output}" in done.stderr.splitlines()
    assert "Traceback" not in done.stdout + done.stderr


def test_layout_script_into_an_unwritable_folder_gives_one_line(tmp_path):
    blocked(tmp_path, "build")
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    done = subprocess.run([python, str(ROOT / "layout" / "core.py"), "--out", str(tmp_path / "build" / "gds")],
                          capture_output=True, text=True)

    assert done.returncode == 1
    assert done.stderr.startswith(f"core.py: cannot make {tmp_path}/build/gds: ")
    assert done.stderr.count("\n") == 1


# The CI script's own checks

def ci_stubs(tmp_path, python_status):
    """ngspice, signoff and make that only record their calls, and a Python that answers with a status."""
    stub = tmp_path / "stub"
    stub.mkdir()
    calls = tmp_path / "calls"
    for tool, status in (("ngspice", 0), ("signoff", 0), ("make", 3)):
        (stub / tool).write_text(f'#!/bin/sh\necho "{tool} $*" >>{calls}\nexit {status}\n')
    (tmp_path / "python").write_text(f'#!/bin/sh\necho "python $*" >>{calls}\nexit {python_status}\n')
    for path in (*stub.iterdir(), tmp_path / "python"):
        path.chmod(0o755)
    (tmp_path / "pdk" / "ihp-sg13g2").mkdir(parents=True)
    environment = dict(os.environ, PATH=f"{stub}{os.pathsep}{os.environ['PATH']}", PDK_ROOT=str(tmp_path / "pdk"),
                       PYTHON_EXE=str(tmp_path / "python"))
    return environment, calls


def test_ci_stops_when_the_layout_python_has_no_klayout(tmp_path):
    environment, calls = ci_stubs(tmp_path, 1)
    done = subprocess.run([str(ROOT / ".ci" / "run")], capture_output=True, text=True, env=environment)

    assert done.returncode == 1
    assert f"CI: {tmp_path}/python cannot import the klayout module" in done.stdout
    assert calls.read_text().splitlines() == ["python -c import klayout.db"]


def test_ci_goes_on_to_make_test_when_klayout_imports(tmp_path):
    environment, calls = ci_stubs(tmp_path, 0)
    done = subprocess.run([str(ROOT / ".ci" / "run")], capture_output=True, text=True, env=environment)

    assert done.returncode == 3
    assert calls.read_text().splitlines() == ["python -c import klayout.db", "make test"]
