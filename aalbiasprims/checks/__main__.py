import argparse
import sys

from aalbiasprims.checks import CHECKS, READ_NETLIST, run


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aalbiasprims.checks",
                                     description="Run one layout check on GDS files.")
    parser.add_argument("name", choices=sorted(CHECKS), metavar="NAME", help=", ".join(sorted(CHECKS)))
    parser.add_argument("paths", nargs="+", metavar="FILE", help="GDS files (lef_pins also takes one LEF)")
    parser.add_argument("--netlist", help=f"SPICE netlist for one GDS, read by {', '.join(READ_NETLIST)}; "
                                          "default ../spice/CELL.spice from each GDS")
    parser.add_argument("--run-dir", help="keep the klayout_lvs runs in this folder")
    parser.add_argument("--timeout", type=float, help="klayout_lvs time limit in seconds")
    arguments = parser.parse_args(argv)

    if arguments.netlist is not None and arguments.name not in READ_NETLIST:
        parser.error(f"--netlist applies to {', '.join(READ_NETLIST)} only")
    if (arguments.run_dir is not None or arguments.timeout is not None) and arguments.name != "klayout_lvs":
        parser.error("--run-dir and --timeout apply to klayout_lvs only")
    options = {key: value for key, value in (("netlist", arguments.netlist), ("run_dir", arguments.run_dir),
                                               ("timeout", arguments.timeout)) if value is not None}

    notes = []
    failures = run(arguments.name, arguments.paths, notes=notes, **options)
    for note in notes:
        print(f"{arguments.name}: note {note}")
    for failure in failures:
        print(f"{arguments.name}: FAIL {failure}")
    if not failures:
        print(f"{arguments.name}: pass")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
