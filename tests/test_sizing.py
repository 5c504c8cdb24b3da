"""Sizing loader tests"""

from pathlib import Path

import pytest

from sizer.sizing import Device, SizingError, load_sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizing"
COMMITTED = ROOT / "sizing" / "rsp14t.toml"


def test_committed_sizing_loads_with_the_accepted_values():
    sizing = load_sizing(COMMITTED)
    print(f"loaded {COMMITTED.name}: {len(sizing.devices)} devices")

    # trial 165 of the sizing study, accepted on 23 December 2026
    assert sizing.kit == "ihp-sg13g2"
    assert sizing.cell == "rsp14t"
    assert len(sizing.devices) == 14
    for name in ("P2", "P3", "P4", "P6"):
        assert sizing.devices[name] == Device(2.12, 0.13)
    for name in ("P0", "P1", "P5", "P7"):
        assert sizing.devices[name] == Device(0.315, 0.245)
    for name in ("N1", "N2"):
        assert sizing.devices[name] == Device(2.63, 0.13)
    for name in ("N0", "N3"):
        assert sizing.devices[name] == Device(2.485, 0.13)
    for name in ("N4", "N5"):
        assert sizing.devices[name] == Device(2.35, 0.13)


def test_feasibility_sizing_loads_with_its_values():
    sizing = load_sizing(ROOT / "tests" / "cases" / "layout" / "rsp14t_first.toml")
    for name in ("P0", "P1", "P2", "P3", "P4", "P5", "P6", "P7"):
        assert sizing.devices[name] == Device(0.15, 0.13)
    for name in ("N0", "N1", "N2", "N3"):
        assert sizing.devices[name] == Device(0.5, 0.13)
    for name in ("N4", "N5"):
        assert sizing.devices[name] == Device(0.3, 0.13)


def test_width_exactly_at_minimum_loads():
    sizing = load_sizing(CASES / "width_at_min.toml")
    assert sizing.devices["N4"] == Device(0.15, 0.13)


def test_one_grid_step_above_minimum_loads():
    sizing = load_sizing(CASES / "on_grid.toml")
    assert sizing.devices["N1"] == Device(0.155, 0.135)


@pytest.mark.parametrize(
    "case, message",
    [
        ("width_under_min", r"device N4: width 0\.145 um is under the kit minimum of 0\.15 um"),
        ("length_under_min", r"device P2: length 0\.125 um is under the kit minimum of 0\.13 um"),
        ("off_grid", r"device N1: w_um = 0\.1525 um is off the 0\.005 um grid"),
        ("length_off_grid", r"device P0: l_um = 0\.1325 um is off the 0\.005 um grid"),
        ("nokit", r"kit is 'nokit', expected 'ihp-sg13g2'"),
        ("missing_kit_key", r"missing top-level key 'kit'"),
        ("unknown_top_key", r"unknown top-level key 'corner'"),
        ("wrong_cell", r"cell is 'strongarm', expected 'rsp14t'"),
        ("devices_not_table", r"'devices' must be a table"),
        ("missing_device", r"device P7 is missing"),
        ("unknown_device", r"device N6 is unknown"),
        ("device_not_table", r"device P6: expected a table"),
        ("unknown_key", r"device P5: unknown key 'nf'"),
        ("missing_key", r"device P5: missing key 'l_um'"),
        ("non_numeric", r"device N0: w_um = '0\.5' is not a number"),
        ("not_finite", r"device N0: w_um = nan is not a number"),
        ("garbled", r"not valid TOML"),
    ],
)
def test_bad_sizing_is_rejected(case, message):
    path = CASES / f"{case}.toml"
    with pytest.raises(SizingError, match=message) as caught:
        load_sizing(path)
    print(f"{case}: {caught.value}")

    # expect the file named in the message
    assert str(path) in str(caught.value)


def test_missing_file_is_rejected(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(SizingError, match=r"absent\.toml: cannot read the sizing file"):
        load_sizing(path)


def test_sizing_error_is_a_value_error():
    assert issubclass(SizingError, ValueError)
