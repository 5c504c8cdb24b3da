"""Butterfly and waveform measure tests"""

import math

import numpy as np
import pytest

from sizer.measure import MeasureError, crossing, largest_square

VDD = 1.2


def linear_inverter(gain, trip=VDD / 2):
    # output at VDD below the transition, at 0 above it, falling with the given gain between
    low_input = trip - VDD / (2 * gain)
    high_input = trip + VDD / (2 * gain)
    return [0.0, low_input, high_input, VDD], [VDD, VDD, 0.0, 0.0]


def step_inverter(trip):
    return [0.0, trip, trip, VDD], [VDD, VDD, 0.0, 0.0]


def butterfly(first, second):
    # first gives QB = f1(Q); second gives Q = f2(QB), so its axes swap
    return first, (second[1], second[0])


def swapped(curve_a, curve_b):
    # mirror about Q = QB, which exchanges the two stored states
    return (curve_b[1], curve_b[0]), (curve_a[1], curve_a[0])


@pytest.mark.parametrize("gain", [1.5, 2.0, 5.0, 50.0])
def test_linear_inverters_give_closed_form(gain):
    # the largest square in each lobe spans from 0 to the input low level VIL = VDD/2 - VDD/(2 gain)
    expected = VDD / 2 * (1 - 1 / gain)
    result = largest_square(*butterfly(linear_inverter(gain), linear_inverter(gain)))
    print(f"gain {gain}: SNM {result.snm_v:.4f} V against {expected:.4f} V")
    assert result.crossings == 3 and not result.monostable
    assert result.lobe_high_v == pytest.approx(expected, abs=1e-12)
    assert result.lobe_low_v == pytest.approx(expected, abs=1e-12)
    assert result.snm_v == pytest.approx(expected, abs=1e-12)


def test_inverters_of_unit_gain_have_no_margin():
    curve = ([0.0, VDD / 2, VDD], [VDD, VDD / 2, 0.0])
    result = largest_square(curve, (curve[1], curve[0]))
    print(f"two inverters of gain 1 lie on each other: {result}")
    assert result.monostable
    assert result.snm_v == result.lobe_high_v == result.lobe_low_v == 0.0


@pytest.mark.parametrize("first_trip, second_trip, high, low", [(0.5, 0.7, 0.7, 0.5), (0.7, 0.5, 0.5, 0.7)])
def test_unequal_lobes_in_both_orders(first_trip, second_trip, high, low):
    # step inverters make each lobe a rectangle, whose largest square is its shorter side
    result = largest_square(*butterfly(step_inverter(first_trip), step_inverter(second_trip)))
    print(f"trips {first_trip} and {second_trip}: lobes {result.lobe_high_v:.3f} and {result.lobe_low_v:.3f} V")
    assert result.lobe_high_v == pytest.approx(high, abs=1e-12)
    assert result.lobe_low_v == pytest.approx(low, abs=1e-12)
    assert result.snm_v == pytest.approx(min(high, low), abs=1e-12)


def test_curve_order_and_direction_do_not_matter():
    curve_a, curve_b = butterfly(step_inverter(0.5), step_inverter(0.7))
    reversed_a = (curve_a[0][::-1], curve_a[1][::-1])
    print("the same butterfly with the points of curve_a reversed")
    assert largest_square(reversed_a, curve_b) == largest_square(curve_a, curve_b)


def test_smooth_curves_leave_the_ends_out():
    # these curves miss the corners, so a sliver lies beyond each stable point
    q = np.linspace(0.0, VDD, 241)
    curve = VDD / 2 * (1 - np.tanh(20 * (q - VDD / 2)))
    result = largest_square((q, curve), (curve, q))
    print(f"tanh inverters: lobes {result.lobe_high_v:.4f} and {result.lobe_low_v:.4f} V")
    assert result.crossings == 3
    assert result.lobe_high_v == pytest.approx(result.lobe_low_v, rel=1e-9)
    assert 0.45 < result.snm_v < VDD / 2


def test_raised_low_level_shrinks_the_high_lobe():
    # lift the low output of the first half as a read does
    q = np.linspace(0.0, VDD, 241)
    curve = VDD / 2 * (1 - np.tanh(20 * (q - VDD / 2)))
    margins = []
    for lift in (0.1, 0.3):
        result = largest_square((q, lift + curve * (VDD - lift) / VDD), (curve, q))
        margins.append(result.lobe_high_v)
        print(f"low level {lift} V: lobes {result.lobe_high_v:.4f} and {result.lobe_low_v:.4f} V")
        assert result.lobe_high_v < result.lobe_low_v
    assert margins[1] < margins[0]


def test_monostable_butterfly_has_zero_margin():
    # the first half's low output sits above the second half's trip, so Q cannot stay high
    curve_a = ([0.0, 0.5, 0.5, VDD], [VDD, VDD, 0.7, 0.7])
    curve_b = (step_inverter(0.5)[1], step_inverter(0.5)[0])
    result = largest_square(curve_a, curve_b)
    print(f"monostable: {result}")
    assert result.monostable and result.crossings == 1
    assert result.lobe_high_v == 0.0
    assert result.lobe_low_v == pytest.approx(0.5, abs=1e-12)
    assert result.snm_v == 0.0

    mirrored = largest_square(*swapped(curve_a, curve_b))
    print(f"mirrored: {mirrored}")
    assert mirrored.monostable
    assert mirrored.lobe_low_v == 0.0
    assert mirrored.lobe_high_v == pytest.approx(0.5, abs=1e-12)
    assert mirrored.snm_v == 0.0


def test_three_points_are_enough():
    curve = ([0.0, 0.4, VDD], [VDD, 1.0, 0.0])
    result = largest_square(curve, (curve[1], curve[0]))
    print(f"three-point inverters of gain 1.25 at the middle: {result}")
    # the square runs from (1/3, 14/15) on the second curve to the kink (0.4, 1.0) of the first
    assert result.crossings == 3
    assert result.lobe_high_v == pytest.approx(1 / 15, abs=1e-12)
    assert result.lobe_low_v == pytest.approx(1 / 15, abs=1e-12)


def test_sweep_short_of_one_stable_point_is_refused():
    # the second half is swept only for QB of 0.3 V and more, so the state Q = VDD lies outside
    q = np.linspace(0.0, VDD, 121)
    curve = VDD / 2 * (1 - np.tanh(20 * (q - VDD / 2)))
    kept = curve >= 0.3
    print("a second half that misses the corner Q = VDD")
    with pytest.raises(MeasureError, match="meet 2 times"):
        largest_square((q, curve), (curve[kept], q[kept]))


def test_sweeps_short_of_the_stable_points_are_refused():
    # both step curves stop at the trip, so they meet only at the metastable point
    curve = ([0.0, 0.6, 0.6], [VDD, VDD, 0.0])
    print("curves that meet only at the metastable point")
    with pytest.raises(MeasureError, match="not stable"):
        largest_square(curve, (curve[1], curve[0]))


@pytest.mark.parametrize("curve, message", [
    (([0.0, VDD], [VDD, 0.0]), "at least 3"),
    (([0.0, 0.6, VDD], [VDD, math.nan, 0.0]), "NaN"),
    (([0.0, 0.6, VDD], [VDD, 0.0]), "3 x values against 2 y values"),
    (([0.0, 0.5, 0.6, VDD], [VDD, 0.2, 1.0, 0.0]), "not strictly monotonic"),
    (([0.0, 0.5, 0.5, VDD], [VDD, 0.6, 0.6, 0.0]), "not strictly monotonic"),
    (([0.0, 0.6, VDD],), "pair (x, y)"),
    ("butterfly", "pair (x, y)"),
])
def test_bad_curves_are_refused(curve, message):
    good = butterfly(linear_inverter(5.0), linear_inverter(5.0))
    print(f"refusing {curve!r}")
    with pytest.raises(MeasureError, match=message.replace("(", r"\(").replace(")", r"\)")):
        largest_square(curve, good[1])
    with pytest.raises(MeasureError, match=message.replace("(", r"\(").replace(")", r"\)")):
        largest_square(good[0], curve)


def test_curves_that_do_not_overlap_are_refused():
    print("two curves on opposite sides of the diagonal")
    with pytest.raises(MeasureError, match="do not overlap"):
        largest_square(([0.9, 1.0, 1.1], [0.2, 0.1, 0.0]), ([0.0, 0.1, 0.2], [1.1, 1.0, 0.9]))


def test_rise_and_fall_crossings():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 0.4, 1.2, 1.2, 0.0]
    print("rise and fall at 0.6 V")
    assert crossing(t, v, 0.6, "rise") == pytest.approx(1.25)
    assert crossing(t, v, 0.6, "fall") == pytest.approx(3.5)


def test_first_crossing_is_taken():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 1.0, 0.0, 1.0, 0.0]
    print("two rises, the first is taken")
    assert crossing(t, v, 0.5, "rise") == pytest.approx(0.5)
    assert crossing(t, v, 0.5, "fall") == pytest.approx(1.5)


def test_level_hit_exactly_at_a_sample():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 0.6, 1.2, 0.6]
    print("level 0.6 V sits on samples")
    assert crossing(t, v, 0.6, "rise") == 1.0
    assert crossing(t, v, 0.6, "fall") == 3.0


def test_starting_on_the_level_is_not_a_crossing():
    print("a waveform that starts at the level and rises")
    with pytest.raises(MeasureError, match="never crosses"):
        crossing([0.0, 1.0], [0.6, 1.2], 0.6, "rise")


@pytest.mark.parametrize("level, edge", [(1.3, "rise"), (-0.1, "fall"), (0.6, "fall")])
def test_never_crossing_fails(level, edge):
    print(f"{edge} through {level} V that never happens")
    with pytest.raises(MeasureError, match="never crosses"):
        crossing([0.0, 1.0, 2.0], [0.0, 0.5, 1.2], level, edge)


@pytest.mark.parametrize("t, v, level, edge, message", [
    ([0.0, 1.0], [0.0, 1.2], 0.6, "up", "neither"),
    ([0.0, 1.0, 2.0], [0.0, 1.2], 0.6, "rise", "3 times against 2 values"),
    ([0.0], [0.0], 0.6, "rise", "at least 2"),
    ([0.0, 1.0], [0.0, math.nan], 0.6, "rise", "NaN"),
    ([0.0, 1.0], [0.0, 1.2], math.nan, "rise", "NaN"),
    ([0.0, 1.0, 1.0], [0.0, 0.5, 1.2], 0.6, "rise", "do not increase"),
])
def test_bad_waveforms_are_refused(t, v, level, edge, message):
    print(f"refusing a waveform for {message!r}")
    with pytest.raises(MeasureError, match=message):
        crossing(t, v, level, edge)


# a read SNM row of 120 mV, and a lobe whose square lies just under and just over it
@pytest.mark.parametrize("side, meets", [(0.1199, False), (0.1201, True)])
def test_square_just_under_and_just_over_a_row(side, meets):
    # step inverters at trip points 1.2 - side and side leave a square of exactly that side in the low lobe
    result = largest_square(*butterfly(step_inverter(VDD - 0.6), step_inverter(side)))
    print(f"square of {side * 1000:.1f} mV: SNM {result.snm_v * 1000:.3f} mV")
    assert result.snm_v == pytest.approx(side, abs=1e-12)
    assert (result.snm_v >= 0.120) == meets


def test_one_sided_curve_is_refused():
    print("a half that stays at VDD, so no butterfly forms")
    flat = ([0.0, 0.6, VDD], [VDD, VDD, VDD])
    with pytest.raises(MeasureError):
        largest_square(flat, (flat[1], flat[0]))


# window from 1.0 to 3.0 around a rise through 0.6 V
@pytest.mark.parametrize("edge_at, inside", [(0.999, False), (1.001, True), (2.999, True), (3.001, False)])
def test_edge_just_outside_and_just_inside_the_window(edge_at, inside):
    t = [0.0, edge_at - 0.001, edge_at + 0.001, 4.0]
    v = [0.0, 0.0, 1.2, 1.2]
    print(f"rise at {edge_at} against a window from 1.0 to 3.0")
    if inside:
        assert crossing(t, v, 0.6, "rise", after=1.0, before=3.0) == pytest.approx(edge_at)
    else:
        with pytest.raises(MeasureError, match="never crosses"):
            crossing(t, v, 0.6, "rise", after=1.0, before=3.0)


def test_window_skips_an_earlier_edge():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 1.0, 0.0, 1.0, 0.0]
    print("two rises, the window starts after the first")
    assert crossing(t, v, 0.5, "rise", after=1.0) == pytest.approx(2.5)


def test_swapped_edge_is_not_taken():
    # a rising waveform has no falling crossing, so asking for the wrong edge must fail
    t = [0.0, 1.0, 2.0]
    v = [0.0, 0.6, 1.2]
    print("a rise asked for as a fall, and a fall asked for as a rise")
    with pytest.raises(MeasureError, match="never crosses"):
        crossing(t, v, 0.9, "fall")
    with pytest.raises(MeasureError, match="never crosses"):
        crossing(t, v[::-1], 0.9, "rise")


@pytest.mark.parametrize("after, before", [(2.0, 1.0), (1.0, 1.0), (math.nan, 1.0)])
def test_empty_window_is_refused(after, before):
    with pytest.raises(MeasureError, match="window"):
        crossing([0.0, 1.0, 2.0], [0.0, 0.6, 1.2], 0.3, "rise", after=after, before=before)
