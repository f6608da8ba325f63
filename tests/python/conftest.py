"""Shared pytest fixtures"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]


@pytest.fixture
def report(request, capsys):
    """Print a progress line past pytest's capture, prefixed with the test module's name."""
    prefix = request.module.__name__.removeprefix("test_").replace("_", " ")

    def write(message):
        with capsys.disabled():
            print(f"  {prefix}: {message}", flush=True)
    return write


@pytest.fixture
def run_post(tmp_path):
    """Return a runner that lays stand-in files into a fresh run folder and runs a bench post there.

    files maps each file name in the run folder to a case file (a Path) or to its text; log is the
    same for run.log alone. The post runs from the project's root with SIGNOFF_DIR set to the run
    folder, unless environment is given, and the runner returns the finished process.
    """
    folder = tmp_path / "run"
    folder.mkdir()

    def run(post, log=None, files=None, arguments=(), environment=None):
        # Lay out the run folder
        contents = dict(files or {})
        if log is not None:
            contents["run.log"] = log
        for name, content in contents.items():
            text = content.read_text() if isinstance(content, Path) else content
            (folder / name).write_text(text)

        # Run the post as signoff would
        if environment is None:
            environment = os.environ | {"SIGNOFF_DIR": str(folder)}
        return subprocess.run([sys.executable, str(ROOT / "benches" / post), *map(str, arguments)],
                              cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)

    run.folder = folder
    run.bare_environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    return run
