"""Row timing diagram."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("plot_row_timing", ROOT / "scripts/plot_row_timing.py")
plot = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot)


def table(rows: int, columns: int = 9) -> str:
    header = " ".join(f"c{index}" for index in range(columns))
    body = "\n".join(" ".join([f"{row * 1e-10:g}"] + ["0.81"] * (columns - 1)) for row in range(rows))
    return header + "\n" + body + "\n"


def test_a_table_gives_one_trace_a_signal(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(table(5))
    times, traces = plot.read_table(path)
    print("drawing five samples")
    assert times[-1] == pytest.approx(0.4) and len(traces) == 8
    drawing = plot.svg(times, traces, 1.62, "title")
    assert drawing.count("<polyline") == 8 and "latch_enable_b" in drawing


def test_a_wrong_or_empty_table_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(table(5, columns=4))
    with pytest.raises(ValueError, match="columns"):
        plot.read_table(path)
    path.write_text(table(1))
    with pytest.raises(ValueError, match="no samples"):
        plot.read_table(path)
    path.write_text("")
    with pytest.raises(ValueError):
        plot.read_table(path)
