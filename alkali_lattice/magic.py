"""Run Magic in batch on a Tcl script."""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

DONE_MARK = "alkali-lattice: magic done"
ERROR_MARK = "alkali-lattice: magic error:"


# Magic reports most command errors (an unknown layer, a file it cannot write) on
# stderr without raising a Tcl error, so every stderr line fails the run unless it
# is one of these known notices.
BENIGN_STDERR = [
    re.compile(r"^WARNING: RLIMIT_NOFILE is above 1024"),
]


class MagicError(RuntimeError):
    """Magic is missing or reported an error."""


def rcfile() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MagicError("PDK_ROOT is not set, so the sky130A magicrc cannot be found")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise MagicError(f"the sky130A magicrc is missing at {path}")
    return path


def run_magic(script: Path, workdir: Path | None = None, magic: str = "magic",
              timeout: int = 600) -> str:
    """Source script in batch Magic and return its output, or raise MagicError."""
    binary = shutil.which(magic)
    if binary is None:
        raise MagicError(f"the Magic binary {magic!r} is not on PATH")
    script = Path(script).resolve()
    if not script.is_file():
        raise MagicError(f"the Tcl script {script} does not exist")
    workdir = Path(workdir or script.parent)
    workdir.mkdir(parents=True, exist_ok=True)

    # Wrap the script so that a Tcl error is reported and always ends the run.
    wrapper = workdir / f"{script.stem}.wrap.tcl"
    wrapper.write_text(
        f"if {{[catch {{source {{{script}}}}} message]}} {{\n"
        f"    puts \"{ERROR_MARK} $message\"\n"
        f"}} else {{\n"
        f"    puts \"{DONE_MARK}\"\n"
        f"}}\n"
        f"quit -noprompt\n"
    )
    try:
        result = subprocess.run(
            [binary, "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(wrapper)],
            cwd=workdir, stdin=subprocess.DEVNULL, capture_output=True, text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise MagicError(f"Magic did not finish {script.name} within {timeout} s") from None
    output = result.stdout + result.stderr
    (workdir / f"{script.stem}.magic.log").write_text(output)
    for line in output.splitlines():
        if line.startswith(ERROR_MARK):
            raise MagicError(f"Magic failed on {script.name}: {line[len(ERROR_MARK):].strip()}")
    complaints = [line for line in result.stderr.splitlines()
                  if line.strip() and not any(pattern.search(line) for pattern in BENIGN_STDERR)]
    if complaints:
        shown = "\n".join(complaints[:5])
        raise MagicError(f"Magic reported errors on {script.name}:\n{shown}")
    if DONE_MARK not in output:
        tail = "\n".join(output.splitlines()[-5:])
        raise MagicError(f"Magic stopped before the end of {script.name}:\n{tail}")
    if result.returncode != 0:
        raise MagicError(f"Magic exited with {result.returncode} on {script.name}")
    return output


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Run Magic in batch on a Tcl script.")
    parser.add_argument("script", type=Path)
    args = parser.parse_args(argv)
    try:
        run_magic(args.script)
    except MagicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"magic: {args.script} done")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
