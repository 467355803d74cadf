import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice -b, and fails when ngspice is missing")


# fail in the call phase, never skip, when ngspice is missing
def pytest_runtest_call(item):
    if item.get_closest_marker("ngspice") and shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so this check cannot run")


@pytest.fixture
def ngspice():
    def run(deck, folder, rawfile=None, ascii=False):
        executable = shutil.which("ngspice")
        if executable is None:
            pytest.fail("ngspice is not on PATH, so this check cannot run")
        command = [executable, "-b"]
        if rawfile is not None:
            command += ["-r", str(rawfile)]
        command.append(str(deck))
        environment = dict(os.environ)
        environment.pop("SPICE_ASCIIRAWFILE", None)
        if ascii:
            environment["SPICE_ASCIIRAWFILE"] = "1"
        result = subprocess.run(
            command, cwd=folder, env=environment, capture_output=True, text=True, timeout=120
        )
        assert result.returncode == 0, result.stdout + result.stderr
        return result

    return run
