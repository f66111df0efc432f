# ==============================================================================
# spicerun.py : run a test deck in ngspice and read its figures
# ==============================================================================
import shutil
import subprocess

import pytest


def pwl(points):
    """Time-value pairs as the body of an ngspice pwl source."""
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def figures_of(deck, path, names):
    """Write deck to path, run ngspice on it, return the named figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, capture_output=True,
                            text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and name.strip() in names:
            figures[name.strip()] = float(value)
    return figures, result.stdout
