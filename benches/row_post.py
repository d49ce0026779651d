#!/usr/bin/env python3
"""Row bench figures."""

from __future__ import annotations

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sram.row_figures import FORMATS, RowError, run_figures  # noqa: E402


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    folder = Path(args[0] if args else os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = run_figures(folder)
    except RowError as error:
        print(f"row_post: {error}", file=sys.stderr)
        return 1

    # print the figures
    for name, value in values.items():
        print(f"{name} = {FORMATS[name].format(value)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
