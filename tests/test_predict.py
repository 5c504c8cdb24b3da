"""Prediction table tests"""

import hashlib
import math
import os
import time
from pathlib import Path

import pytest

from sizer import equations, predict
from sizer.netlist import write_netlist
from sizer.sizing import load_sizing

from fault_copy import n4_wide_sizing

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


def sizings(tmp_path):
    # the committed sizing and the n4_wide one, each with the netlist written from it
    committed = ROOT / "sizing" / "rsp14t.toml"
    n4_wide = n4_wide_sizing(tmp_path)
    return {
        "committed": (committed, write_netlist(load_sizing(committed), tmp_path / "committed.spice")),
        "n4_wide": (n4_wide, write_netlist(load_sizing(n4_wide), tmp_path / "n4_wide.spice")),
    }


@pytest.mark.parametrize("sizing, netlist, width", [("committed", "n4_wide", "2.6"), ("n4_wide", "committed", "2.35")],
                         ids=["n4_wide_netlist", "n4_wide_sizing"])
def test_a_netlist_of_another_sizing_is_refused(tmp_path, sizing, netlist, width):
    views = sizings(tmp_path)
    sizing_path, netlist_path = views[sizing][0], views[netlist][1]
    with pytest.raises(predict.PredictionError, match=f"not the netlist of .* line 17 reads 'XN4 BLB WL QB VSS sg13_lv_nmos w={width}u") as error:
        predict.check_netlist(sizing_path, netlist_path)
    print(error.value)


def test_the_netlist_of_the_sizing_is_hashed(tmp_path):
    sizing_path, netlist_path = sizings(tmp_path)["committed"]
    digest = predict.check_netlist(sizing_path, netlist_path)
    print(f"{netlist_path}: {digest}")
    assert digest == hashlib.sha256(netlist_path.read_bytes()).hexdigest()


@pytest.mark.parametrize(
    "edit, line",
    [
        (lambda text: text.removesuffix("\n"), 19),
        (lambda text: text.replace(".ends\n", ""), 18),
        (lambda text: text + "* one more line\n", 19),
        (lambda text: text.replace("* rsp14t:", "* RSP14T:"), 1),
    ],
    ids=["no_last_newline", "no_ends", "one_line_more", "title"],
)
def test_a_netlist_edited_after_it_was_written_is_refused(tmp_path, edit, line):
    sizing_path, netlist_path = sizings(tmp_path)["committed"]
    netlist_path.write_text(edit(netlist_path.read_text()))
    with pytest.raises(predict.PredictionError, match=f"not the netlist of .*: line {line} reads") as error:
        predict.check_netlist(sizing_path, netlist_path)
    print(error.value)


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(predict.PredictionError, match="none.spice: cannot read"):
        predict.check_netlist(ROOT / "sizing" / "rsp14t.toml", tmp_path / "none.spice")


def test_predict_refuses_the_netlist_of_another_sizing_before_it_runs(tmp_path):
    views = sizings(tmp_path)
    with pytest.raises(predict.PredictionError, match="not the netlist of"):
        predict.predict(views["committed"][0], ROOT / "sizing" / "strongarm.toml", None, 1, netlist_path=views["n4_wide"][1])


def views_aged(tmp_path, netlist_age, gds_age):
    # an extraction written now, beside a netlist and a layout the given seconds older
    now = time.time()
    paths = {}
    for name, age in (("extracted.spice", 0), ("netlist.spice", netlist_age), ("cell.gds", gds_age)):
        path = tmp_path / name
        path.write_text(f"{name}\n")
        os.utime(path, (now - age, now - age))
        paths[name] = path
    return paths["extracted.spice"], paths["netlist.spice"], paths["cell.gds"]


@pytest.mark.parametrize(
    "netlist_age, gds_age, newer",
    [(-1, 10, "netlist.spice"), (10, -1, "cell.gds"), (-0.01, 10, "netlist.spice")],
    ids=["netlist_newer", "gds_newer", "netlist_newer_by_10_ms"],
)
def test_an_extraction_older_than_its_views_is_refused(tmp_path, netlist_age, gds_age, newer):
    extracted, netlist, gds = views_aged(tmp_path, netlist_age, gds_age)
    with pytest.raises(predict.PredictionError, match=f"extracted.spice is older than .*{newer}") as error:
        predict.check_extracted(extracted, [netlist, gds])
    print(error.value)


@pytest.mark.parametrize("netlist_age, gds_age", [(0, 0), (1, 10), (10, 1)], ids=["same_time", "netlist_later", "gds_later"])
def test_an_extraction_as_new_as_its_views_is_hashed(tmp_path, netlist_age, gds_age):
    extracted, netlist, gds = views_aged(tmp_path, netlist_age, gds_age)
    assert predict.check_extracted(extracted, [netlist, gds]) == hashlib.sha256(b"extracted.spice\n").hexdigest()


def test_an_extraction_beside_a_missing_layout_is_refused(tmp_path):
    extracted, netlist, _ = views_aged(tmp_path, 1, 1)
    with pytest.raises(predict.PredictionError, match="none.gds: cannot read .*, so the age of .* cannot be checked"):
        predict.check_extracted(extracted, [netlist, tmp_path / "none.gds"])


def test_the_sources_of_the_cell_name_each_view_or_none(tmp_path):
    sizing_path, netlist_path = sizings(tmp_path)["committed"]
    extracted, _, gds = views_aged(tmp_path, 1, 1)
    sources = predict.cell_sources(sizing_path, netlist_path, extracted, gds)
    print(sources)
    assert sources == (
        str(netlist_path), hashlib.sha256(netlist_path.read_bytes()).hexdigest(),
        str(extracted), hashlib.sha256(extracted.read_bytes()).hexdigest(),
    )
    assert predict.cell_sources(sizing_path, None, None, gds) == predict.NO_SOURCES


def comparator_netlist(tmp_path, sizing):
    return write_netlist(load_sizing(sizing, cell="strongarm"), tmp_path / "strongarm.spice")


def test_the_comparator_netlist_of_its_sizing_is_hashed_with_no_extraction(tmp_path):
    sizing = ROOT / "tests" / "cases" / "strongarm" / "valid.toml"
    netlist = comparator_netlist(tmp_path, sizing)
    sources = predict.comparator_sources(sizing, netlist)
    print(sources)
    assert sources == (str(netlist), hashlib.sha256(netlist.read_bytes()).hexdigest(), predict.NO_NETLIST, "")
    assert predict.comparator_sources(sizing, None) == predict.NO_SOURCES


def test_a_comparator_netlist_of_another_sizing_is_refused(tmp_path):
    sizing = ROOT / "tests" / "cases" / "strongarm" / "valid.toml"
    netlist = comparator_netlist(tmp_path, sizing)
    netlist.write_text(netlist.read_text().replace(" w=", " w=1", 1))
    with pytest.raises(predict.PredictionError, match="not the netlist of .* --comparator") as error:
        predict.comparator_sources(sizing, netlist)
    print(error.value)


def test_a_missing_comparator_netlist_is_refused(tmp_path):
    with pytest.raises(predict.PredictionError, match="none.spice: cannot read"):
        predict.comparator_sources(ROOT / "tests" / "cases" / "strongarm" / "valid.toml", tmp_path / "none.spice")
