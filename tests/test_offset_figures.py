"""Offset search reading tests."""

import pytest

from sram.offset_figures import (HALVINGS, HELD_SHARE, HELD_SLACK_MV, HIGH_MV, LOW_MV, OffsetError, Step,
                                 check_held, offset_mv, read_steps, run_figures)


def _search(decide, hold=lambda target: target):
    """The steps of a search whose dout is high where decide(held_mv) is true.

    hold(target_mv) gives the difference that the bitlines held for a target.
    """
    def step(index, target):
        return Step(index, target, hold(target), decide(hold(target)))

    steps = [step(0, LOW_MV), step(1, HIGH_MV)]
    bottom, top = LOW_MV, HIGH_MV
    for index in range(2, 2 + HALVINGS):
        middle = (bottom + top) / 2
        steps.append(step(index, middle))
        if steps[-1].decision:
            top = middle
        else:
            bottom = middle
    return steps


def _log(steps):
    return "".join(f"offset_step {s.index} {s.difference_mv / 1000:.9g} {s.held_mv / 1000:.9g} {int(s.decision)}\n"
                   for s in steps)


@pytest.mark.parametrize("threshold", [12.3, -31.7, 0.0])
def test_offset_lands_within_the_last_range_of_the_threshold(threshold):
    # eleven halvings of 200 mV leave a range of 200 / 2**11 = 0.098 mV
    offset = offset_mv(read_steps(_log(_search(lambda d: d > threshold))))
    assert abs(offset - threshold) <= 200 / 2 ** 11


@pytest.mark.parametrize("threshold", [12.3, -31.7])
def test_offset_is_the_held_difference_not_the_target(threshold):
    # the bitlines hold 10% more than the target and 0.8 mV of kick, as the extracted bench shows
    offset = offset_mv(_search(lambda held: held > threshold, lambda target: 1.1 * target + 0.8))
    assert abs(offset - threshold) <= 1.1 * 200 / 2 ** 11


def test_held_just_inside_its_bound_passes_and_just_past_fails():
    bound = HELD_SHARE * abs(HIGH_MV) + HELD_SLACK_MV
    inside = _search(lambda held: held > 3, lambda target: target + bound - 0.01 if target == HIGH_MV else target)
    assert offset_mv(inside) == pytest.approx(3, abs=0.1)
    past = _search(lambda held: held > 3, lambda target: target + bound + 0.01 if target == HIGH_MV else target)
    with pytest.raises(OffsetError, match="step 1 held"):
        offset_mv(past)
    below = _search(lambda held: held > 3, lambda target: target - bound - 0.01 if target == LOW_MV else target)
    with pytest.raises(OffsetError, match="step 0 held"):
        offset_mv(below)


def test_a_dead_discharge_fails():
    with pytest.raises(OffsetError, match="held"):
        offset_mv(_search(lambda held: held > -0.5, lambda target: 0.0))


@pytest.mark.parametrize("steps", [
    [Step(0, 1.0, 1.3, False), Step(1, 1.1, 1.2, True)],
    [Step(0, 1.1, 1.2, True), Step(1, 1.0, 1.3, False)],
])
def test_held_differences_out_of_the_targets_order_fail(steps):
    with pytest.raises(OffsetError, match="less than"):
        check_held(steps)


def test_offset_just_inside_each_end_is_decided():
    assert offset_mv(_search(lambda d: d > 99.99)) > 99.9
    assert offset_mv(_search(lambda d: d > -99.99)) < -99.9


@pytest.mark.parametrize("decide, message", [
    (lambda d: True, "undecided: dout is high"),
    (lambda d: False, "undecided: dout is low"),
    (lambda d: d < 0, "wrong sense"),
])
def test_search_without_a_flip_in_the_range_fails(decide, message):
    with pytest.raises(OffsetError, match=message):
        offset_mv(_search(decide))


def test_a_step_off_the_middle_fails():
    steps = _search(lambda d: d > 5)
    steps[5] = Step(5, steps[5].difference_mv + 1, steps[5].held_mv + 1, steps[5].decision)
    with pytest.raises(OffsetError, match="not the middle"):
        offset_mv(steps)


def test_a_short_search_fails():
    with pytest.raises(OffsetError, match="steps, not"):
        offset_mv(_search(lambda d: d > 5)[:-1])


@pytest.mark.parametrize("line, message", [
    ("offset_step 3 -0.05 1", "cannot read"),
    ("offset_step three -0.05 -0.055 1", "cannot read"),
    ("offset_step 3 -0.05 garbled 1", "cannot read"),
    ("offset_step 3 -0.05 -0.055 0.5", "neither 0 nor 1"),
])
def test_garbled_step_line_fails(line, message):
    with pytest.raises(OffsetError, match=message):
        read_steps(f"noise\n{line}\n")


def test_missing_log_fails(tmp_path):
    with pytest.raises(OffsetError, match="missing"):
        run_figures(tmp_path)


def test_run_figures_give_both_signs(tmp_path):
    (tmp_path / "run.log").write_text("ngspice chatter\n" + _log(_search(lambda d: d > 7.5)))
    values = run_figures(tmp_path)
    assert values["offset_mv"] == pytest.approx(7.5, abs=0.1)
    assert values["negated_offset_mv"] == -values["offset_mv"]
