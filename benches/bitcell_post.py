#!/usr/bin/env python3
"""Bitcell bench figures."""

from __future__ import annotations

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sram.bitcell_figures import FigureError, bench_figures  # noqa: E402


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    folder = Path(args[0] if args else os.environ.get("SIGNOFF_DIR", "."))
    try:
        values, omitted = bench_figures(folder)
    except FigureError as error:
        print(f"bitcell_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    for name, reason in omitted.items():
        print(f"bitcell_post: {name} is not given: {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
