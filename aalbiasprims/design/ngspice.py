import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from ..tech import kit_root

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def run(deck):
    """Run one deck in batch mode on one thread and return the figures it prints as name = value."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    models = kit_root() / "libs.tech/ngspice"
    with tempfile.TemporaryDirectory(prefix="aalbiasprims-") as folder:
        shutil.copy(models / ".spiceinit", Path(folder) / ".spiceinit")
        (Path(folder) / "deck.sp").write_text(deck)
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice failed:\n{output[-2000:]}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures
