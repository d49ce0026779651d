"""Plain ngspice runs with the kit's models."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

# Resistor and capacitor corners that go with each transistor corner
PASSIVES = {"tt": "nom", "ss": "high", "ff": "low"}
RESCAP = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}

# The kit's HSPICE mode is left out on purpose. Under it the installed ngspice
# solves each point of a DC sweep afresh, so a sweep that must follow one state
# of a latch, such as the noise-source method, jumps between states.
INIT = ["set ng_nomodcheck", "set num_threads=1"]

_ERROR = re.compile(r"^(Error|.*\berror\b|.*could not find|.*Fatal)", re.I | re.M)


class SimulationError(RuntimeError):
    """ngspice is missing, failed or reported an error."""


def model_header(process: str, temp: float, vdd: float) -> str:
    """Include lines for the kit's continuous models at one process corner."""
    if process not in PASSIVES:
        raise SimulationError(f"no corner {process!r}; the bitcell comparisons run at tt, ss and ff")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set, so the kit's models cannot be found")
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    passives = PASSIVES[process]
    files = [
        combined / "continuous" / f"parameters_fet_{process}.spice",
        combined / "continuous" / f"parameters_res_{passives}.spice",
        combined / "continuous" / f"parameters_cap_{passives}.spice",
        *(combined / "continuous" / f"models_{kind}.spice"
          for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        combined / "corners" / f"{process}.spice",
        combined / "corners" / process / "specialized_cells.spice",
        combined / "rescap" / f"{RESCAP[passives]}.spice",
        combined / "rescap" / f"{RESCAP[passives]}__lin.spice",
    ]
    for path in files:
        if not path.is_file():
            raise SimulationError(f"the kit's model file {path} is missing")
    lines = [f"* {process}, {vdd} V, {temp} C"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {path}" for path in files]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck: str, folder: Path, timeout: int = 600, ngspice: str = "ngspice") -> str:
    """Run a deck in batch in its own folder and return what ngspice printed."""
    binary = shutil.which(ngspice)
    if binary is None:
        raise SimulationError(f"the ngspice binary {ngspice!r} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    (folder / "run.sp").write_text(deck)
    try:
        result = subprocess.run([binary, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder / 'run.sp'}: ngspice did not finish in {timeout} s") from None
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{folder / 'run.sp'}: ngspice exited with {result.returncode}; see {folder / 'run.log'}")
    error = _ERROR.search(output)
    if error:
        raise SimulationError(f"{folder / 'run.sp'}: ngspice reported {error.group(0).strip()!r}")
    return output


def printed(output: str, name: str) -> float:
    """The value ngspice printed as 'name = value'."""
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M)
    if match is None:
        raise SimulationError(f"ngspice printed no value for {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise SimulationError(f"ngspice printed {name} = {match.group(1)!r}, not a number") from None


def assemble(deck: Path, *parts: str) -> str:
    """A deck's title line, then the given parts, then the rest of the deck."""
    lines = Path(deck).read_text().splitlines(keepends=True)
    if not lines or not lines[0].strip() or lines[0].startswith(("*", ".")):
        raise SimulationError(f"{deck} has no title line")
    return lines[0] + "".join(parts) + "".join(lines[1:])
