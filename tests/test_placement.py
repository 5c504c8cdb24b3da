"""Placement check tests"""

import json
import math
import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from placement_cell import draw_cell
from sizer.layout import placement, rsp14t
from sizer.sizing import load_sizing

ROOT = Path(__file__).resolve().parents[1]
LOCKED = ROOT / "signoff" / "rsp14t.placement.toml"
PROJECT = ROOT / "signoff" / "rsp14t.placement.project.toml"
CASES = ROOT / "tests" / "cases" / "placement"


def check(tmp_path, gds, limits=(LOCKED, PROJECT)):
    out = tmp_path / "placement.json"
    arguments = ["--gds", str(gds), "--out", str(out)]
    for path in limits:
        arguments += ["--limits", str(path)]
    code = placement.main(arguments)
    return code, json.loads(out.read_text())


def pair(report, row, other):
    return next(item for item in report["pairs"] if item["row"] == row and item["other"] == other)


def row_summary(report, row):
    return next(item for item in report["rows"] if item["row"] == row)


def draw(tmp_path, **options):
    gds = tmp_path / "rsp14t.gds"
    draw_cell(gds, **options)
    return gds


def test_clean_cell_passes(tmp_path):
    code, report = check(tmp_path, draw(tmp_path))
    assert code == 0
    assert report["pass"] and not report["errors"]
    assert len(report["pairs"]) == 22
    assert len(report["rows"]) == 8
    assert report["identity"]["pass"]
    assert sorted(report["identity"]["internal_nets"]) == ["a0", "a3", "a6", "a7"]


@pytest.mark.parametrize("site, row, other, gap, passes", [
    ("N0", "n0_from_q_nmos", "N2", 1.495, False),
    ("N0", "n0_from_q_nmos", "N2", 1.5, True),
    ("N0", "n0_from_q_nmos", "N2", 1.505, True),
    ("N3", "n3_from_qb_nmos", "N1", 1.495, False),
    ("N3", "n3_from_qb_nmos", "N1", 1.5, True),
    ("N3", "n3_from_qb_nmos", "N1", 1.505, True),
    ("P3", "p2_from_p3", "P3", 1.495, False),
    ("P3", "p2_from_p3", "P3", 1.505, True),
])
def test_gap_at_limit(tmp_path, site, row, other, gap, passes):
    code, report = check(tmp_path, draw(tmp_path, gaps={site: gap}))
    measured = pair(report, row, other)
    assert measured["distance_um"] == pytest.approx(gap, abs=1e-6)
    assert measured["pass"] is passes
    assert row_summary(report, row)["pass"] is passes
    assert report["identity"]["pass"]
    assert code == (0 if passes else 1)


# rows whose device stands between its two listed devices in the toy cell: (device, left, right)
BETWEEN = {"n0_from_q_nmos": ("N0", "N2", "N5"), "n3_from_qb_nmos": ("N3", "N1", "N4")}


@pytest.mark.parametrize("row", sorted(BETWEEN))
@pytest.mark.parametrize("gap_left, gap_right, nearest", [
    (1.8, 2.4, "left"),
    (2.4, 1.8, "right"),
    (1.4, 2.0, "left"),
    (2.0, 1.4, "right"),
])
def test_row_reports_least(tmp_path, row, gap_left, gap_right, nearest):
    device, left, right = BETWEEN[row]
    code, report = check(tmp_path, draw(tmp_path, gaps={device: gap_left, right: gap_right}))
    summary = row_summary(report, row)
    assert summary["least_other"] == (left if nearest == "left" else right)
    assert summary["least_um"] == pytest.approx(min(gap_left, gap_right), abs=1e-6)
    assert summary["pass"] is (min(gap_left, gap_right) >= 1.5)
    assert code == (0 if summary["pass"] else 1)


def test_distance_matches_hand_calculation(tmp_path):
    # lift N2 by 0.8 um so that the nearest points are the corners of the two Activ shapes
    gds = draw(tmp_path, gaps={"N0": 1.6}, lifts={"N2": 0.8})

    # take the nearest corners from the drawing, N2 at x 0 to 1.2 and y 0.8 to 1.3, N0 from x 2.8 at y 0 to 0.5
    n2_corner = (0.5 + 0.2 + 0.5, 0.8)
    n0_corner = (1.2 + 1.6, 0.0 + 0.5)
    expected = math.sqrt((n0_corner[0] - n2_corner[0]) ** 2 + (n2_corner[1] - n0_corner[1]) ** 2)

    code, report = check(tmp_path, gds)
    assert code == 0
    assert abs(pair(report, "n0_from_q_nmos", "N2")["distance_um"] - expected) <= 0.001


@pytest.mark.parametrize("second, distance", [
    (db.Box(1000, 0, 2000, 500), 0.0),
    (db.Box(900, 100, 2000, 400), 0.0),
    (db.Box(200, 100, 300, 200), 0.0),
    (db.Box(1300, 900, 2000, 1500), 500.0),
    (db.Box(-700, 600, -300, 900), math.hypot(300, 100)),
])
def test_polygon_distance(second, distance):
    # try touching, overlapping, contained, above and corner to corner
    first = db.Polygon(db.Box(0, 0, 1000, 500))
    other = db.Polygon(second)
    assert placement.polygon_distance(first, other) == pytest.approx(distance)
    assert placement.polygon_distance(other, first) == pytest.approx(distance)


def test_missing_label_fails(tmp_path):
    def drop_n3(labels):
        del labels["N3"]
        return labels

    code, report = check(tmp_path, draw(tmp_path, edit_labels=drop_n3))
    assert code != 0 and not report["pass"]
    assert any(error.startswith("N3:") for error in report["errors"])


def test_duplicated_label_fails(tmp_path):
    def double_n3(labels):
        labels["N3"] = labels["N3"] + labels["N4"]
        return labels

    code, report = check(tmp_path, draw(tmp_path, edit_labels=double_n3))
    assert code != 0 and not report["pass"]
    assert any("N3" in error and "2 times" in error for error in report["errors"])


def test_label_off_activ_fails(tmp_path):
    def lift_n3(labels):
        x, y = labels["N3"][0]
        labels["N3"] = [(x, y + 3.0)]
        return labels

    code, report = check(tmp_path, draw(tmp_path, edit_labels=lift_n3))
    assert code != 0 and not report["pass"]
    assert any("N3: no Activ" in error for error in report["errors"])


def test_wrong_top_cell_fails(tmp_path):
    code, report = check(tmp_path, draw(tmp_path, top="other"))
    assert code != 0 and not report["pass"]
    assert "top cell rsp14t not found" in report["errors"][0]


def test_missing_gds_fails(tmp_path):
    code, report = check(tmp_path, tmp_path / "absent.gds")
    assert code != 0 and not report["pass"]
    assert "GDS not found" in report["errors"][0]


@pytest.mark.parametrize("case, message", [
    ("garbled.toml", "not valid TOML"),
    ("unknown_key.toml", "unknown key tolerance_um"),
    ("unknown_row_key.toml", "unknown key max_um"),
    ("text_min.toml", "is not a number"),
    ("no_min.toml", "missing key min_um"),
    ("no_from.toml", "missing key from"),
    ("unknown_device.toml", "unknown device 'N6'"),
    ("no_rows.toml", "no [[separation]] rows"),
    ("doubled_row.toml", "p2_from_p3 given more than once"),
    ("absent.toml", "limits file not found"),
    ("zero_min.toml", "min_um 0 must be a positive number"),
    ("negative_min.toml", "min_um -1.5 must be a positive number"),
    ("infinite_min.toml", "min_um inf must be a positive number"),
    ("boolean_min.toml", "min_um True is not a number"),
    ("empty_from.toml", "from must be a non-empty list"),
    ("own_from.toml", "from lists N3 itself"),
    ("repeated_from.toml", "from repeats a device"),
])
def test_bad_limits_fail(tmp_path, case, message):
    code, report = check(tmp_path, draw(tmp_path), limits=(LOCKED, CASES / case))
    assert code != 0 and not report["pass"]
    assert message in report["errors"][0]


def test_project_rows():
    rows = {row["name"]: row for row in placement.load_limits([LOCKED, PROJECT])}
    assert rows["n0_from_q_nmos"] == {"name": "n0_from_q_nmos", "device": "N0",
                                      "from": ["N2", "N5"], "min_um": 1.5}
    assert rows["n3_from_qb_nmos"] == {"name": "n3_from_qb_nmos", "device": "N3",
                                       "from": ["N1", "N4"], "min_um": 1.5}
    assert len(rows) == 8


def test_swapped_nets_fail_identity(tmp_path):
    code, report = check(tmp_path, draw(tmp_path, swap_n0_n3=True))
    assert code == 1 and not report["pass"]
    assert all(item["pass"] for item in report["pairs"]) and not report["errors"]
    failed = sorted(item["device"] for item in report["identity"]["devices"] if not item["pass"])
    assert failed == ["N0", "N3"]
    assert any(error.startswith("N0: nets") for error in report["identity"]["errors"])


def test_two_labels_on_one_device_fail(tmp_path):
    def n3_on_n1(labels):
        labels["N3"] = labels["N1"]
        return labels

    code, report = check(tmp_path, draw(tmp_path, edit_labels=n3_on_n1))
    assert code != 0 and not report["identity"]["pass"]
    errors = report["identity"]["errors"]
    assert any("labels N1, N3 sit on one device" in error for error in errors)
    assert any("has no label" in error for error in errors)


def test_label_beside_channel_fails(tmp_path):
    def shift_n3(labels):
        x, y = labels["N3"][0]
        labels["N3"] = [(x - 0.3, y)]
        return labels

    code, report = check(tmp_path, draw(tmp_path, edit_labels=shift_n3))
    assert code != 0 and not report["identity"]["pass"]
    assert any("N3: label" in error and "no extracted device" in error
               for error in report["identity"]["errors"])


def test_split_internal_net_fails(tmp_path):
    code, report = check(tmp_path, draw(tmp_path, open_a6=True))
    assert code == 1 and not report["identity"]["pass"]
    failed = sorted(item["device"] for item in report["identity"]["devices"] if not item["pass"])
    assert failed == ["P4", "P6"]


def test_shared_internal_net_fails(tmp_path):
    code, report = check(tmp_path, draw(tmp_path, short_a0_a7=True))
    assert code == 1 and not report["identity"]["pass"]
    assert any("a0 and a7 share" in error for error in report["identity"]["errors"])


def test_command_line(tmp_path):
    gds = draw(tmp_path)
    out = tmp_path / "layout" / "placement.json"
    command = [sys.executable, "-m", "sizer.layout.placement", "--gds", str(gds),
               "--limits", str(LOCKED), "--limits", str(PROJECT), "--out", str(out)]
    finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(finished.stdout)
    assert finished.returncode == 0
    assert "least n0_from_q_nmos: 2.000 um to N2" in finished.stdout
    assert json.loads(out.read_text())["pass"]


def write_generated_cell(path, drop_layers=()):
    cell = rsp14t.build(load_sizing(ROOT / "sizing" / "rsp14t.toml"))
    if drop_layers:
        cell.filter(list(drop_layers), remove=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(path)
    return path


def test_generated_cell_passes_through_metal3(tmp_path):
    print("checking the generated cell, whose word line and a6 run on Metal3")
    code, report = check(tmp_path, write_generated_cell(tmp_path / "rsp14t.gds"))
    assert code == 0 and report["identity"]["pass"]


def test_generated_cell_without_via2_fails(tmp_path):
    print("checking the generated cell with every Via2 removed")
    code, report = check(tmp_path, write_generated_cell(tmp_path / "rsp14t.gds", [(29, 0)]))
    assert code == 1 and not report["identity"]["pass"]
    failed = sorted(item["device"] for item in report["identity"]["devices"] if not item["pass"])
    print(f"devices that fail: {failed}")
    assert {"N4", "N5"} <= set(failed)
