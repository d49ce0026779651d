"""Second method for the sense amplifier's offset: a slow ramp in a read's conditions.

The offset bench's bisection and a transient that steps the held bitline difference
by 1 mV a sense cycle must find the same flip, in size and in sign, on a schematic
whose input pair is skewed on purpose (one finger 10% wider). The ramp keeps the
bench's bitline capacitors, enable driver and loads, precharges the bitlines
before every cycle and discharges one of them with the bench's read current.
Runs at tt, 1.62 V.
"""

from pathlib import Path

import pytest

from sram.offset_figures import offset_mv, read_steps
from sram.simulate import assemble, model_header, printed, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("sense_amplifier", "bitcell_6t")]
DECK = ROOT / "benches" / "offset.sp"
SUPPLY = 1.62

# the ramp: 50 cycles of 4.65 ns from -25 mV to +25 mV
CYCLES = 50
PERIOD = 4.65e-9
START_MV, SPAN_MV = -25.0, 50.0

# Within a cycle, as the bench's measured read sees it: the precharge holds the
# bitlines for 3 ns after the enable of the cycle before falls and lets go 0.55 ns
# before the driver's input falls, which ends the discharge; dout is read 1 ns later.
PRECHARGE_END = 3.0e-9
DRIVE_FALL = 3.6e-9
READ_AT = 4.6e-9
DRIVE_RISE = 4.6e-9
EDGE = 50e-12

# the discharge ends this long before the driver's input falls, as in the bench
DISCHARGE_LEAD = 1e-12

# the bench's bitline capacitances that set each discharge
LINE_BL, LINE_BLB = 43.0e-15, 44.5e-15

RAMP_CONTROL = """
* precharge in every cycle
Sbl bl vdd precharge 0 precharge_switch
Sblb blb vdd precharge 0 precharge_switch
.model precharge_switch sw vt=0.8 vh=0.1 ron=100 roff=1e12
Vprecharge precharge 0 PWL({precharge})
Vdrive drive 0 PWL({drive})
Ibl bl 0 PWL({bl})
Iblb blb 0 PWL({blb})

.control
setplot const
let tenth = {supply} / 10
tran 2p {length} 0 5p
let cycle = 0
while cycle lt {cycles}
  let count = cycle + 1
  meas tran enable_start when v(en)=$&const.tenth rise=$&count
  meas tran held_bl find v(bl) at=$&enable_start
  meas tran held_blb find v(blb) at=$&enable_start
  let at = cycle * {period} + {read_at}
  meas tran level find v(dout) at=$&at
  let held = held_bl - held_blb
  echo "ramp_cycle $&cycle $&held $&level"
  let cycle = cycle + 1
end
.endc
.end
"""


def _skewed(device: str) -> str:
    for netlist in NETLISTS:
        if not netlist.is_file():
            pytest.fail(f"{netlist} is missing; run make first")
    text = NETLISTS[0].read_text()
    line = next(line for line in text.splitlines() if line.startswith(f"X{device} "))
    width = next(part for part in line.split() if part.startswith("W="))
    wider = f"W={float(width[2:]) * 1.1:.4g}"
    return text.replace(line, line.replace(f" {width} ", f" {wider} ")) + NETLISTS[1].read_text()


def _difference_mv(cycle: int) -> float:
    """The ramp's target difference in one cycle."""
    return START_MV + SPAN_MV * (cycle + 0.5) / CYCLES


def _discharges(read_current: float) -> tuple[list[float], list[float]]:
    """PWL points of the two discharge currents, shaped as the bench shapes its pulses."""
    points = {"bl": [0.0, 0.0], "blb": [0.0, 0.0]}
    for cycle in range(CYCLES):
        target = _difference_mv(cycle) / 1000
        line, capacitance = ("blb", LINE_BLB) if target > 0 else ("bl", LINE_BL)
        duration = abs(target) * capacitance / read_current
        amplitude, flat = read_current, duration - 1e-12
        if flat < 1e-15:
            amplitude, flat = read_current * duration / 1e-12, 1e-15
        end = cycle * PERIOD + DRIVE_FALL - DISCHARGE_LEAD
        start = end - flat - 2e-12
        points[line] += [start, 0.0, start + 1e-12, amplitude, start + 1e-12 + flat, amplitude,
                         start + 2e-12 + flat, 0.0]
    return points["bl"], points["blb"]


def _pwl(points: list[float]) -> str:
    return " ".join(f"{value:.12g}" for value in points)


def _ramp_deck(netlist: str, read_current: float) -> str:
    """The bench's elements with its sources replaced by the ramp's."""
    elements = DECK.read_text().split(".control")[0]
    kept = [line for line in elements.splitlines(keepends=True)[1:]
            if not line.startswith(("Ibl ", "Iblb ", "Vdrive ", "Sbl ", "Sblb ", "Vprecharge ", ".model precharge_switch"))]
    precharge, drive = [0.0, SUPPLY], [0.0, SUPPLY]
    for cycle in range(CYCLES):
        begin = cycle * PERIOD
        precharge += [begin + PRECHARGE_END, SUPPLY, begin + PRECHARGE_END + EDGE, 0.0,
                      begin + PERIOD, 0.0, begin + PERIOD + EDGE, SUPPLY]
        drive += [begin + DRIVE_FALL, SUPPLY, begin + DRIVE_FALL + EDGE, 0.0,
                  begin + DRIVE_RISE, 0.0, begin + DRIVE_RISE + EDGE, SUPPLY]
    bl, blb = _discharges(read_current)
    control = RAMP_CONTROL.format(precharge=_pwl(precharge), drive=_pwl(drive), bl=_pwl(bl), blb=_pwl(blb),
                                  supply=SUPPLY, length=CYCLES * PERIOD, cycles=CYCLES, period=PERIOD,
                                  read_at=READ_AT)
    return ("sense amplifier offset by a slow ramp in a read's conditions\n"
            + model_header("tt", 25, SUPPLY) + netlist + "".join(kept) + control)


def _ramp_offset(output: str) -> float:
    """The middle of the held differences of the last cycle low and the first cycle high."""
    cycles = {}
    for line in output.splitlines():
        if line.startswith("ramp_cycle"):
            _, cycle, held, level = line.split()
            cycles[int(cycle)] = (float(held) * 1000, float(level) > SUPPLY / 2)
    assert len(cycles) == CYCLES, f"the ramp printed {len(cycles)} of {CYCLES} cycles"
    first = min(cycle for cycle, (_, high) in cycles.items() if high)
    assert first > 0 and all(cycles[cycle][1] for cycle in range(first, CYCLES)), "dout did not turn high once"
    print(f"ramp: dout first high in cycle {first}, held {cycles[first][0]:.2f} mV")
    return (cycles[first - 1][0] + cycles[first][0]) / 2


@pytest.mark.parametrize("device, sign", [("MNA1", 1), ("MNB1", -1)])
def test_bisection_matches_a_slow_ramp(tmp_path, device, sign):
    netlist = _skewed(device)
    output = run_ngspice(assemble(DECK, model_header("tt", 25, SUPPLY), netlist), tmp_path / "bisection")
    bisection = offset_mv(read_steps(output))
    read_current = printed(output, "read_current_ua") * 1e-6
    ramp = _ramp_offset(run_ngspice(_ramp_deck(netlist, read_current), tmp_path / "ramp"))
    print(f"{device} 10% wider: bisection {bisection:.2f} mV, ramp {ramp:.2f} mV")
    assert bisection * sign > 2
    assert abs(bisection - ramp) <= 1.0
