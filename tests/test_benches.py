"""Cell benches: writer, stored state, post scripts and hand checks"""

import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from sizer import benches
from sizer.benches import BenchError, run_bench, write_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"
EXTRACTED = ROOT / "build" / "extracted" / "rsp14t.spice"
SCHEMATIC = ROOT / "build" / "netlist" / "rsp14t.spice"

# the figure of each bench that a specification row reads
ROW_FIGURES = {
    "snm": "read_snm_mv",
    "write_trip": "write_margin_mv",
    "write_time": "write_time_ps",
    "leakage": "leakage_pa",
    "strike": "flip_q",
    "strike_mc": "flip_weakest",
}
# benches whose instances all store a 1, or whose stored 0 keeps BLB low, which the fixed-state stand-in can serve
FIXED_STATE_BENCHES = [name for name in benches.CELL_BENCHES if name != "strike_mc"]


# ---------------------------------------------------------------- writer


def test_deck_puts_corner_cell_and_temperature_under_the_title():
    text = benches.deck_text("* a title\n* what it does\n\nvdd vdd 0 {vdd}\n.end\n", "ss", -40)
    lines = text.splitlines()
    assert lines[:5] == ["* a title", "* what it does", ".lib cornerMOSlv.lib mos_ss", ".include rsp14t.spice", ".temp -40"]
    assert lines[5:7] == ["", "vdd vdd 0 {vdd}"]


@pytest.mark.parametrize(
    "template, corner, message",
    [
        ("* title\n.end\n", "nokit", "no corner"),
        ("vdd vdd 0 1.2\n.end\n", "tt", "title line"),
        ("", "tt", "title line"),
        ("* title\n.lib cornerMOSlv.lib mos_tt\n.end\n", "tt", "no .lib or .temp"),
        ("* title\n.temp 27\n.end\n", "tt", "no .lib or .temp"),
    ],
    ids=["unknown_corner", "no_title", "empty", "own_lib", "own_temp"],
)
def test_bad_templates_and_corners_are_refused(template, corner, message):
    with pytest.raises(BenchError, match=message):
        benches.deck_text(template, corner, 27)


def test_missing_cell_or_template_is_refused(tmp_path):
    with pytest.raises(BenchError, match="netlist is missing"):
        write_bench("leakage", "tt", 27, cell=tmp_path / "none.spice", folder=tmp_path / "run")
    with pytest.raises(BenchError, match="template is missing"):
        write_bench("leakage", "tt", 27, cell=SCHEMATIC, folder=tmp_path / "run", template=tmp_path / "none.sp")
    with pytest.raises(BenchError, match="no bench"):
        benches.template_path("nobench")


def test_writer_empties_the_run_folder_and_sets_one_thread(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "snm_hold.txt").write_text("left from an earlier run\n")
    deck = write_bench("snm", "tt", 27, cell=SCHEMATIC, folder=folder)
    assert not (folder / "snm_hold.txt").exists()
    assert (folder / "rsp14t.spice").read_text() == SCHEMATIC.read_text()
    assert (folder / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")
    assert deck.read_text().startswith("* RSP-14T static noise margin")


@pytest.mark.parametrize("name", benches.CELL_BENCHES)
def test_every_template_follows_the_deck_rules(name):
    text = benches.template_path(name).read_text()
    assert text.startswith("* RSP-14T ")
    assert re.search(r"(?m)^xdut bl\w* blb\w* wl vdd 0 rsp14t$", text), "the cell is instantiated as xdut"
    assert re.search(r"(?m)^vdd vdd 0 \{vdd\}$", text), "the cell is fed from {vdd}"
    assert ".control" in text and ".endc" in text
    assert not re.search(r"(?im)^\s*\.(lib|temp)\b", text)

    # set the state of the cell that stores a 1 on all four nodes
    state = ".ic" if "tran " in text else ".nodeset"
    line = next(line for line in text.splitlines() if line.startswith(state) and "xdut.q)" in line)
    for node in ("q", "qb", "s0", "s1"):
        assert f"v(xdut.{node})=" in line


def test_every_bench_of_the_configuration_is_a_template():
    config = tomllib.loads((ROOT / "signoff" / "rsp14t.toml").read_text())
    configured = {bench["name"]: bench for bench in config["bench"] if "deck" in bench}
    commands = {bench["name"]: bench for bench in config["bench"] if "deck" not in bench}
    assert sorted(configured) == sorted(benches.CELL_BENCHES + benches.TILE_BENCHES)
    assert commands == {"qcrit": {"name": "qcrit", "command": ".venv/bin/python -m sizer.qcrit bench", "cell": "rsp14t"}}
    for name, bench in configured.items():
        assert bench["deck"] == f"benches/{name}.sp"
        if name in benches.POSTS:
            assert bench["post"] == f".venv/bin/python -m sizer.benches post {name}"
        else:
            assert "post" not in bench


# ---------------------------------------------------------------- stored state


def without_state(name, folder):
    # drop the .ic and .nodeset lines from a copy of the template
    text = benches.template_path(name).read_text()
    kept = [line for line in text.splitlines() if not re.match(r"\s*\.(ic|nodeset)\b", line, re.I)]
    assert len(kept) < len(text.splitlines()), f"{name} sets no state to remove"
    path = Path(folder) / f"{name}_without_state.sp"
    path.write_text("\n".join(kept) + "\n")
    return path


@pytest.mark.parametrize("name", benches.CELL_BENCHES)
def test_each_bench_prints_its_figure_with_the_state_set(tmp_path, name):
    corner, temp = ("ss", 125) if name == "write_time" else ("tt", 27)
    deck = write_bench(name, corner, temp, cell=EXTRACTED, folder=tmp_path / name)
    figures = run_bench(name, deck.parent)
    print(f"{name} at {corner} {temp} C: {ROW_FIGURES[name]} = {figures[ROW_FIGURES[name]]}")
    assert len(figures[ROW_FIGURES[name]]) == 1
    assert figures["q_minus_qb_v"][0] >= 0.9 * 1.2


# On the first floorplan the operating point without .ic landed on the intended state of both
# write-time instances at ss and 125 C, so the bench printed a figure from a lucky state. The
# second floorplan's wiring moved that operating point at the first sizing, but at the optimised
# sizing it lands on the intended states again: the state check cannot tell such a lucky point
# from the .ic, and the case is a listed miss.
LUCKY_STATE = pytest.mark.xfail(
    strict=True,
    reason="at the optimised sizing the operating point without .ic lands on both intended states of the write-time "
           "bench at ss and 125 C (Q = 1.2 V, QB = 0 V in the first instance and the reverse in the second), so the "
           "bench prints write_time_ps; the state check reads the states, not where they came from",
)


@pytest.mark.parametrize(
    "name, corner, temp",
    [*((name, "tt", 27) for name in benches.CELL_BENCHES), pytest.param("write_time", "ss", 125, marks=LUCKY_STATE)],
)
def test_each_bench_fails_with_its_state_removed(tmp_path, name, corner, temp):
    template = without_state(name, tmp_path)
    deck = write_bench(name, corner, temp, cell=EXTRACTED, folder=tmp_path / name, template=template)
    try:
        figures = run_bench(name, deck.parent)
    except BenchError as error:
        print(f"{name} without its state: {error}")
        return
    print(f"{name} without its state: Q - QB = {figures.get('q_minus_qb_v')}")
    assert ROW_FIGURES[name] not in figures, f"{name} printed its figure from the metastable point"
    assert "state lost" in (deck.parent / benches.LOG_FILE).read_text()


# ---------------------------------------------------------------- snm post script


def write_halves(path, x, qb, q):
    np.savetxt(path, np.column_stack((x, qb, x, q)))


def inverter(x, trip, gain=20.0):
    return 1.2 / (1.0 + np.exp(gain * (x - trip)))


def test_snm_post_reads_both_files(tmp_path):
    x = np.linspace(0, 1.2, 241)
    for mode in ("hold", "read"):
        write_halves(tmp_path / f"snm_{mode}.txt", x, inverter(x, 0.6), inverter(x, 0.6))
    figures = dict(benches.post_snm(tmp_path))
    print(figures)
    assert figures["hold_snm_mv"] == pytest.approx(figures["read_snm_mv"])
    assert figures["hold_lobe_high_mv"] == pytest.approx(figures["hold_lobe_low_mv"], rel=1e-6)


def test_snm_post_fails_without_its_files(tmp_path):
    with pytest.raises(BenchError, match="snm_hold.txt is missing"):
        benches.post_snm(tmp_path)


@pytest.mark.parametrize(
    "content, message",
    [
        ("0 1.2 0\n0.6 0.6 0.6\n1.2 0 1.2\n", "columns"),
        ("0 1.2 0 1.2\nnan-ish 0.6 0.6 0.6\n1.2 0 1.2 0\n", "cannot read"),
        ("", "rows"),
    ],
    ids=["three_columns", "garbled", "empty"],
)
def test_snm_post_refuses_garbled_files(tmp_path, content, message):
    (tmp_path / "snm_hold.txt").write_text(content)
    with pytest.raises(BenchError, match=message):
        benches.post_snm(tmp_path)


def test_snm_post_refuses_a_one_sided_curve(tmp_path):
    # both halves read high everywhere, so the curves never form a butterfly
    x = np.linspace(0, 1.2, 121)
    write_halves(tmp_path / "snm_hold.txt", x, np.full_like(x, 1.2), np.full_like(x, 1.2))
    with pytest.raises(BenchError):
        benches.post_snm(tmp_path)


# ---------------------------------------------------------------- write time


@pytest.mark.parametrize("first, second, worse", [(2511.5, 2996.1, 2996.1), (2996.1, 2511.5, 2996.1)])
def test_worse_of_two_takes_the_longer_in_both_orders(first, second, worse):
    assert benches.worse_of_two(first, second) == worse


@pytest.mark.parametrize("first, second", [(float("nan"), 100.0), (100.0, float("inf"))])
def test_worse_of_two_refuses_a_missing_time(first, second):
    with pytest.raises(BenchError, match="not a number"):
        benches.worse_of_two(first, second)


def pwl_cell(folder, start_0, end_0, start_1, end_1):
    text = (CASES / "pwl_cell.spice").read_text().format(start_0=start_0, end_0=end_0, start_1=start_1, end_1=end_1)
    path = Path(folder) / "pwl_cell.spice"
    path.write_text(text)
    return path


# WL crosses 50% at 110 ps; each node crosses 90% of 1.2 V at start + 0.9 (end - start)
@pytest.mark.parametrize(
    "ramps, write_0, write_1",
    [
        (("500p", "1500p", "300p", "2300p"), 500 + 900 - 110, 300 + 1800 - 110),
        (("300p", "2300p", "500p", "1500p"), 300 + 1800 - 110, 500 + 900 - 110),
    ],
    ids=["one_slower", "zero_slower"],
)
def test_write_time_bench_against_hand_crossings_of_ramps(tmp_path, ramps, write_0, write_1):
    cell = pwl_cell(tmp_path, *ramps)
    deck = write_bench("write_time", "tt", 27, cell=cell, folder=tmp_path / "run")
    figures = run_bench("write_time", deck.parent)
    print({name: values for name, values in figures.items() if name.startswith("write")})
    assert figures["write_0_ps"][0] == pytest.approx(write_0, abs=0.01)
    assert figures["write_1_ps"][0] == pytest.approx(write_1, abs=0.01)
    assert figures["write_0_numpy_ps"][0] == pytest.approx(write_0, abs=0.01)
    assert figures["write_1_numpy_ps"][0] == pytest.approx(write_1, abs=0.01)
    assert figures["write_time_ps"][0] == pytest.approx(max(write_0, write_1), abs=0.01)
    assert figures["write_time_numpy_ps"][0] == pytest.approx(max(write_0, write_1), abs=0.01)
    assert figures["write_time_difference_ps"][0] < 0.01


def test_numpy_write_times_of_a_hand_waveform():
    t = np.array([0.0, 100e-12, 120e-12, 1000e-12, 2000e-12])
    waves = {
        "time": t,
        "v(vdd)": np.full(5, 1.2),
        "v(wl)": np.array([0.0, 0.0, 1.2, 1.2, 1.2]),
        "v(xdut.qb)": np.array([0.0, 0.0, 0.0, 0.6, 1.2]),
        "v(xdut_w1.q)": np.array([0.0, 0.0, 0.0, 0.0, 1.2]),
    }
    write_0, write_1 = benches.write_times_ps(waves)
    # QB reaches 1.08 V at 1000 + 1000 (0.48 / 0.6) ps; Q at 1000 + 1000 (1.08 / 1.2) ps
    assert write_0 == pytest.approx(1800 - 110)
    assert write_1 == pytest.approx(1900 - 110)


def test_numpy_write_time_fails_when_a_node_never_rises():
    t = np.linspace(0, 1e-9, 11)
    waves = {"time": t, "v(vdd)": np.full(11, 1.2), "v(wl)": np.linspace(0, 1.2, 11),
             "v(xdut.qb)": np.zeros(11), "v(xdut_w1.q)": np.linspace(0, 1.2, 11)}
    with pytest.raises(BenchError, match="never crosses"):
        benches.write_times_ps(waves)


def test_write_time_post_fails_without_its_log_or_raw_file(tmp_path):
    with pytest.raises(BenchError, match="run.log is missing"):
        benches.post_write_time(tmp_path)
    (tmp_path / "run.log").write_text("write_0_ps = 1\nwrite_1_ps = 2\nwrite_time_ps = 2\n")
    with pytest.raises(BenchError, match="write_time.raw is missing"):
        benches.post_write_time(tmp_path)
    (tmp_path / "write_time.raw").write_text("not a raw file\n")
    with pytest.raises(BenchError, match="cannot read the waveform"):
        benches.post_write_time(tmp_path)


@pytest.mark.parametrize(
    "log, message",
    [("write_0_ps = 1\nwrite_1_ps = 2\n", "0 values of write_time_ps"),
     ("write_0_ps = 1\nwrite_0_ps = 3\nwrite_1_ps = 2\nwrite_time_ps = 2\n", "2 values of write_0_ps")],
    ids=["missing", "twice"],
)
def test_write_time_post_needs_each_measure_once(tmp_path, log, message):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(BenchError, match=message):
        benches.post_write_time(tmp_path)


@pytest.fixture(scope="module")
def ramp_run(tmp_path_factory):
    # one write_time run on the ramp stand-in, whose folder each case copies
    folder = tmp_path_factory.mktemp("ramp_write_time")
    cell = pwl_cell(folder, "500p", "1500p", "300p", "2300p")
    deck = write_bench("write_time", "tt", 27, cell=cell, folder=folder / "run")
    run_bench("write_time", deck.parent)
    return deck.parent


def copy_with_figure(source, target, name, text):
    # copy a run folder and print one figure of its log as the given text
    shutil.copytree(source, target)
    log = target / benches.LOG_FILE
    lines, found = [], 0
    for line in log.read_text().splitlines():
        match = benches.FIGURE.match(line)
        if match and match.group(1) == name:
            line, found = f"{name} = {text}", found + 1
        lines.append(line)
    assert found == 1, f"{name} is printed {found} times in {log}"
    log.write_text("\n".join(lines) + "\n")
    return target


def test_write_time_post_of_the_clean_ramp_run(ramp_run):
    figures = dict(benches.post_write_time(ramp_run))
    print(figures)
    assert figures["write_time_difference_ps"] < 0.01


# a NaN as the second argument of max() used to vanish, so that a NaN write_1_ps passed with the clean figure
@pytest.mark.parametrize("name", ["write_0_ps", "write_1_ps", "write_time_ps"])
@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_write_time_post_refuses_a_figure_that_is_not_finite(tmp_path, ramp_run, name, text):
    folder = copy_with_figure(ramp_run, tmp_path / "run", name, text)
    with pytest.raises(BenchError, match=rf"{name} = {text}, not a finite number") as error:
        benches.post_write_time(folder)
    print(error.value)


def test_write_time_post_command_exits_1_on_a_nan_write_1(tmp_path, ramp_run, capsys):
    folder = copy_with_figure(ramp_run, tmp_path / "run", "write_1_ps", "nan")
    code = benches.main(["post", "write_time", "--folder", str(folder)])
    out, err = capsys.readouterr()
    print(out + err)
    assert code == 1
    assert "write_1_ps = nan, not a finite number" in err
    assert "write_time_difference_ps" not in out


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_post_prints_nothing_when_a_computed_figure_is_not_finite(monkeypatch, capsys, value):
    monkeypatch.setitem(benches.POSTS, "snm", lambda folder: [("hold_snm_mv", 250.0), ("read_snm_mv", value)])
    with pytest.raises(BenchError, match="read_snm_mv = .*, not a finite number"):
        benches.post("snm", "unused")
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("value", [1.5, np.float64(2.5), 3])
def test_finite_takes_a_number(value):
    assert benches.finite("x", value) == float(value)


@pytest.mark.parametrize("value", [True, "1.0", None])
def test_finite_refuses_what_is_not_a_number(value):
    with pytest.raises(BenchError, match="not a finite number"):
        benches.finite("x", value)


def fixed_state_cell(folder, difference_v):
    text = (CASES / "fixed_state_cell.spice").read_text().format(high=1.2, low=1.2 - difference_v)
    path = Path(folder) / "fixed_state_cell.spice"
    path.write_text(text)
    return path


# the state check needs Q - QB of at least 0.9 VDD, 1.080 V
@pytest.mark.parametrize("name", FIXED_STATE_BENCHES)
@pytest.mark.parametrize("difference_v, held", [(1.068, False), (1.092, True)], ids=["0.89_vdd", "0.91_vdd"])
def test_state_check_just_under_and_just_over_its_limit(tmp_path, name, difference_v, held):
    deck = write_bench(name, "tt", 27, cell=fixed_state_cell(tmp_path, difference_v), folder=tmp_path / name)

    # the stand-in cell cannot be written or swept, so only the state check's verdict is read
    try:
        run_bench(name, deck.parent)
    except BenchError as error:
        print(f"{name}: the run after the check ended with: {str(error)[:80]}")
    log = (deck.parent / benches.LOG_FILE).read_text()
    printed = benches.read_figures(log)["q_minus_qb_v"][0]
    print(f"{name}: Q - QB = {printed:.4f} V, state lost: {'state lost' in log}")
    assert printed == pytest.approx(difference_v, abs=1e-4)
    assert ("state lost" in log) != held


def split_state_cell(folder, stored_1_v, stored_0_v):
    text = (CASES / "split_state_cell.spice").read_text().format(
        qb_storing_1=round(1.2 - stored_1_v, 6), q_storing_0=round(1.2 - stored_0_v, 6))
    path = Path(folder) / "split_state_cell.spice"
    path.write_text(text)
    return path


def write_time_state_run(folder, stored_1_v, stored_0_v, template=None):
    cell = split_state_cell(folder, stored_1_v, stored_0_v)
    deck = write_bench("write_time", "tt", 27, cell=cell, folder=Path(folder) / "run", template=template)
    try:
        run_bench("write_time", deck.parent)
    except BenchError as error:
        print(f"the run after the check ended with: {str(error)[:80]}")
    log = (deck.parent / benches.LOG_FILE).read_text()
    figures = benches.read_figures(log)
    print(f"xdut Q - QB = {figures['q_minus_qb_v'][0]:.4f} V, xdut_w1 QB - Q = {figures['qb_minus_q_v'][0]:.4f} V, "
          f"state lost: {'state lost' in log}, write figures: {sorted(n for n in figures if n.startswith('write'))}")
    return log, figures


def assert_state_verdict(log, figures, stored_1_v, stored_0_v, held):
    assert figures["q_minus_qb_v"] == [pytest.approx(stored_1_v, abs=1e-4)]
    assert figures["qb_minus_q_v"] == [pytest.approx(stored_0_v, abs=1e-4)]
    assert ("state lost" in log) != held, f"state lost printed: {'state lost' in log}, with held {held}"
    if not held:
        assert not [name for name in figures if name.startswith("write")], "a write figure follows a lost state"


# put one instance at a time under the limit of 1.080 V
SPLIT_STATES = [
    pytest.param(1.092, 1.068, False, id="only_xdut_w1_under"),
    pytest.param(1.068, 1.092, False, id="only_xdut_under"),
    pytest.param(1.092, 1.092, True, id="both_over"),
]


@pytest.mark.parametrize("stored_1_v, stored_0_v, held", SPLIT_STATES)
def test_write_time_state_check_reads_each_instance(tmp_path, stored_1_v, stored_0_v, held):
    log, figures = write_time_state_run(tmp_path, stored_1_v, stored_0_v)
    assert_state_verdict(log, figures, stored_1_v, stored_0_v, held)


@pytest.mark.parametrize(
    "kept, stored_1_v, stored_0_v",
    [("stored_1", 1.092, 1.068), ("stored_0", 1.068, 1.092)],
    ids=["held_on_xdut_alone", "held_on_xdut_w1_alone"],
)
def test_state_check_on_one_instance_is_caught(tmp_path, kept, stored_1_v, stored_0_v):
    # The copy carries a deliberate test bug: held reads one instance only.
    text = benches.template_path("write_time").read_text()
    both = "let held = (stored_1 ge 0.9 * v(vdd)[0]) and (stored_0 ge 0.9 * v(vdd)[0])"
    assert text.count(both) == 1, "the template's held line has changed"
    template = tmp_path / "write_time_one_instance.sp"
    template.write_text(text.replace(both, f"let held = {kept} ge 0.9 * v(vdd)[0]"))

    # expect the check of the other instance to miss its lost state
    log, figures = write_time_state_run(tmp_path, stored_1_v, stored_0_v, template=template)
    with pytest.raises(AssertionError) as error:
        assert_state_verdict(log, figures, stored_1_v, stored_0_v, held=False)
    print(f"held on {kept} alone: {str(error.value).splitlines()[0]}")


# ---------------------------------------------------------------- strike benches


def held_ic_cell(folder, stored_1_v, stored_0_v):
    text = (CASES / "held_ic_cell.spice").read_text().format(
        qb_storing_1=round(1.2 - stored_1_v, 6), qb_storing_0=round(stored_0_v, 6))
    path = Path(folder) / "held_ic_cell.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("stored_1_v, stored_0_v, held", SPLIT_STATES)
def test_strike_mc_state_check_reads_each_instance(tmp_path, stored_1_v, stored_0_v, held):
    cell = held_ic_cell(tmp_path, stored_1_v, stored_0_v)
    deck = write_bench("strike_mc", "tt", 27, cell=cell, folder=tmp_path / "run")
    try:
        run_bench("strike_mc", deck.parent)
    except BenchError as error:
        print(f"the run after the check ended with: {str(error)[:80]}")
    log = (deck.parent / benches.LOG_FILE).read_text()
    figures = benches.read_figures(log)
    print(f"xdut Q - QB = {figures['q_minus_qb_v'][0]:.4f} V, xdut_q0 QB - Q = {figures['qb_minus_q_v'][0]:.4f} V, "
          f"state lost: {'state lost' in log}")
    assert figures["q_minus_qb_v"] == [pytest.approx(stored_1_v, abs=1e-4)]
    assert figures["qb_minus_q_v"] == [pytest.approx(stored_0_v, abs=1e-4)]
    assert ("state lost" in log) != held
    assert ("flip_weakest" in figures) == held


@pytest.mark.parametrize("name", ["strike", "strike_mc"])
def test_strike_benches_hold_at_24_fc_on_the_extracted_cell(tmp_path, name):
    deck = write_bench(name, "ss", 125, cell=EXTRACTED, folder=tmp_path / name)
    figures = run_bench(name, deck.parent)
    flips = {key: values for key, values in figures.items() if key.startswith("flip_")}
    print(f"{name} at ss 125 C: {flips}")
    expected = ["flip_q", "flip_s0", "flip_s1"] if name == "strike" else ["flip_qb_stored_1", "flip_q_stored_0", "flip_weakest"]
    assert sorted(flips) == sorted(expected)
    assert all(values == [0.0] for values in flips.values())


def strike_state_run(folder, lowered, held_line=None):
    # lower the stored Q of one instance in a copy of the strike bench, on a cell that keeps its .ic
    text = benches.template_path("strike").read_text()
    line = f".ic v({lowered}.q)={{vdd}}"
    assert text.count(line) == 1, f"the strike bench has no single .ic line of {lowered}"
    text = text.replace(line, f".ic v({lowered}.q)=1.0")
    if held_line is not None:
        both = "let held = held_q and held_s0 and held_s1"
        assert text.count(both) == 1, "the strike bench's held line has changed"
        text = text.replace(both, held_line)
    template = Path(folder) / "strike_lowered.sp"
    template.write_text(text)
    deck = write_bench("strike", "tt", 27, cell=held_ic_cell(folder, 1.2, 1.2), folder=Path(folder) / "run", template=template)
    try:
        run_bench("strike", deck.parent)
    except BenchError as error:
        print(f"the run after the check ended with: {str(error)[:80]}")
    log = (deck.parent / benches.LOG_FILE).read_text()
    figures = benches.read_figures(log)
    print(f"{lowered} at 1.0 V: state lost: {'state lost' in log}, flip figures: {sorted(n for n in figures if n.startswith('flip'))}")
    return log, figures


@pytest.mark.parametrize("lowered", ["xdut", "xdut_s0", "xdut_s1"])
def test_strike_state_check_reads_each_instance(tmp_path, lowered):
    log, figures = strike_state_run(tmp_path, lowered)
    assert "state lost" in log
    assert not [name for name in figures if name.startswith("flip")]


def test_strike_state_check_on_one_instance_is_caught(tmp_path):
    # The copy carries a deliberate test bug: held reads the instance struck on Q only.
    log, figures = strike_state_run(tmp_path, "xdut_s1", held_line="let held = held_q")
    assert "state lost" not in log and "flip_s1" in figures
    print("held on xdut alone misses the lost state of xdut_s1")


def late_state_flips(folder, name, qb_late_1=0.0, s0_late_1=0.0, qb_late_0=1.2, s0_late_0=1.2):
    text = (CASES / "late_state_cell.spice").read_text().format(
        qb_late_1=qb_late_1, s0_late_1=s0_late_1, qb_late_0=qb_late_0, s0_late_0=s0_late_0)
    cell = Path(folder) / "late_state_cell.spice"
    cell.write_text(text)
    deck = write_bench(name, "tt", 27, cell=cell, folder=Path(folder) / name)
    figures = run_bench(name, deck.parent)
    flips = {key: values[0] for key, values in figures.items() if key.startswith("flip_")}
    print(f"{name}: QB {qb_late_1}/{qb_late_0} V and S0 {s0_late_1}/{s0_late_0} V at the end: {flips}")
    return flips


# the cell holds only when Q - QB and S1 - S0 are both at least 1.080 V at the end
@pytest.mark.parametrize(
    "qb_late_1, s0_late_1, flipped",
    [(0.119, 0.0, 0), (0.121, 0.0, 1), (0.0, 0.119, 0), (0.0, 0.121, 1), (0.6, 0.0, 1), (0.6, 0.6, 1)],
    ids=["qb_1.081", "qb_1.079", "s0_1.081", "s0_1.079", "qb_half_way", "both_half_way"],
)
def test_strike_flip_rule_reads_both_differences_at_the_end(tmp_path, qb_late_1, s0_late_1, flipped):
    flips = late_state_flips(tmp_path, "strike", qb_late_1=qb_late_1, s0_late_1=s0_late_1)
    assert flips == {"flip_q": flipped, "flip_s0": flipped, "flip_s1": flipped}


@pytest.mark.parametrize(
    "late, expected",
    [
        ({"qb_late_0": 0.6}, {"flip_qb_stored_1": 0, "flip_q_stored_0": 1, "flip_weakest": 1}),
        ({"qb_late_1": 0.6}, {"flip_qb_stored_1": 1, "flip_q_stored_0": 0, "flip_weakest": 1}),
        ({"s0_late_0": 1.079}, {"flip_qb_stored_1": 0, "flip_q_stored_0": 1, "flip_weakest": 1}),
        ({"s0_late_0": 1.081}, {"flip_qb_stored_1": 0, "flip_q_stored_0": 0, "flip_weakest": 0}),
    ],
    ids=["stored_0_half_way", "stored_1_half_way", "stored_0_s0_1.079", "stored_0_s0_1.081"],
)
def test_strike_mc_flags_either_candidate(tmp_path, late, expected):
    assert late_state_flips(tmp_path, "strike_mc", **late) == expected
