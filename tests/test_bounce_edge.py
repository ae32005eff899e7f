from fractions import Fraction

import pytest

from fosrail import bounce


def spacing(points):
    return {float(time): float(later - time) for (time, _), (later, _) in zip(points, points[1:])}


@pytest.mark.parametrize("fine", [Fraction(1, 4), Fraction(1, 10)])
def test_fine_points_after_each_corner_and_coarse_elsewhere(fine):
    points = bounce.edge_points(fine)
    steps = spacing(points)
    count = int(50 / fine)
    for corner in (0, 1000):
        assert {steps[float(corner + k * fine)] for k in range(count)} == {float(fine)}
    assert steps[50.0] == 10 and steps[1050.0] == 10 and max(steps) == 1990
    assert points[-1] == (2000, 1)
    assert all(share == min(time / 1000, 1) for time, share in points)


@pytest.mark.parametrize("fine", [0, -0.25, 0.3, 7])
def test_a_fine_step_that_does_not_divide_the_spans_fails(fine):
    with pytest.raises(bounce.EdgeError):
        bounce.edge_points(fine)


@pytest.mark.parametrize("blend", [-20, 100, Fraction(1, 8)])
def test_a_blend_that_does_not_fit_fails(blend):
    with pytest.raises(bounce.EdgeError):
        bounce.edge_points(Fraction(1, 4), blend)


def test_a_blend_rounds_each_corner_and_meets_the_line_at_its_ends():
    shares = dict(bounce.edge_points(Fraction(1, 4), 20))
    # a quadratic over 20 ps centred on each corner: w / 8 off the sharp corner at the corner itself
    assert min(shares) == -10 and shares[-10] == 0
    assert shares[0] == Fraction(20, 8) / 1000
    assert shares[1000] == 1 - Fraction(20, 8) / 1000
    for end, line in ((10, Fraction(10, 1000)), (990, Fraction(990, 1000))):
        assert shares[end] == line
    # the slope meets the edge's at the blend's end: the last fine step inside the blend rises within 1 % of a
    # step on the line, and the first outside it exactly as one
    assert shares[Fraction(41, 4)] - shares[10] == Fraction(1, 4000)
    assert (shares[10] - shares[Fraction(39, 4)]) * 4000 == pytest.approx(1, rel=0.01)
    # the rounded edge runs above the sharp one round the lower corner and below it round the upper one
    sharp = {time: min(max(Fraction(time, 1000), Fraction(0)), Fraction(1)) for time in shares}
    assert all(shares[time] >= sharp[time] for time in shares if -10 <= time <= 10)
    assert all(shares[time] <= sharp[time] for time in shares if 990 <= time <= 1010)
    assert shares[0] > sharp[0] and shares[1000] < sharp[1000]


def test_the_pwl_starts_at_vdd_and_ends_330_mv_up():
    words = bounce.edge_pwl().removeprefix("pwl(").removesuffix(")").split()
    assert words[:4] == ["0", "{vdd}", "100n", "{vdd}"]
    assert words[-2:] == ["102n", "{vdd+0.33*1}"]
    assert len(words) == 2 * (len(bounce.edge_points()) + 1)
    blended = bounce.edge_pwl(blend_ps=20).split()
    assert blended[2:4] == ["99.99n", "{vdd}"]
