#!/usr/bin/env python3
"""Column-pair bench figures."""

from __future__ import annotations

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sram.column_figures import ColumnError, run_figures  # noqa: E402

FORMATS = {"read_errors": "{:.0f}", "dout_write_disturb": "{:.0f}", "split_mv": "{:.1f}",
           "write_flip_ps": "{:.1f}", "sense_to_dout_ps": "{:.1f}",
           "written_bitline_mv": "{:.1f}", "precharge_mv": "{:.2f}", "standby_na": "{:.3f}"}


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    folder = Path(args[0] if args else os.environ.get("SIGNOFF_DIR", "."))
    try:
        values, failures = run_figures(folder)
    except ColumnError as error:
        print(f"column_post: {error}", file=sys.stderr)
        return 1

    # print what was found, then fail on anything that was not
    for name, value in values.items():
        print(f"{name} = {FORMATS[name].format(value)}")
    for name, reason in failures.items():
        print(f"column_post: no {name}: {reason}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    raise SystemExit(main())
