"""Butterfly and waveform measures"""

import math
from dataclasses import dataclass

import numpy as np

SQRT2 = math.sqrt(2.0)

# differences below this fraction of the curves' span count as the curves meeting
MEET_TOLERANCE = 1e-9


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Butterfly:
    snm_v: float
    lobe_high_v: float
    lobe_low_v: float
    crossings: int

    @property
    def monostable(self):
        return self.crossings == 1


def _curve(curve, label):
    try:
        x, y = curve
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{label}: give the curve as a pair (x, y) of number sequences") from None
    if x.ndim != 1 or y.ndim != 1:
        raise MeasureError(f"{label}: x and y must be flat sequences")
    if len(x) != len(y):
        raise MeasureError(f"{label}: {len(x)} x values against {len(y)} y values")
    if len(x) < 3:
        raise MeasureError(f"{label}: {len(x)} points, at least 3 are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{label}: NaN or infinite values in the curve")

    # rotate by 45 degrees and order by v
    u = (x + y) / SQRT2
    v = (y - x) / SQRT2
    steps = np.diff(v)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError(
            f"{label}: Q - QB is not strictly monotonic along the curve, so the transfer curve "
            "is not falling where the square method needs it"
        )
    order = np.argsort(v)
    return u[order], v[order]


def _crossings(v, diff, tolerance):
    # find where the curves meet: sign changes, and runs of zero at an end or between opposite signs
    sign = np.where(np.abs(diff) <= tolerance, 0, np.sign(diff)).astype(int)
    crossings = []
    last = len(v) - 1
    i = 0
    while i <= last:
        if sign[i] == 0:
            j = i
            while j < last and sign[j + 1] == 0:
                j += 1
            before = sign[i - 1] if i > 0 else 0
            after = sign[j + 1] if j < last else 0
            if before == 0 or after == 0 or before != after:
                crossings.append(0.5 * (v[i] + v[j]))
            i = j + 1
            continue
        if i < last and sign[i + 1] != 0 and sign[i + 1] != sign[i]:
            crossings.append(v[i] - diff[i] * (v[i + 1] - v[i]) / (diff[i + 1] - diff[i]))
        i += 1
    return crossings


def _largest(v, diff, low, high):
    inside = (v > low) & (v < high)
    return float(np.max(np.abs(diff[inside]))) / SQRT2 if np.any(inside) else 0.0


def largest_square(curve_a, curve_b):
    """Each lobe's largest square; both curves are (Q, QB) points, curve_a of QB = f1(Q), curve_b of Q = f2(QB)."""
    u_a, v_a = _curve(curve_a, "curve_a")
    u_b, v_b = _curve(curve_b, "curve_b")

    # interpolate both curves on the breakpoints of both, where the overlap holds them
    low, high = max(v_a[0], v_b[0]), min(v_a[-1], v_b[-1])
    if low >= high:
        raise MeasureError("the two curves do not overlap along the Q = QB diagonal")
    v = np.union1d(v_a, v_b)
    v = np.union1d(v[(v > low) & (v < high)], [low, high])
    diff = np.interp(v, v_a, u_a) - np.interp(v, v_b, u_b)

    span = max(np.ptp(np.concatenate((u_a, u_b))), np.ptp(np.concatenate((v_a, v_b))))
    tolerance = MEET_TOLERANCE * span
    crossings = _crossings(v, diff, tolerance)

    # a lobe lies between two meeting points; Q > QB where v < 0
    if len(crossings) == 3:
        high_lobe = _largest(v, diff, crossings[0], crossings[1])
        low_lobe = _largest(v, diff, crossings[1], crossings[2])
    elif len(crossings) == 1:
        # one meeting point is the one stable state, whose lobe stays open to the far end
        left = diff[(v < crossings[0]) & (np.abs(diff) > tolerance)]
        right = diff[(v > crossings[0]) & (np.abs(diff) > tolerance)]
        if len(left) and len(right) and left[-1] < 0 < right[0]:
            raise MeasureError(
                "the curves meet once, at a point that is not stable; the sweeps stop short of "
                "the stable points, or curve_a and curve_b are swapped"
            )
        if crossings[0] < 0:
            high_lobe, low_lobe = _largest(v, diff, crossings[0], math.inf), 0.0
        else:
            high_lobe, low_lobe = 0.0, _largest(v, diff, -math.inf, crossings[0])
    else:
        raise MeasureError(
            f"the curves meet {len(crossings)} times; a butterfly meets once (monostable) or three times, "
            "and a stable point outside the swept range leaves one out"
        )

    return Butterfly(
        snm_v=min(high_lobe, low_lobe), lobe_high_v=high_lobe, lobe_low_v=low_lobe, crossings=len(crossings)
    )


def crossing(t, v, level, edge, after=-math.inf, before=math.inf):
    """First time in [after, before] at which v reaches level on the given edge."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge {edge!r} is neither 'rise' nor 'fall'")
    if t.ndim != 1 or v.ndim != 1 or len(t) != len(v):
        raise MeasureError(f"waveform has {t.size} times against {v.size} values")
    if len(t) < 2:
        raise MeasureError(f"waveform has {len(t)} samples, at least 2 are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and math.isfinite(level)):
        raise MeasureError("NaN or infinite values in the waveform or the level")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("sample times do not increase")
    if math.isnan(after) or math.isnan(before) or not after < before:
        raise MeasureError(f"the window from {after} to {before} is empty")

    # take the first pair of samples that reaches the level from the far side inside the window
    if edge == "rise":
        hits = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        hits = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    for i in hits:
        time = float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
        if time > before:
            break
        if time >= after:
            return time
    raise MeasureError(f"the waveform never crosses {level} on a {edge} between {after} and {before}")


def integrated_charge(t, current):
    # integrate a source current over its whole waveform by the trapezoid rule
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or current.shape != t.shape:
        raise MeasureError(f"{t.shape} time points against {current.shape} current points")
    if len(t) < 3:
        raise MeasureError(f"{len(t)} points, at least 3 are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))):
        raise MeasureError("NaN or infinite values in the waveform")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("the time points do not rise")
    return float(np.trapezoid(current, t))


def charge_error_pct(charges, expected):
    # the largest relative difference of several charges from the one they should all carry
    if not charges:
        raise MeasureError("no charge to compare")
    if not (math.isfinite(expected) and expected > 0):
        raise MeasureError(f"the expected charge must be a positive number, not {expected}")
    errors = {}
    for name, charge in charges.items():
        if not math.isfinite(charge):
            raise MeasureError(f"the charge of {name} is not a number: {charge}")
        errors[name] = 100.0 * abs(charge - expected) / expected
    return max(errors.values()), errors
