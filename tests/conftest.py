import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

for folder in (ROOT, CASES):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


class PostRun:
    def __init__(self, completed):
        self.returncode = completed.returncode
        self.stdout = completed.stdout
        self.stderr = completed.stderr
        self.figures = {}
        for line in completed.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                self.figures[match.group(1)] = float(match.group(2))


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def run_module():
    def run(module, *arguments, env=None):
        completed = subprocess.run(
            [sys.executable, "-m", module, *map(str, arguments)],
            cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
        return PostRun(completed)
    return run


@pytest.fixture
def run_post(run_module):
    def run(*arguments, env=None):
        return run_module("wattsense.post", *arguments, env=env)
    return run
