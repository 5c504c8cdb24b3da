"""Ratio screen and its table"""

import math
from dataclasses import replace
from pathlib import Path
from types import MappingProxyType

import pytest

from sizer import devices, equations, screen
from sizer.benches import run_bench, write_bench
from sizer.netlist import write_netlist
from sizer.screen import ScreenError, read_table
from sizer.sizing import Device, load_sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "screen"
HAND_TABLE = CASES / "table.csv"
BASE = load_sizing(ROOT / "sizing" / "rsp14t.toml")
BOX_UM = (devices.MIN_WIDTH_UM, 3.0)


def trial(access_w_um, pullup_w_um, pulldown_w_um, pullup_l_um=0.13, others=()):
    sizing = screen.grid_sizing(BASE, access_w_um, pullup_w_um, pulldown_w_um)
    widths = dict(sizing.devices)
    for name in ("P2", "P3", "P4", "P6"):
        widths[name] = Device(w_um=pullup_w_um, l_um=pullup_l_um)
    widths.update(others)
    return replace(sizing, devices=MappingProxyType(widths))


def edited(tmp_path, old, new, count=1):
    text = HAND_TABLE.read_text()
    assert text.count(old) >= count, f"the hand table holds no {old!r}"
    path = tmp_path / "table.csv"
    path.write_text(text.replace(old, new, count))
    return path


# ---------------------------------------------------------------- pick and read


@pytest.mark.parametrize("ff, fs", [(1.2, 1.3), (1.3, 1.2)], ids=["fs_greater", "ff_greater"])
def test_greater_of_two_least_ratios_in_both_orders(ff, fs):
    assert screen.greater_of(ff, fs) == 1.3


@pytest.mark.parametrize("ff, fs", [(math.nan, 1.2), (1.2, math.inf), (None, 1.2)])
def test_greater_of_refuses_a_missing_ratio(ff, fs):
    with pytest.raises(ScreenError, match="not a number"):
        screen.greater_of(ff, fs)


def test_hand_table_reads_with_its_axes():
    table = read_table(HAND_TABLE)
    assert table.access_w_um == (0.25, 1.0, 4.0)
    assert table.pullup_w_um == (0.25, 1.0, 8.0)
    assert table.least_read_ratio(1.0, 1.0) == pytest.approx(1.0)
    assert table.least_read_ratio(0.25, 0.25) == pytest.approx(1.6)
    assert table.greatest_write_ratio(4.0, 8.0) == pytest.approx(0.125)


def test_interpolation_between_nodes_by_hand():
    # access 2 um lies halfway between 1 and 4 um in log, pull-up 2 um a third of the way from 1 to 8 um;
    # least = 1/3 * 1.0 + 1/3 * 0.75 + 1/6 * 0.85 + 1/6 * 0.6 = 0.825, greatest = (0.5 + 0.125) / 2 = 0.3125
    table = read_table(HAND_TABLE)
    assert table.least_read_ratio(2.0, 2.0) == pytest.approx(0.825, abs=1e-12)
    assert table.greatest_write_ratio(2.0, 2.0) == pytest.approx(0.3125, abs=1e-12)


@pytest.mark.parametrize(
    "access, pullup",
    [(0.2499, 1.0), (4.001, 1.0), (1.0, 0.2499), (1.0, 8.001), (0.0, 1.0), (math.nan, 1.0)],
    ids=["access_under", "access_over", "pullup_under", "pullup_over", "zero", "nan"],
)
def test_a_point_outside_the_grid_is_refused(access, pullup):
    table = read_table(HAND_TABLE)
    with pytest.raises(ScreenError):
        table.least_read_ratio(access, pullup)
    with pytest.raises(ScreenError):
        table.greatest_write_ratio(access, pullup)


def test_the_grid_edges_themselves_are_inside():
    table = read_table(HAND_TABLE)
    assert table.least_read_ratio(0.25, 8.0) == pytest.approx(1.1)
    assert table.least_read_ratio(4.0, 0.25) == pytest.approx(1.0)


def test_a_missing_table_is_refused(tmp_path):
    with pytest.raises(ScreenError, match="cannot read"):
        read_table(tmp_path / "none.csv")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("1,1,1,0.95,1,1,0.5", "1,1,1,0.95,1,1", "6 fields, expected 7"),
        ("1,1,1,0.95,1,1,0.5", "1,1,1,0.95,1,one,0.5", "is not a number"),
        ("access_w_um,", "access_width_um,", "the columns are"),
        ("1,1,1,0.95,1,1,0.5", "1,1,1,0.95,1,1,nan", "not a positive finite number"),
        ("1,1,1,0.95,1,1,0.5", "1,1,1,0.95,1,1,inf", "not a positive finite number"),
        ("1,1,1,0.95,1,1,0.5", "1,1,1,0.95,1,1,0", "not a positive finite number"),
        ("1,1,1,0.95,1,1,0.5\n", "", "the grid is incomplete"),
        ("1,1,1,0.95,1,1,0.5", "1,0.25,1,0.95,1,1,0.5", "is repeated"),
        ("1,1,1,0.95,1,1,0.5", "1,1,1,0.95,0.95,1,0.5", "not the greater"),
    ],
    ids=["short_line", "word", "renamed_column", "nan", "inf", "zero", "incomplete", "repeated", "least_not_greater"],
)
def test_a_garbled_table_is_refused(tmp_path, old, new, message):
    with pytest.raises(ScreenError, match=message):
        read_table(edited(tmp_path, old, new))


def test_a_table_of_one_access_width_is_refused(tmp_path):
    lines = HAND_TABLE.read_text().splitlines()
    kept = [line for line in lines if line.startswith(("#", "access", "1,"))]
    path = tmp_path / "table.csv"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(ScreenError, match="1 access width"):
        read_table(path)


def test_an_empty_table_is_refused(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("# a note and nothing else\n")
    with pytest.raises(ScreenError, match="no header"):
        read_table(path)


# ---------------------------------------------------------------- the screen at its limits


@pytest.mark.parametrize(
    "pulldown, passed, shortfall",
    [(0.91, True, 0.09), (0.89, False, 0.11)],
    ids=["read_0.91", "read_0.89"],
)
def test_read_ratio_just_inside_and_just_outside(pulldown, passed, shortfall):
    # least read ratio 1.0 and greatest write ratio 0.5 at access 1 um, pull-up 1 um
    result = screen.screen(trial(1.0, 1.0, pulldown), read_table(HAND_TABLE))
    print(f"read ratio {result.read_ratio:.3f} against {result.least_read_ratio:.3f}: passed {result.passed}")
    assert result.read_ratio == pytest.approx(pulldown)
    assert result.least_read_ratio == pytest.approx(1.0)
    assert result.read_shortfall == pytest.approx(shortfall)
    assert result.write_excess == 0.0
    assert result.passed is passed
    assert result.missed == (() if passed else ("read_snm",))


@pytest.mark.parametrize(
    "pullup, passed, excess",
    [(1.09, True, 0.09), (1.11, False, 0.11)],
    ids=["write_1.09", "write_1.11"],
)
def test_write_ratio_just_inside_and_just_outside(pullup, passed, excess):
    # two 0.13 um pull-ups in series over a 1 um access device give a write ratio of half the pull-up width
    result = screen.screen(trial(1.0, pullup, 2.0), read_table(HAND_TABLE))
    print(f"write ratio {result.write_ratio:.3f} against {result.greatest_write_ratio:.3f}: passed {result.passed}")
    assert result.write_ratio == pytest.approx(pullup / 2)
    assert result.greatest_write_ratio == pytest.approx(0.5)
    assert result.write_excess == pytest.approx(excess)
    assert result.read_shortfall == 0.0
    assert result.passed is passed
    assert result.missed == (() if passed else ("write_margin",))


def test_both_rows_missed_are_named_in_order():
    result = screen.screen(trial(1.0, 1.11, 0.5), read_table(HAND_TABLE))
    assert result.missed == ("read_snm", "write_margin")
    assert not result.passed


def test_a_long_pullup_lowers_the_write_ratio():
    # the write ratio is in W/L, so 0.26 um pull-ups halve it against the table looked up at their width
    result = screen.screen(trial(1.0, 1.11, 2.0, pullup_l_um=0.26), read_table(HAND_TABLE))
    assert result.write_ratio == pytest.approx(1.11 / 4)
    assert result.passed


@pytest.mark.parametrize(
    "others, message",
    [
        ({"N5": Device(0.5, 0.13)}, "N5 is 0.5/0.13 um but N4"),
        ({"N2": Device(2.5, 0.13)}, "N2 is 2.5/0.13 um but N1"),
        ({"P6": Device(1.0, 0.2)}, "P6 is 1/0.2 um but P2"),
        ({"N4": Device(1.0, 0.2), "N5": Device(1.0, 0.2)}, "N4 is 0.2 um long"),
    ],
    ids=["access", "pulldown", "pullup", "access_length"],
)
def test_an_asymmetric_or_long_nmos_sizing_is_refused(others, message):
    with pytest.raises(ScreenError, match=message):
        screen.screen(trial(1.0, 1.0, 2.0, others=others), read_table(HAND_TABLE))


@pytest.mark.parametrize("tolerance", [-0.01, 1.0, math.nan, True])
def test_a_tolerance_outside_0_to_1_is_refused(tolerance):
    with pytest.raises(ScreenError, match="tolerance"):
        screen.screen(trial(1.0, 1.0, 2.0), read_table(HAND_TABLE), tolerance)


def test_check_command_exit_codes(tmp_path, capsys):
    # pass on the hand table, miss beyond it, and cannot judge without a table
    path = tmp_path / "sizing.toml"
    # the feasibility sizing, whose 0.3 um access lies outside the hand table
    text = (ROOT / "tests" / "cases" / "layout" / "rsp14t_first.toml").read_text()
    path.write_text(text)
    assert screen.main(["check", "--sizing", str(path), "--table", str(HAND_TABLE)]) == 2
    assert "outside the table" in capsys.readouterr().err
    assert screen.main(["check", "--sizing", str(path), "--table", str(tmp_path / "none.csv")]) == 2
    assert screen.main(["check", "--sizing", str(path)]) == 0
    assert "screen: PASS" in capsys.readouterr().out
    path.write_text(text.replace("N2 = { w_um = 0.5", "N2 = { w_um = 0.25").replace("N1 = { w_um = 0.5", "N1 = { w_um = 0.25"))
    assert screen.main(["check", "--sizing", str(path)]) == 1
    assert "screen: FAIL (missed read_snm)" in capsys.readouterr().out


# ---------------------------------------------------------------- the search at a grid point


def pulldown_figure(meets_from_um):
    # a stand-in read SNM that meets 120 mV from a given pull-down width upwards
    def figure(sizing, corner, temp):
        return 120.0 + 100.0 * (sizing.devices["N1"].w_um - meets_from_um)
    return figure


@pytest.mark.parametrize(
    "meets_from_um, least_um",
    [(0.1, 0.15), (0.16, 0.16), (0.4, 0.4), (19.0, 19.0), (25.0, 20.0)],
    ids=["under_kit_least", "just_over_kit_least", "between", "just_under_20", "past_20"],
)
def test_least_read_ratio_search_finds_the_width_that_meets(monkeypatch, meets_from_um, least_um):
    # a row met at the kit's least width, or missed up to 20 um, leaves that width's ratio as a bound
    monkeypatch.setattr(screen, "read_snm_or_miss", pulldown_figure(meets_from_um))
    least = screen.least_read_ratio(screen.grid_sizing(BASE, 0.3, 0.15), "ff", 125, 120.0)
    assert least * 0.3 == pytest.approx(least_um, rel=0.01)


def pullup_figure(meets_up_to_um):
    # a stand-in write margin that meets 250 mV up to a given pull-up width
    def figure(sizing, corner, temp):
        return 250.0 - 100.0 * (sizing.devices["P2"].w_um - meets_up_to_um)
    return figure


@pytest.mark.parametrize(
    "meets_up_to_um, greatest_um",
    [(0.1, 0.15), (0.16, 0.16), (1.0, 1.0), (19.0, 19.0), (25.0, 20.0)],
    ids=["under_kit_least", "just_over_kit_least", "between", "just_under_20", "past_20"],
)
def test_greatest_write_ratio_search_finds_the_width_that_misses(monkeypatch, meets_up_to_um, greatest_um):
    # two 0.13 um pull-ups in series over a 0.3 um access device give a write ratio of the width over 0.6 um
    monkeypatch.setattr(screen, "write_margin_fine", pullup_figure(meets_up_to_um))
    greatest = screen.greatest_write_ratio(screen.grid_sizing(BASE, 0.3, 0.6), "sf", -40, 250.0)
    assert greatest * 0.6 == pytest.approx(greatest_um, rel=0.01)


def test_write_margin_steps_past_a_failed_solve():
    # with 50 mV steps the equations give 250.4 mV here, while the bench flips at 185.8 mV
    margin = screen.write_margin_fine(screen.grid_sizing(BASE, 0.3, 1.2, 0.15), "sf", -40)
    print(f"write margin at sf -40 C with 10 mV steps: {margin:.1f} mV")
    assert 180.0 < margin < 200.0


def test_a_read_butterfly_with_a_third_stable_state_misses():
    # 0.15 um pull-downs under 0.3 um access cross five times at fs and 125 C, and meet the row with 0.5 um
    narrow = screen.read_snm_or_miss(screen.grid_sizing(BASE, 0.3, 0.15, 0.15), "fs", 125)
    wide = screen.read_snm_or_miss(screen.grid_sizing(BASE, 0.3, 0.15, 0.5), "fs", 125)
    print(f"read SNM at fs 125 C: {narrow} with 0.15 um pull-downs, {wide:.1f} mV with 0.5 um")
    assert narrow == -math.inf
    assert wide > 120.0


# ---------------------------------------------------------------- the committed table


def test_committed_table_is_complete_spans_the_box_and_reads():
    table = read_table()
    note = screen.TABLE.read_text().splitlines()[0]
    assert note.startswith("# generated by python -m sizer.screen table")
    assert table.access_w_um == screen.ACCESS_WIDTHS_UM
    assert table.pullup_w_um == screen.PULLUP_WIDTHS_UM
    for axis in (table.access_w_um, table.pullup_w_um):
        assert (axis[0], axis[-1]) == BOX_UM
    for corner in BOX_UM:
        for other in BOX_UM:
            assert table.least_read_ratio(corner, other) > 0
            assert table.greatest_write_ratio(corner, other) > 0


# ---------------------------------------------------------------- the table held to the benches


def snap(width_um, up):
    steps = width_um / devices.GRID_UM
    steps = math.ceil(steps - 1e-9) if up else math.floor(steps + 1e-9)
    return max(steps * devices.GRID_UM, devices.MIN_WIDTH_UM)


def bench_figure(tmp_path, label, sizing, bench, corner, temp, figure):
    cell = write_netlist(sizing, tmp_path / label / "rsp14t.spice")
    deck = write_bench(bench, corner, temp, cell=cell, folder=tmp_path / label / f"{bench}_{corner}_{temp}")
    values = run_bench(bench, deck.parent).get(figure, [])
    assert len(values) == 1, f"{bench} at {corner} {temp} C printed {len(values)} values of {figure}"
    return values[0]


# each family: access, Q/QB pull-up and S0/S1 pull-down widths, the other devices as committed
FAMILIES = {
    "access_0.3": (0.3, 0.15, {}),
    "access_0.15": (0.15, 0.15, {}),
    "wide": (2.5, 2.0, {"N0": Device(2.0, 0.13), "N3": Device(2.0, 0.13)}),
}
FACTORS = (0.9, 1.0, 1.1)


def read_figures(tmp_path, table, access, pullup, others, read_limit):
    least = table.least_read_ratio(access, pullup)
    figures = {}
    for factor in FACTORS:
        pulldown = snap(factor * least * access, up=factor > 1)
        sizing = trial(access, pullup, pulldown, others=others)
        snm = {
            corner: bench_figure(tmp_path, f"read_{factor}", sizing, "snm", corner, temp, "read_snm_mv")
            for corner, temp in screen.READ_POINTS
        }
        ratio = equations.ratios(sizing)["read_ratio"]
        figures[factor] = (ratio / least, min(snm.values()), screen.screen(sizing, table))
        print(
            f"  read {factor:.1f} x least {least:.3f}: N1 {pulldown:.3f} um, ratio {ratio / least:.3f} x least,"
            f" read SNM ff {snm['ff']:.1f} mV, fs {snm['fs']:.1f} mV (limit {read_limit:g})"
        )
    return figures


def write_figures(tmp_path, table, access, pullup, others, write_limit):
    # widen the pull-ups until they meet the write limit looked up at their own width, held inside the grid,
    # with N1 at the least read ratio there
    corner, temp = screen.WRITE_POINT
    figures = {}
    for factor in FACTORS:
        width = pullup
        for _ in range(6):
            inside = min(max(width, BOX_UM[0]), BOX_UM[1])
            width = snap(2 * factor * table.greatest_write_ratio(access, inside) * access, up=factor >= 1)
        inside = min(max(width, BOX_UM[0]), BOX_UM[1])
        greatest = table.greatest_write_ratio(access, inside)
        pulldown = snap(table.least_read_ratio(access, inside) * access, up=True)
        sizing = trial(access, width, pulldown, others=others)
        margin = bench_figure(tmp_path, f"write_{factor}", sizing, "write_trip", corner, temp, "write_margin_mv")
        ratio = equations.ratios(sizing)["write_ratio_qb"]
        missed = screen.screen(sizing, table).missed if width <= BOX_UM[1] else None
        figures[factor] = (ratio / greatest, margin, missed)
        print(
            f"  write {factor:.1f} x greatest {greatest:.3f}: pull-ups {width:.3f} um, N1 {pulldown:.3f} um,"
            f" ratio {ratio / greatest:.3f} x greatest, write margin {corner} {temp} C {margin:.1f} mV (limit {write_limit:g})"
        )
    return figures


@pytest.mark.parametrize("family", list(FAMILIES))
def test_table_against_the_benches_at_three_families(tmp_path, family):
    access, pullup, others = FAMILIES[family]
    table = read_table()
    limits = equations.spec_limits()
    read_limit = screen.row_limit(limits, screen.READ_ROW)
    write_limit = screen.row_limit(limits, screen.WRITE_ROW)
    print(f"\n{family}: access {access} um, Q/QB pull-ups {pullup} um")

    # a sizing that the screen rejects for its read ratio must miss read SNM at ff or fs 125 C
    reads = read_figures(tmp_path, table, access, pullup, others, read_limit)
    multiple, worse, result = reads[0.9]
    assert multiple <= 0.9 and "read_snm" in result.missed
    assert worse < read_limit, f"read SNM {worse:.1f} mV at {multiple:.3f} x the least read ratio"

    # a sizing past 1.1 times the greatest write ratio must miss write margin at sf -40 C
    writes = write_figures(tmp_path, table, access, pullup, others, write_limit)
    multiple, margin, missed = writes[1.1]
    assert multiple >= 1.1 and (missed is None or "write_margin" in missed)
    assert margin < write_limit, f"write margin {margin:.1f} mV at {multiple:.3f} x the greatest write ratio"
