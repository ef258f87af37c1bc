import argparse
import sys
from pathlib import Path

import klayout.db as db

from .tech import DBU_UM

NAME = "aalbiasprims"


def merge_gds(paths, target):
    merged = db.Layout()
    merged.dbu = DBU_UM
    for path in paths:
        layout = db.Layout()
        layout.read(str(path))
        if abs(layout.dbu - DBU_UM) > 1e-12:
            raise ValueError(f"{path}: database unit {layout.dbu} um, not {DBU_UM} um")
        for cell in layout.each_cell():
            if merged.has_cell(cell.name):
                raise ValueError(f"{path}: cell {cell.name} is already in the library")
        top = layout.top_cell()
        target_cell = merged.create_cell(top.name)
        target_cell.copy_tree(top)
    merged.write(str(target))


def merge_lef(paths, target):
    header, macros = None, []
    for path in paths:
        lines = Path(path).read_text().splitlines()
        start = next((index for index, line in enumerate(lines) if line.startswith("MACRO ")), None)
        end = next((index for index, line in enumerate(lines) if line.startswith("END LIBRARY")), None)
        if start is None or end is None:
            raise ValueError(f"{path}: no MACRO or no END LIBRARY")
        if header is None:
            header = [line for line in lines[1:start]]
        macros.append("\n".join(lines[start:end]).rstrip())
    text = [f"# {NAME}: merged by aalbiasprims.library"] + header + ["\n\n".join(macros), "", "END LIBRARY", ""]
    Path(target).write_text("\n".join(text))


def merge_spice(paths, target):
    parts = [f"* {NAME}: merged by aalbiasprims.library"]
    for path in paths:
        lines = Path(path).read_text().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise ValueError(f"{path}: no subcircuit")
        parts += [line for line in lines if not line.startswith("*")]
    Path(target).write_text("\n".join(parts) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aalbiasprims.library")
    parser.add_argument("--build", default="build")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    build = Path(args.build)
    merge_gds([build / "gds" / f"{cell}.gds" for cell in args.cells], build / f"{NAME}.gds")
    merge_lef([build / "lef" / f"{cell}.lef" for cell in args.cells], build / f"{NAME}.lef")
    merge_spice([build / "spice" / f"{cell}.spice" for cell in args.cells], build / f"{NAME}.spice")
    print(f"{len(args.cells)} cells merged into {build}/{NAME}.gds, .lef and .spice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
