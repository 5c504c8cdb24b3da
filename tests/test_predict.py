"""Prediction table tests"""

import math
from pathlib import Path

import pytest

from sizer import equations, predict

ROOT = Path(__file__).resolve().parent.parent


def line(row, corner, temp, value, limit=">= 120"):
    return ("rsp14t", row, "snm.read_snm_mv", corner, temp, value, "mV", limit, predict.NOT_MEASURED, "")


def test_every_point_of_both_specifications_is_listed():
    points = predict.read_rows("rsp14t", predict.LIMITS["rsp14t"]) + predict.read_rows("strongarm", predict.LIMITS["strongarm"])
    counts = {}
    for block, row, corner, temp in points:
        counts[row["name"]] = counts.get(row["name"], 0) + 1
    print(counts)

    # five corners at three temperatures, the slow corner alone, three corners, and the layout once
    assert counts["hold_snm"] == counts["read_snm"] == counts["write_margin"] == counts["leakage"] == 15
    assert counts["write_time"] == 3
    assert counts["strike_q"] == counts["strike_s0"] == counts["strike_s1"] == counts["strike_mc"] == 9
    assert counts["area"] == 1
    assert counts["decides"] == counts["decision_time"] == 15
    assert counts["decides_mismatch"] == counts["offset_sigma"] == 9


def test_a_row_naming_an_undefined_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n\n'
        '[[spec]]\nname = "hold_snm"\nfigure = "snm.hold_snm_mv"\nmin = 200\ncell = "rsp14t"\ncorners = ["xx"]\n'
    )
    with pytest.raises(predict.PredictionError, match="names corner xx"):
        predict.read_rows("rsp14t", path)


def test_a_missing_specification_fails(tmp_path):
    with pytest.raises(predict.PredictionError, match="cannot read"):
        predict.read_rows("rsp14t", tmp_path / "none.toml")


@pytest.mark.parametrize("first, second", [(130.0, 150.0), (150.0, 130.0)], ids=["least_first", "least_last"])
def test_tightest_point_takes_the_least_figure_in_both_orders(first, second):
    lines = [line("read_snm", "ff", 125, first), line("read_snm", "ss", -40, second)]
    expected = ("ff", 125) if first < second else ("ss", -40)
    assert predict.tightest(lines, "read_snm") == expected


def test_tightest_point_skips_the_continuous_figures_and_needs_a_row():
    lines = [line("read_snm", "tt", 27, 140.0), line("read_snm", "ff", 125, 10.0, limit="")]
    assert predict.tightest(lines, "read_snm") == ("tt", 27)
    with pytest.raises(predict.PredictionError, match="no prediction of row write_margin"):
        predict.tightest(lines, "write_margin")


@pytest.mark.parametrize(
    "charge_fc, flipped, expected",
    [(23.9, True, 1.0), (24.0, True, 1.0), (24.1, True, 0.0), (math.nan, False, 0.0)],
    ids=["below", "at", "above", "no_flip"],
)
def test_weakest_node_flips_at_the_row_charge_or_less(charge_fc, flipped, expected):
    critical = equations.CriticalCharge("QB", charge_fc, flipped, "")
    assert predict.flips_at_row_charge(critical) == expected


def test_a_row_whose_bench_has_no_prediction_fails(tmp_path, monkeypatch):
    path = tmp_path / "limits.toml"
    path.write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n\n'
        '[[spec]]\nname = "noise"\nfigure = "noise.noise_uv"\nmax = 10\ncell = "rsp14t"\n'
    )
    monkeypatch.setitem(predict.LIMITS, "rsp14t", path)
    with pytest.raises(predict.PredictionError, match="no prediction for bench noise"):
        predict.predict(ROOT / "sizing" / "rsp14t.toml", ROOT / "sizing" / "strongarm.toml", None, 1)
