import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run(script, *arguments, environment=None):
    """A post script run as signoff runs it, with SIGNOFF_DIR only where the test sets it."""
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    env.update(environment or {})
    return subprocess.run([sys.executable, str(script), *map(str, arguments)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def printed(result):
    assert result.returncode == 0, result.stderr
    pairs = []
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        pairs.append((name, float(value)))
    return pairs
