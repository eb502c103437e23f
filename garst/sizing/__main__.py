"""Sizing command"""

import argparse
import sys
import tomllib
from pathlib import Path

from garst.sizing import first_pass, stack, table
from garst.sizing.kit import SizingError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m garst.sizing",
                                     description="Size the class-F stage and its off-chip networks.")
    parser.add_argument("--limits", default="signoff/pa_stage.limits.toml",
                        help="limits file whose corners are sized for and run (default: %(default)s)")
    parser.add_argument("--out", default="design/pa_stage.toml", help="sizing table to write (default: %(default)s)")
    parser.add_argument("--runs", default="build/sizing",
                        help="folder of the device-figure and stack runs (default: %(default)s)")
    parser.add_argument("--first-pass-only", action="store_true", help="leave out the stack runs of the second pass")
    args = parser.parse_args(argv)
    try:
        values = table.round_all(first_pass.sized(args.limits, args.runs))
        if not args.first_pass_only:
            values = table.round_all(stack.second_pass(values, args.limits, Path(args.runs) / "stack"))
        values["network_report"] = first_pass.network_report(values)
        text = table.write(values, Path(args.out))
        tomllib.loads(text)
    except SizingError as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1
    report = values["first_pass"]
    print(f"sizing: wrote {args.out}; expected Pout {report['pout_expected_dbm']:.2f} dBm at tt, "
          f"network efficiency {report['network_efficiency'] * 100:.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
