import argparse
import sys

from aalbiasprims.checks import CHECKS, run


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aalbiasprims.checks",
                                     description="Run one layout check on GDS files.")
    parser.add_argument("name", choices=sorted(CHECKS), metavar="NAME", help=", ".join(sorted(CHECKS)))
    parser.add_argument("paths", nargs="+", metavar="FILE", help="GDS files (lef_pins also takes one LEF)")
    parser.add_argument("--netlist", help="SPICE netlist for klayout_lvs, default ../spice/CELL.spice")
    parser.add_argument("--run-dir", help="keep the klayout_lvs runs in this folder")
    parser.add_argument("--timeout", type=float, help="klayout_lvs time limit in seconds")
    arguments = parser.parse_args(argv)

    options = {key: value for key, value in (("netlist", arguments.netlist), ("run_dir", arguments.run_dir),
                                               ("timeout", arguments.timeout)) if value is not None}
    if options and arguments.name != "klayout_lvs":
        parser.error("--netlist, --run-dir and --timeout apply to klayout_lvs only")

    failures = run(arguments.name, arguments.paths, **options)
    for failure in failures:
        print(f"{arguments.name}: FAIL {failure}")
    if not failures:
        print(f"{arguments.name}: pass")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
