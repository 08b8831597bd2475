import os
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def run_post(script, folder):
    """Run a bench's post script on the files in folder, as signoff does.

    Returns the finished process and the figures it printed, {name: [values in order]}."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(BENCHES / script)], env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures.setdefault(name, []).append(float(value))
    return result, figures


def run_post_last(script, folder):
    """As run_post, with the last value printed under each name."""
    result, figures = run_post(script, folder)
    return result, {name: values[-1] for name, values in figures.items()}
