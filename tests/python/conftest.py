"""Shared pytest fixtures"""

import pytest


@pytest.fixture
def report(request, capsys):
    """Print a progress line past pytest's capture, prefixed with the test module's name."""
    prefix = request.module.__name__.removeprefix("test_").replace("_", " ")

    def write(message):
        with capsys.disabled():
            print(f"  {prefix}: {message}", flush=True)
    return write
