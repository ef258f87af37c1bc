import os
import re
import shutil
import sys
from pathlib import Path

# stands in for ngspice -b DECK: copies CASES/STEM.txt to the deck's wrdata file and exits with CASES/STEM.exit

deck = Path(sys.argv[-1])
cases = Path(os.environ["STARTUP_CASES"])
target = re.search(r"^wrdata (\S+)", deck.read_text(), re.MULTILINE).group(1)
waveform = cases / f"{deck.stem}.txt"
if waveform.exists():
    shutil.copy(waveform, target)
code = cases / f"{deck.stem}.exit"
sys.exit(int(code.read_text()) if code.exists() else 0)
