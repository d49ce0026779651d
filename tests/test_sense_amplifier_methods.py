"""Second method for the sense amplifier's offset: a slow differential ramp.

The offset bench's bisection and a transient that ramps the bitline difference by
1 mV a sense cycle must find the same flip, in size and in sign, on a schematic
whose input pair is skewed on purpose (one finger 10% wider). Runs at tt, 1.62 V.
"""

from pathlib import Path

import pytest

from sram.offset_figures import offset_mv, read_steps
from sram.simulate import assemble, model_header, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "sense_amplifier.spice"
DECK = ROOT / "benches" / "offset.sp"

# the ramp: 80 sense cycles of 4 ns from -40 mV to +40 mV, sensed 2 ns into each cycle
CYCLES = 80
PERIOD_NS = 4
START_MV, SPAN_MV = -40.0, 80.0

RAMP = """sense amplifier offset by a slow ramp
{header}{netlist}
xdut bl blb en dout doutb vdd vss sense_amplifier
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Ven en 0 PULSE(0 {{vdd}} 2n 50p 50p 1.95n {period}n)
Bbl bl 0 V = {{vdd}} - max(0, -({start} + {span} * time / {length}n))
Bblb blb 0 V = {{vdd}} - max(0, {start} + {span} * time / {length}n)
Cdout dout 0 5f
Cdoutb doutb 0 5f
.control
tran 10p {length}n
let cycle = 0
while cycle lt {cycles}
  let at = cycle * {period}n + {period}n - 0.1n
  meas tran level find v(dout) at=$&at
  echo "ramp_cycle $&cycle $&level"
  let cycle = cycle + 1
end
.endc
.end
"""


def _skewed(device: str) -> str:
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make first")
    text = NETLIST.read_text()
    line = next(line for line in text.splitlines() if line.startswith(f"X{device} "))
    return text.replace(line, line.replace(" W=1 ", " W=1.1 "))


def _difference_mv(cycle: int) -> float:
    """The ramp's difference at the sense enable of a cycle."""
    length = CYCLES * PERIOD_NS
    return START_MV + SPAN_MV * (cycle * PERIOD_NS + PERIOD_NS / 2) / length


def _ramp_offset(netlist: str, folder: Path) -> float:
    header = model_header("tt", 25, 1.62)
    deck = RAMP.format(header=header, netlist=netlist, period=PERIOD_NS, start=START_MV / 1000,
                       span=SPAN_MV / 1000, length=CYCLES * PERIOD_NS, cycles=CYCLES)
    output = run_ngspice(deck, folder)
    levels = {}
    for line in output.splitlines():
        if line.startswith("ramp_cycle"):
            _, cycle, level = line.split()
            levels[int(cycle)] = float(level) > 0.81
    assert len(levels) == CYCLES, f"the ramp printed {len(levels)} of {CYCLES} cycles"
    first = min(cycle for cycle, high in levels.items() if high)
    assert first > 0 and all(levels[cycle] for cycle in range(first, CYCLES)), "dout did not turn high once"
    print(f"ramp: dout first high in cycle {first}")
    return (_difference_mv(first - 1) + _difference_mv(first)) / 2


@pytest.mark.parametrize("device, sign", [("MNA1", 1), ("MNB1", -1)])
def test_bisection_matches_a_slow_ramp(tmp_path, device, sign):
    netlist = _skewed(device)
    output = run_ngspice(assemble(DECK, model_header("tt", 25, 1.62), netlist), tmp_path / "bisection")
    bisection = offset_mv(read_steps(output))
    ramp = _ramp_offset(netlist, tmp_path / "ramp")
    print(f"{device} 10% wider: bisection {bisection:.2f} mV, ramp {ramp:.2f} mV")
    assert bisection * sign > 2
    assert abs(bisection - ramp) <= 1.0
