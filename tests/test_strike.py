"""Strike charge check tests"""

import itertools
import math
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

from sizer import benches
from sizer.benches import STRIKE_SOURCES, BenchError, post_strike, run_bench, strike_charges_fc, write_bench
from sizer.measure import MeasureError, charge_error_pct, integrated_charge

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "strike"
EXTRACTED = ROOT / "build" / "extracted" / "rsp14t.spice"

# charge and time constants of the strike rows
CHARGE_FC = 24.0
TAU_A = 200e-12
TAU_B = 50e-12
ONSET = 100e-12
WINDOW = 2.1e-9
VDD = 1.2


def row_max():
    config = tomllib.loads((ROOT / "signoff" / "rsp14t.toml").read_text())
    rows = [row for row in config.get("spec", []) if row.get("name") == "strike_charge"]
    assert len(rows) == 1, f"{len(rows)} strike_charge rows in the sign-off configuration"
    assert rows[0]["figure"] == "strike.strike_charge_error_pct"
    return float(rows[0]["max"])


def holds(error_pct):
    return error_pct <= row_max()


def truncated_charge_fc(window, charge_fc=CHARGE_FC):
    # I0 (tau_a (1 - exp(-T/tau_a)) - tau_b (1 - exp(-T/tau_b))), with I0 = charge / (tau_a - tau_b)
    amplitude = charge_fc / (TAU_A - TAU_B)
    return amplitude * (TAU_A * (1 - math.exp(-window / TAU_A)) - TAU_B * (1 - math.exp(-window / TAU_B)))


def strike_wave(window, charge_fc=CHARGE_FC, points=2001):
    # sample 0 A before the onset, then steps growing as the square of the time past it
    before = np.linspace(0.0, ONSET, 11)[:-1]
    after = ONSET + window * np.linspace(0.0, 1.0, points) ** 2
    t = np.concatenate((before, after))
    since = np.clip(t - ONSET, 0.0, None)
    amplitude = 1e-15 * charge_fc / (TAU_A - TAU_B)
    current = np.where(t < ONSET, 0.0, amplitude * (np.exp(-since / TAU_A) - np.exp(-since / TAU_B)))
    return t, current


def strike_waves(scales=None, window=WINDOW):
    # give every source exactly 24 fC by the trapezoid rule, then scale the named ones
    scales = scales or {}
    t, current = strike_wave(window)
    unit = 1e-15 * CHARGE_FC / np.trapezoid(current, t)
    waves = {"time": t, "v(vdd)": np.full_like(t, VDD)}
    for name, vector in STRIKE_SOURCES.items():
        waves[vector] = current * unit * scales.get(name, 1.0)
    return waves


# ---------------------------------------------------------------- the rows and the bench agree


def test_strike_constants_match_the_rows_and_the_bench():
    text = (ROOT / "benches" / "strike.sp").read_text()
    params = dict(re.findall(r"(\w+)=(\S+)", next(line for line in text.splitlines() if line.startswith(".param vdd="))))
    print(f"bench parameters {params}, post compares with {benches.STRIKE_CHARGE_FC} fC, row max {row_max()} %")
    assert benches.STRIKE_CHARGE_FC == CHARGE_FC
    assert params == {"vdd": "1.2", "charge": "24f", "tau_a": "200p", "tau_b": "50p", "onset": "100p"}
    assert ".param i0={charge/(tau_a-tau_b)}" in text
    assert "let window_end = 2.2n" in text
    assert sorted(STRIKE_SOURCES.values()) == ["i(@istrike_q[current])", "i(@istrike_s0[current])", "i(@istrike_s1[current])"]


# ---------------------------------------------------------------- integral of a hand waveform


@pytest.mark.parametrize("window", [2.1e-9, 0.5e-9])
def test_integral_of_the_truncated_double_exponential(window):
    t, current = strike_wave(window)
    steps = np.diff(t)
    numeric_fc = 1e15 * integrated_charge(t, current)
    analytic_fc = truncated_charge_fc(window)
    print(f"T = {window * 1e9:g} ns: {len(t)} points, steps {steps.min():.3g} to {steps.max():.3g} s, "
          f"trapezoid {numeric_fc:.6f} fC, analytic {analytic_fc:.6f} fC")
    assert steps.max() > 100 * steps.min()
    assert np.all(current[t < ONSET] == 0.0) and np.any(t < ONSET)
    assert numeric_fc == pytest.approx(analytic_fc, rel=1e-4)


def test_integral_refuses_garbled_waveforms():
    t, current = strike_wave(WINDOW)
    garbled = {
        "NaN current": (t, np.where(t > 1e-9, np.nan, current)),
        "time not rising": (t[::-1], current),
        "repeated time": (np.concatenate(([0.0], t)), np.concatenate(([0.0], current))),
        "unequal lengths": (t, current[:-1]),
        "two points": (t[:2], current[:2]),
    }
    for label, (times, values) in garbled.items():
        print(f"integral of a waveform with {label}")
        with pytest.raises(MeasureError):
            integrated_charge(times, values)


# ---------------------------------------------------------------- error against the row's max


@pytest.mark.parametrize("sign", [+1, -1], ids=["too_large", "too_small"])
@pytest.mark.parametrize("error_pct", [1.99, 2.01])
@pytest.mark.parametrize("source", list(STRIKE_SOURCES))
def test_error_just_inside_and_just_past_the_row(source, error_pct, sign):
    charges = strike_charges_fc(strike_waves({source: 1 + sign * error_pct / 100}))
    worst, errors = charge_error_pct(charges, CHARGE_FC)
    print(f"{source} at {charges[source]:.4f} fC: worst {worst:.6f} %, holds {holds(worst)}")
    assert worst == pytest.approx(error_pct, rel=1e-6)
    assert errors[source] == pytest.approx(error_pct, rel=1e-6)
    assert all(errors[other] < 1e-9 for other in errors if other != source)
    assert holds(worst) == (error_pct < row_max())


@pytest.mark.parametrize("first, second", list(itertools.permutations(STRIKE_SOURCES, 2)))
def test_largest_of_unequal_errors_is_picked_from_either_source(first, second):
    charges = strike_charges_fc(strike_waves({first: 1.01, second: 0.97}))
    worst, errors = charge_error_pct(charges, CHARGE_FC)
    print(f"{first} 1 % over and {second} 3 % under: worst {worst:.6f} %")
    assert worst == pytest.approx(3.0, rel=1e-6)
    assert max(errors, key=errors.get) == second
    assert not holds(worst)


@pytest.mark.parametrize("charges", [{"q": 24.2, "s0": 24.0, "s1": 23.4}, {"s1": 23.4, "s0": 24.0, "q": 24.2}])
def test_largest_error_does_not_depend_on_the_order_of_the_charges(charges):
    worst, errors = charge_error_pct(charges, CHARGE_FC)
    print(f"charges {charges}: worst {worst:.6f} %")
    assert worst == pytest.approx(2.5, rel=1e-9)
    assert errors["q"] == pytest.approx(100 * 0.2 / 24, rel=1e-9)


@pytest.mark.parametrize(
    "charges, expected",
    [({}, CHARGE_FC), ({"q": math.nan, "s0": 24.0, "s1": 24.0}, CHARGE_FC), ({"q": 24.0}, 0.0), ({"q": 24.0}, math.nan)],
    ids=["no_charge", "nan_charge", "zero_expected", "nan_expected"],
)
def test_error_refuses_missing_or_garbled_charges(charges, expected):
    print(f"charges {charges} against {expected}")
    with pytest.raises(MeasureError):
        charge_error_pct(charges, expected)


def test_window_cut_at_500_ps_fails_the_row():
    t, current = strike_wave(0.5e-9)
    charges = strike_charges_fc({"time": t, **{vector: current for vector in STRIKE_SOURCES.values()}})
    worst, _ = charge_error_pct(charges, CHARGE_FC)
    expected = 100 * (1 - truncated_charge_fc(0.5e-9) / CHARGE_FC)
    print(f"window of 500 ps: charges {charges}, worst {worst:.3f} % against {expected:.3f} % analytic")
    assert worst == pytest.approx(expected, abs=0.01)
    assert 10.5 < worst < 11.5
    assert not holds(worst)


# ---------------------------------------------------------------- raw files


def case_raw(case):
    # the case files end in .txt, because the repository ignores raw files
    return CASES / f"{case}.txt"


def strike_folder(tmp_path, case):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copyfile(case_raw(case), folder / "strike.raw")
    return folder


def test_spicelib_reads_an_ascii_raw_file(tmp_path):
    # spicelib takes the dialect from the Command line, which the case files give as ngspice
    shutil.copyfile(case_raw("five_points.raw"), tmp_path / "five_points.raw")
    raw = RawRead(str(tmp_path / "five_points.raw"), verbose=False)
    print(f"five_points.raw: traces {raw.get_trace_names()}")
    assert raw.get_trace_names() == ["time", "v(vdd)", *STRIKE_SOURCES.values()]
    assert list(raw.get_trace("time").get_wave()) == [0.0, 1e-10, 2e-10, 3e-10, 2.2e-9]
    assert list(raw.get_trace("i(@istrike_s1[current])").get_wave()) == [0.0, 0.0, 2.424e-4, 0.0, 0.0]


def test_post_reads_each_source_of_a_raw_file(tmp_path):
    figures = dict(post_strike(strike_folder(tmp_path, "five_points.raw")))
    print(f"five_points.raw: {figures}")
    assert figures["charge_q_numpy_fc"] == pytest.approx(24.0, rel=1e-12)
    assert figures["charge_s0_numpy_fc"] == pytest.approx(24.0, rel=1e-12)
    assert figures["charge_s1_numpy_fc"] == pytest.approx(24.24, rel=1e-12)
    assert figures["strike_charge_error_pct"] == pytest.approx(1.0, rel=1e-9)
    assert holds(figures["strike_charge_error_pct"])


def test_post_fails_without_a_raw_file(tmp_path):
    print("folder without strike.raw")
    with pytest.raises(BenchError, match="missing"):
        post_strike(tmp_path)


@pytest.mark.parametrize(
    "case, message",
    [
        ("garbled.raw", "cannot read"),
        ("four_of_five_points.raw", "cannot read"),
        ("no_s1_source.raw", "istrike_s1"),
        ("nan_current.raw", "NaN"),
        ("time_not_rising.raw", "do not rise"),
    ],
)
def test_post_fails_on_a_garbled_raw_file(tmp_path, case, message):
    folder = strike_folder(tmp_path, case)
    with pytest.raises(BenchError, match=re.escape(message)) as error:
        post_strike(folder)
    print(f"{case}: {error.value}")


# ---------------------------------------------------------------- ngspice runs


def strike_run(tmp_path, template=None):
    assert EXTRACTED.is_file(), f"the extracted cell is missing: {EXTRACTED}"
    deck = write_bench("strike", "tt", 27, cell=EXTRACTED, folder=tmp_path / "strike", template=template)
    return run_bench("strike", deck.parent)


def test_strike_bench_delivers_the_truncated_charge(tmp_path):
    figures = strike_run(tmp_path)
    analytic_fc = truncated_charge_fc(WINDOW)
    for name in STRIKE_SOURCES:
        measured, numeric = figures[f"charge_{name}_fc"], figures[f"charge_{name}_numpy_fc"]
        print(f"{name}: flip {figures[f'flip_{name}']}, .meas {measured} fC, numpy {numeric} fC, analytic {analytic_fc:.5f} fC")
        assert figures[f"flip_{name}"] == [0.0]
        assert len(measured) == len(numeric) == 1
        assert abs(measured[0] - numeric[0]) < 0.01
        assert measured[0] == pytest.approx(analytic_fc, rel=1e-3)
        assert numeric[0] == pytest.approx(analytic_fc, rel=1e-3)
    print(f"strike_charge_error_pct = {figures['strike_charge_error_pct']}")
    assert len(figures["strike_charge_error_pct"]) == 1
    assert figures["strike_charge_error_pct"][0] < 0.1


def test_amplitude_without_tau_b_fails_the_row(tmp_path):
    # take I0 = charge / tau_a, which delivers 150/200 of the charge
    text = benches.template_path("strike").read_text()
    assert text.count(".param i0={charge/(tau_a-tau_b)}") == 1
    template = tmp_path / "strike_i0_over_tau_a.sp"
    template.write_text(text.replace(".param i0={charge/(tau_a-tau_b)}", ".param i0={charge/tau_a}"))
    figures = strike_run(tmp_path, template)
    error = figures["strike_charge_error_pct"]
    print(f"I0 = charge / tau_a: strike_charge_error_pct = {error}")
    assert len(error) == 1
    assert 24 < error[0] < 26
    assert not holds(error[0])
