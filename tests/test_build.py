"""Tests of the Makefile's virtual environment, of .ci/run and of machine paths in the repository."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# an interpreter time that no run of make can give by accident
OLD = 978307200
RUN_SECONDS = 60

STUBS = {
    "python3": """#!/bin/sh
# python3 for the Makefile tests: -m venv DIR makes DIR/bin/python and pip links to $STUB_INTERPRETER
if [ "$1" = "-c" ]; then
    exit 0
fi
if [ "$1 $2" != "-m venv" ] || [ $# -ne 3 ]; then
    echo "python3 stub: unexpected arguments $*" >&2
    exit 1
fi
echo "venv $3" >> "$STUB_LOG"
mkdir -p "$3/bin"
ln -sfn "$STUB_INTERPRETER" "$3/bin/python"
ln -sfn "$STUB_INTERPRETER" "$3/bin/pip"
""",
    "interpreter": """#!/bin/sh
echo "python $*" >> "$STUB_LOG"
""",
    "make": """#!/bin/sh
# make for the .ci/run test: the venv target runs, any other only asks what make venv would do
case " $* " in
    *" venv "*) exec "$REAL_MAKE" "$@" ;;
esac
echo "called make $*" >> "$STUB_LOG"
"$REAL_MAKE" -n venv >> "$STUB_LOG" 2>&1
""",
    "apt-get": """#!/bin/sh
echo "apt-get $*" >> "$STUB_LOG"
exit 1
""",
    "absent": """#!/bin/sh
# stands in for a tool that .ci/run only looks for
exit 1
""",
}


def stub(name, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(STUBS[name])
    path.chmod(0o755)


@pytest.fixture
def project(tmp_path):
    """A folder with the Makefile and requirements.txt, and stubs for python3 and the venv's interpreter."""
    folder = tmp_path / "project"
    folder.mkdir()
    for name in ("Makefile", "requirements.txt"):
        shutil.copy(ROOT / name, folder / name)

    stubs = tmp_path / "stubs"
    interpreter = tmp_path / "interpreter"
    stub("python3", stubs / "python3")
    stub("interpreter", interpreter)
    os.utime(interpreter, (OLD, OLD))

    home = tmp_path / "home"
    home.mkdir()
    log = tmp_path / "calls.log"
    log.touch()
    environment = {key: value for key, value in os.environ.items() if not key.startswith(("MAKE", "MFLAGS"))}
    environment.update(PATH=f"{stubs}{os.pathsep}{os.environ['PATH']}", HOME=str(home),
                       STUB_LOG=str(log), STUB_INTERPRETER=str(interpreter))
    return folder, stubs, interpreter, log, environment


def make_venv(folder, environment):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    done = subprocess.run(["make", "venv"], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=RUN_SECONDS)
    assert done.returncode == 0, done.stdout + done.stderr
    return done


def calls(log):
    return log.read_text().splitlines()


def assert_interpreter_untouched(folder, interpreter):
    link = folder / ".venv/bin/python"
    assert link.is_symlink(), f"{link} is not the stub's link"
    assert os.readlink(link) == str(interpreter)
    assert interpreter.stat().st_mtime == OLD, "make changed the time of the interpreter behind .venv/bin/python"


# Virtual environment

def test_venv_target_leaves_interpreter_alone(project):
    folder, _, interpreter, log, environment = project
    make_venv(folder, environment)
    assert calls(log) == ["venv .venv", "python -m pip install --quiet --disable-pip-version-check --no-compile -r requirements.txt"]
    assert_interpreter_untouched(folder, interpreter)


def test_venv_target_runs_once(project):
    folder, _, interpreter, log, environment = project
    make_venv(folder, environment)
    first = calls(log)
    make_venv(folder, environment)
    assert calls(log) == first, "the second make venv ran its recipe again"
    assert_interpreter_untouched(folder, interpreter)


def test_venv_target_follows_requirements(project):
    folder, _, interpreter, log, environment = project
    make_venv(folder, environment)
    requirements = folder / "requirements.txt"
    requirements.write_text(requirements.read_text() + "\n")
    make_venv(folder, environment)
    assert calls(log).count("venv .venv") == 2, "a changed requirements.txt did not reinstall"
    assert_interpreter_untouched(folder, interpreter)


# CI

def test_ci_makes_the_venv_once(project):
    folder, stubs, interpreter, log, environment = project
    make = shutil.which("make")
    if make is None:
        pytest.fail("make is not on PATH")
    (folder / ".ci").mkdir()
    shutil.copy(ROOT / ".ci/run", folder / ".ci/run")
    stub("make", stubs / "make")
    stub("apt-get", stubs / "apt-get")
    for tool in ("git", "patch", "magic", "ngspice", "iverilog", "vvp", "signoff"):
        stub("absent", stubs / tool)
    (folder / "signoff").mkdir()
    (folder / "signoff/pending").write_text("miss:example:row\n")
    environment.update(PDK_ROOT=str(folder / "kit"), REAL_MAKE=make)

    done = subprocess.run(["bash", ".ci/run"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=RUN_SECONDS)
    assert done.returncode == 0, done.stdout + done.stderr
    made = calls(log)
    assert made.count("venv .venv") == 1, "\n".join(made)
    assert not [line for line in made if line.startswith("apt-get")], "apt-get ran with every package present"

    # each later make must find the venv up to date
    later = [index for index, line in enumerate(made) if line.startswith("called make")]
    assert [made[index] for index in later] == ["called make ", "called make check"]
    for index in later:
        assert "Nothing to be done for 'venv'" in made[index + 1], "\n".join(made)
    assert_interpreter_untouched(folder, interpreter)

    lines = done.stdout.splitlines()
    assert any(line.startswith("stage install: ") for line in lines)
    assert re.fullmatch(r"total: \d+ s on \d+ cores", lines[-3]), lines[-3]
    assert lines[-2:] == ["== signoff/pending", "miss:example:row"]


# Machine paths

def tracked_files():
    done = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        pytest.fail(f"git ls-files failed: {done.stderr.strip()}")
    names = sorted({name for name in done.stdout.split("\0") if name})
    if not names:
        pytest.fail("git lists no files")
    return names


def test_no_kit_path_in_tracked_files():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        pytest.fail("PDK_ROOT is not set, so its value cannot be looked for")
    needles = {kit.rstrip("/"), os.path.realpath(kit), "/opt/", str(ROOT)}

    # this file holds the needles
    exempt = {Path(__file__).resolve().relative_to(ROOT).as_posix()}
    found = []
    for name in tracked_files():
        path = ROOT / name
        if name in exempt or not path.is_file():
            continue
        text = path.read_bytes()
        found += [f"{name}: {needle}" for needle in sorted(needles) if needle.encode() in text]
    assert not found, "machine paths in the repository:\n" + "\n".join(found)
