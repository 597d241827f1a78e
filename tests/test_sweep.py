"""timflip.sweep: the sweep's maximum by a fit, the load that holds it, the interior flag."""

import numpy as np
import pytest

from timflip.sweep import SweepError, interior, load_of, peak, vrect_at_load


def parabola(v, v0=4.2, p0=100.0, a=5.0):
    return p0 - a * (np.asarray(v, dtype=float) - v0) ** 2


def test_fit_is_exact_on_a_parabola_in_both_orders():
    v = np.arange(0.5, 9.01, 0.5)
    for order in (v, v[::-1], np.roll(v, 7)):
        pk = peak(order, parabola(order))
        assert pk.x == pytest.approx(4.2, abs=1e-9)
        assert pk.y == pytest.approx(100.0, abs=1e-9)
        assert not pk.edge


def test_unequal_values_picked_in_both_orders():
    # the largest sample is 7 at x = 2; the fit must not be drawn to the second largest (6 at x = 4)
    x, y = [1, 2, 3, 4, 5], [1, 7, 5, 6, 2]
    for xs, ys in ((x, y), (x[::-1], y[::-1])):
        pk = peak(xs, ys)
        assert 1 < pk.x < 3 and pk.y >= 7


def test_maximum_at_an_end_reports_edge_and_interior_zero():
    v = np.arange(1.0, 5.01, 0.5)
    for p in (parabola(v, v0=6.0), parabola(v, v0=0.0)):
        for xs, ys in ((v, p), (v[::-1], p[::-1])):
            pk = peak(xs, ys)
            assert pk.edge
            assert pk.y == pytest.approx(max(ys))
            assert interior(load_of(pk.x, pk.y), 1e-9, 1e12, pk.edge) == 0


def test_interior_bounds_and_just_past_them():
    assert interior(150e3, 50e3, 200e3, False) == 1
    assert interior(200e3, 50e3, 200e3, False) == 0          # strictly inside
    assert interior(200.001e3, 50e3, 200e3, False) == 0
    assert interior(199.999e3, 50e3, 200e3, False) == 1
    assert interior(50e3, 50e3, 200e3, False) == 0
    assert interior(150e3, 50e3, 200e3, True) == 0
    with pytest.raises(SweepError):
        interior(150e3, 200e3, 50e3, False)


def test_load_of_a_hand_point():
    # 4.456 V at 99.29 uW is held by 200 kOhm (charge balance at eta_F 0.6)
    assert load_of(4.456338, 99.2948e-6) == pytest.approx(200e3, rel=1e-4)
    for v, p in ((4.0, 0.0), (4.0, -1e-6), (0.0, 1e-6), (float("nan"), 1e-6)):
        with pytest.raises(SweepError):
            load_of(v, p)


@pytest.mark.parametrize("x, y", [([1, 2], [1, 2]), ([1, 2, 3], [1, 2]), ([1, 1, 2], [1, 2, 3]),
                                  ([1, 2, float("nan")], [1, 2, 3]), ([[1, 2, 3]], [[1, 2, 3]])])
def test_bad_points_fail(x, y):
    with pytest.raises(SweepError):
        peak(x, y)


def test_vrect_at_load_interpolates_and_refuses_outside():
    r = [50e3, 100e3, 200e3]
    v = [2.0, 3.0, 4.0]
    assert vrect_at_load(150e3, r, v) == pytest.approx(3.5)
    assert vrect_at_load(150e3, r[::-1], v[::-1]) == pytest.approx(3.5)
    with pytest.raises(SweepError, match="outside"):
        vrect_at_load(210e3, r, v)
    with pytest.raises(SweepError, match="do not rise"):
        vrect_at_load(150e3, [50e3, 200e3, 100e3], v)
