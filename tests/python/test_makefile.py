"""Makefile package install"""

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "make"
INSTALL = "-m pip install -q -r requirements.txt"


class Project:
    """A copy of the Makefile with stand-in designs, python, cargo and babka, which log every call"""

    def __init__(self, folder):
        self.root = folder / "project"
        self.tools = folder / "tools"
        self.log = folder / "calls.log"

        # Copy the Makefile and what its rules name
        (self.root / "designs" / "primitives").mkdir(parents=True)
        (self.root / "designs" / "blocks").mkdir()
        (self.root / "crates").mkdir()
        for name in ["Makefile", "requirements.txt", "Cargo.toml", "Cargo.lock"]:
            shutil.copy(ROOT / name, self.root / name)
        for design in sorted((CASES / "designs").glob("*.toml")):
            shutil.copy(design, self.root / "designs" / "primitives" / design.name)
        for design in sorted((CASES / "blocks").glob("*.toml")):
            shutil.copy(design, self.root / "designs" / "blocks" / design.name)

        # Place the stand-ins, babka newer than its sources so that make does not rebuild it
        hour_ago = time.time() - 3600
        for name in ["Cargo.toml", "Cargo.lock"]:
            os.utime(self.root / name, (hour_ago, hour_ago))
        self.tools.mkdir()
        for name in ["python", "cargo"]:
            shutil.copy(CASES / "standin", self.tools / name)
        (self.root / "target" / "release").mkdir(parents=True)
        shutil.copy(CASES / "standin", self.root / "target" / "release" / "babka")
        self.log.write_text("")

    def make(self, *targets, dry_run=False):
        """Run make in the copy; the outer make's flags are dropped so that they cannot reach it"""
        environment = {name: value for name, value in os.environ.items()
                       if not name.startswith("MAKE") and name != "MFLAGS"}
        environment["STANDIN_LOG"] = str(self.log)
        command = ["make", "--no-print-directory", *(["-n"] if dry_run else []),
                   f"PYTHON={self.tools / 'python'}", f"CARGO={self.tools / 'cargo'}", *targets]
        result = subprocess.run(command, cwd=self.root, env=environment, capture_output=True,
                                text=True, timeout=60)
        assert result.returncode == 0, f"make {' '.join(targets)}: {result.stdout}{result.stderr}"
        return result.stdout

    def python_calls(self):
        """Arguments of every stand-in python call so far"""
        return [line.removeprefix("python ") for line in self.log.read_text().splitlines()
                if line.startswith("python ")]


@pytest.fixture
def project(tmp_path):
    return Project(tmp_path)


def test_default_target_installs_once(project, report):
    report("make in a fresh copy")
    project.make()
    calls = project.python_calls()
    report(f"python called with: {calls}")
    assert calls == [INSTALL]
    assert "babka build designs/primitives/ring_standin.toml --out build/primitives" in \
        project.log.read_text(), "make built no view"

    report("make again, with the packages installed")
    project.make()
    assert project.python_calls() == [INSTALL], "the packages were installed twice"

    report("make after requirements.txt changed")
    stamp = project.root / "build" / "requirements.stamp"
    later = stamp.stat().st_mtime + 10
    os.utime(project.root / "requirements.txt", (later, later))
    project.make()
    assert project.python_calls() == [INSTALL, INSTALL], "a changed requirements.txt was not installed"


@pytest.mark.parametrize("target, arguments", [
    ("pytest", ["-m pytest -q tests/python"]),
    ("reference", ["python/reference.py --all designs/primitives build/primitives",
                   "python/reference.py --all designs/blocks build/primitives"]),
    ("centroid", ["python/centroid.py --all designs/primitives build/primitives"]),
])
def test_python_target_installs_first(project, report, target, arguments):
    report(f"make {target} in a fresh copy")
    project.make(target)
    calls = project.python_calls()
    report(f"python called with: {calls}")
    assert calls == [INSTALL, *arguments]


def phony_targets():
    """Every target the Makefile lists as phony"""
    text = (ROOT / "Makefile").read_text()
    found = re.search(r"^\.PHONY:(.*)$", text, re.MULTILINE)
    assert found, "the Makefile lists no phony targets"
    return found.group(1).split()


def test_every_target_installs_before_python_or_signoff(project, report):
    python = str(project.tools / "python")
    targets = phony_targets()
    assert {"all", "check", "pytest", "reference", "centroid", "signoff"} <= set(targets)
    runners = 0
    faults = []
    for target in targets:
        lines = project.make(target, dry_run=True).splitlines()

        # Find the lines that run Python, directly or through the sign-off's bench posts
        installs = [index for index, line in enumerate(lines) if line == f"{python} {INSTALL}"]
        users = [index for index, line in enumerate(lines)
                 if (python in line or "signoff run" in line) and index not in installs]
        report(f"make -n {target}: {len(installs)} install, {len(users)} lines that run Python")
        if target == "all" and not installs:
            faults.append("make (the default target) does not install the packages")
        if not users:
            continue
        runners += 1
        if len(installs) != 1:
            faults.append(f"make {target} installs {len(installs)} times")
        elif installs[0] > users[0]:
            faults.append(f"make {target} runs Python before the install")
    assert not faults, "\n".join(faults)
    assert runners >= 5, f"only {runners} targets run Python"
