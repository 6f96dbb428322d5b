import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

FIGURE = re.compile(r"^(\S+) = (\S+)$")


def run_measure(module, *arguments):
    # a sign-off run's folder must not leak in from the shell that runs the tests
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, "-m", module, *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )
    return result.returncode, parse_figures(result.stdout), result.stderr


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        assert match, f"unexpected output line {line!r}"
        figures[match[1]] = float(match[2])
    return figures
