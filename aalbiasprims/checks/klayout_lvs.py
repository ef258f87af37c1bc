import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from aalbiasprims.checks.layout import CheckError, read_gds, top_cell
from aalbiasprims.checks.netlist import MOS_MODELS, RESISTOR_MODELS, is_mos_line, is_resistor_line, netlist_path
from aalbiasprims.tech import kit_root

TIMEOUT = 600
MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"
ERROR_WORDS = ("ERROR", "Error")
COLOUR = re.compile(r"\x1b\[[0-9;]*m")


def cdl_text(spice):
    """The netlist as the kit's deck reads it: MOS as M lines, poly resistors as R lines, and no
    dummy shorted on all its pins.

    The deck takes an X line as a call of a missing subcircuit, and its extraction drops a device
    whose pins are all one net, so such a device can't be matched. A resistor keeps its whole
    name behind the R, so the deck's reports name it as the SPICE view does.
    """
    lines = []
    for number, line in enumerate(spice.splitlines(), 1):
        words = line.split()
        if words and words[0][0] in "Xx" and is_mos_line(words):
            if len(words) < 6 or words[5].lower() not in MOS_MODELS:
                raise CheckError(f"line {number} is not a MOS line of four nets and a model: {line.strip()}")
            if len(set(words[1:5])) == 1:
                continue
            line = "M" + line.lstrip()[1:]
        elif words and words[0][0] in "Xx" and is_resistor_line(words):
            if len(words) < 5 or words[4].lower() not in RESISTOR_MODELS:
                raise CheckError(f"line {number} is not a resistor line of three nets and a model: {line.strip()}")
            if len(set(words[1:4])) == 1:
                continue
            line = "R" + line.lstrip()
        lines.append(line)
    return "\n".join(lines) + "\n"


def script():
    try:
        path = kit_root() / "libs.tech/klayout/tech/lvs/run_lvs.py"
    except RuntimeError as error:
        raise CheckError(str(error)) from None
    if not path.is_file():
        raise CheckError(f"{path} not found")
    return path


def mismatches(report, limit=5):
    database = db.LayoutVsSchematic()
    try:
        database.read(str(report))
    except RuntimeError:
        return []
    found = []
    for pair in database.xref().each_circuit_pair():
        if pair.first() is None or pair.second() is None:
            name = (pair.first() or pair.second()).name
            side = "schematic" if pair.first() is None else "layout"
            found.append(f"circuit {name} is only in the {side}")
            continue
        for kind, items in (("device", database.xref().each_device_pair(pair)),
                            ("net", database.xref().each_net_pair(pair)),
                            ("pin", database.xref().each_pin_pair(pair))):
            for item in items:
                if item.status() != db.NetlistCrossReference.Match:
                    names = [side.expanded_name() if side else "-" for side in (item.first(), item.second())]
                    found.append(f"{kind} {names[0]} (layout) / {names[1]} (schematic)")
    return found[:limit]


def error_line(*texts):
    """The first line that reads as an error, else the last line of the first text with any."""
    for text in texts:
        for line in text.splitlines():
            if any(word in line for word in ERROR_WORDS):
                return COLOUR.sub("", line).strip()
    for text in texts:
        if text.strip():
            return COLOUR.sub("", text.strip().splitlines()[-1]).strip()
    return "no output"


def run_lvs(gds, netlist, run_dir, timeout, kept=True):
    """Messages of one kit LVS run in run_dir, which names its log only where the folder is kept."""
    gds = Path(gds)
    # the kit's script takes its run_dir relative to the folder it runs in, which is run_dir itself
    run_dir = Path(run_dir).resolve()
    stem = gds.name.split(".")[0]
    log = run_dir / f"{stem}.log"
    where = f"log {log}" if kept else "give --run-dir to keep the log"
    layout = read_gds(gds)
    cell = top_cell(layout)
    if cell.name != gds.stem:
        raise CheckError(f"top cell {cell.name} does not match the file name")
    if not Path(netlist).is_file():
        raise CheckError(f"netlist {netlist} not found")
    # the deck flattens the layout and takes every label as a top-level port, so a copy without
    # the labels of the cells below the top is checked
    if cell.child_cells():
        for child in layout.each_cell():
            if child.cell_index() == cell.cell_index():
                continue
            for layer in layout.layer_indexes():
                shapes = child.shapes(layer)
                for text in list(shapes.each(db.Shapes.STexts)):
                    shapes.erase(text)
        gds = run_dir / gds.name
        layout.write(str(gds))
    cdl = run_dir / f"{gds.stem}.cdl"
    cdl.write_text(cdl_text(Path(netlist).read_text(errors="replace")))
    if shutil.which("klayout") is None:
        raise CheckError("klayout is not on PATH")

    # a verdict left by an earlier run must never be read as this one's
    report = run_dir / f"{stem}.lvsdb"
    for stale in (log, report, run_dir / f"{stem}_extracted.cir"):
        stale.unlink(missing_ok=True)

    command = [os.environ.get("PYTHON_EXE") or sys.executable, str(script()), f"--layout={gds.resolve()}",
               f"--netlist={cdl.resolve()}", f"--topcell={cell.name}", f"--run_dir={run_dir}"]
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   cwd=run_dir, start_new_session=True)
    except OSError as error:
        raise CheckError(f"LVS did not start ({error})") from None
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        # run_lvs.py starts klayout through a shell, so the whole process group goes
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise CheckError(f"LVS timed out after {timeout} s ({where})") from None

    # run_lvs.py exits 0 on a mismatch too, so the verdict is taken from the log of the rule deck
    text = log.read_text(errors="replace") if log.is_file() else ""
    if process.returncode != 0:
        raise CheckError(f"LVS exited with {process.returncode} ({error_line(output or '', text)}), {where}")
    if MATCH in text and MISMATCH not in text:
        return []
    if MISMATCH not in text:
        raise CheckError(f"LVS gave no verdict, {where}")
    details = mismatches(report)
    return [f"netlists don't match ({'; '.join(details) or 'see the log'}), {where}"]


def check(paths, netlist=None, run_dir=None, timeout=TIMEOUT):
    paths = [str(path) for path in paths]
    if not paths:
        return ["no GDS file given"]
    if netlist is not None and len(paths) > 1:
        return ["give one GDS with an explicit netlist"]
    failures = []
    for gds in paths:
        directory = Path(run_dir) / Path(gds).stem if run_dir else Path(tempfile.mkdtemp(prefix="klayout_lvs_"))
        directory.mkdir(parents=True, exist_ok=True)
        try:
            found = run_lvs(gds, netlist or netlist_path(gds), directory, timeout, kept=bool(run_dir))
        except CheckError as error:
            found = [str(error)]
        finally:
            if not run_dir:
                shutil.rmtree(directory, ignore_errors=True)
        failures += [f"{gds}: {message}" for message in found]
    return failures
